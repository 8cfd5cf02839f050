sampler block bench
.param fring=3.0375e9

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vdddc vdddc 0 {vddd}
Vdddb vdddb 0 {vddd}

* Controls through kit buffers
Vgm gmsrc 0 {vddd}
Xgm gmen gmsrc vdddb 0 sg13g2_buf_1
Vpr prsrc 0 0
Xpr preset prsrc vdddb 0 sg13g2_buf_1
Vpre vpres 0 1.0
Rpre vpres vpre 1k

* Sampling edges placed on the ring crossings as the DTC places them at N = 24.3
Vclk clksrc 0 PWL(
+ 0.0000n 0 2.2325n 0 2.2925n {vddd} 6.2325n {vddd} 6.2925n 0 10.1338n 0
+ 10.1938n {vddd} 14.1338n {vddd} 14.1938n 0 18.0350n 0 18.0950n {vddd} 22.0350n {vddd}
+ 22.0950n 0 25.9362n 0 25.9962n {vddd} 29.9362n {vddd} 29.9962n 0 34.1667n 0
+ 34.2267n {vddd} 38.1667n {vddd} 38.2267n 0 42.0679n 0 42.1279n {vddd} 46.0679n {vddd}
+ 46.1279n 0 49.9692n 0 50.0292n {vddd} 53.9692n {vddd} 54.0292n 0 58.1996n 0
+ 58.2596n {vddd} 62.1996n {vddd} 62.2596n 0 )
Rclk clksrc clkin 50

* Channel 1, sine advanced by 24 ps on the source edges
Vsp1 sps1 0 SIN(1.5 0.25 {fring} 0 0 26.2440)
Vsn1 sns1 0 SIN(1.5 -0.25 {fring} 0 0 26.2440)
Rsp1 sps1 sp1 300
Rsn1 sns1 sn1 300
Xdrv1 sclk1 clkin vdddb 0 sg13g2_inv_8
Xs1 vdda vddd 0 sp1 sn1 sclk1 gmen ib1 vs1 hp1 hn1 sampler
Xc1 vdddc 0 hp1 hn1 sclk1 sign1 comparator
Xr1 code1 sclk1 vdddb 0 sg13g2_buf_1
Vam1 vs1 vf1 0
Xf1 vdddb 0 vf1 vpre preset loopfilter
Iib1 vdda ib1 20u

* Channel 2, sine advanced by 30 ps on the source edges
Vsp2 sps2 0 SIN(1.5 0.25 {fring} 0 0 32.8050)
Vsn2 sns2 0 SIN(1.5 -0.25 {fring} 0 0 32.8050)
Rsp2 sps2 sp2 300
Rsn2 sns2 sn2 300
Xdrv2 sclk2 clkin vdddb 0 sg13g2_inv_8
Xs2 vdda vddd 0 sp2 sn2 sclk2 gmen ib2 vs2 hp2 hn2 sampler
Xc2 vdddc 0 hp2 hn2 sclk2 sign2 comparator
Xr2 code2 sclk2 vdddb 0 sg13g2_buf_1
Vam2 vs2 vf2 0
Xf2 vdddb 0 vf2 vpre preset loopfilter
Iib2 vdda ib2 20u

.ic v(vf1)=1.0 v(xf1.mid)=1.0 v(vf2)=1.0 v(xf2.mid)=1.0
.tran 2p 56.5n 0 4p

.control
set num_threads=1
run

* Time the edges and crossings of each channel
meas tran rail find v(vddd) at=1n
let half = rail / 2
let top = rail * 0.9
let bottom = rail * 0.1
let xd1 = v(xs1.xp) - v(xs1.xn)
let hd1 = v(hp1) - v(hn1)
let xd2 = v(xs2.xp) - v(xs2.xn)
let hd2 = v(hp2) - v(hn2)
let early = vector(2)
let held = vector(2)
let charge = vector(2)
foreach i 1 2
  let esum = 0
  let hsum = 0
  foreach k 4 5 6 7
    meas tran te when v(sclk$i)=$&half fall=$k
    let tfrom = te - 0.2e-9
    meas tran tc when xd$i=0 rise=1 td=$&tfrom
    let tat = te + 0.5e-9
    meas tran hv find hd$i at=$&tat
    let esum = esum + te - tc
    let hsum = hsum + hv
  end
  let early[$i - 1] = esum / 4 * 1e12
  let held[$i - 1] = hsum / 4 * 1e3
  meas tran qc integ i(vam$i) from=24n to=56n
  let charge[$i - 1] = qc / 4 * 1e15
end
print early held charge

* Fit charge and held difference against the offset
let sq = (charge[1] - charge[0]) / (early[1] - early[0])
let sh = (held[1] - held[0]) / (early[1] - early[0])
let skew = early[0] - held[0] / sh
let netq = charge[0] + sq * (skew - early[0])
let kd = -sq * 1e-15 / (2 * pi * 3.0375e9 * 1e-12) / 8e-9 * 1e6
let offset = -netq / sq
echo "kd_ua_per_rad = $&kd"
echo "net_charge_fc = $&netq"
echo "static_offset_ps = $&offset"
echo "sampling_skew_ps = $&skew"
echo "held_slope_mv_per_ps = $&sh"

* Track lag of the hold node
meas tran tx when xd1=0 rise=1 td=41.2n
meas tran th when hd1=0 rise=1 td=41.2n
let lag = (th - tx) * 1e12
echo "ron_chold_ps = $&lag"

* Window and edge
meas tran tw1 when v(xs1.en)=$&half rise=4
meas tran tw2 when v(xs1.en)=$&half fall=4
let window = (tw2 - tw1) * 1e9
echo "window_ns = $&window"
meas tran tf1 when v(sclk1)=$&top fall=4
meas tran tf2 when v(sclk1)=$&bottom fall=4
let fall = (tf2 - tf1) * 1e12
echo "sclk_fall_ps = $&fall"

* Supply current of one sampler
meas tran ia avg i(vdda) from=24n to=56n
meas tran id avg i(vddd) from=24n to=56n
let ia_ua = -ia / 2 * 1e6
let id_ua = -id / 2 * 1e6
let itot = ia_ua + id_ua
echo "idda_ua = $&ia_ua"
echo "iddd_ua = $&id_ua"
echo "supply_ua = $&itot"
.endc
.end
