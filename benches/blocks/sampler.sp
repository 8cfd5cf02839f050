sampler block bench
.param fring=3.0375e9

* Ring swing at op (single-ended amplitude) and common mode in the band that holds 3.0375 GHz, from benches/ring.sp at each corner
.param aring_lo = {vdd < 2.45 ? 0.048 : (vdd > 2.55 ? 0.072 : 0.066)}
.param aring_hi = {vdd < 2.45 ? 0.146 : (vdd > 2.55 ? 0.173 : 0.162)}
.param cmring = 1.68
.param rring = 333

* Ring buffer and sclk driver delays, added to each channel's advance so that the two offsets bracket the held zero at each corner
.param tbuf = {vdd < 2.45 ? -7p : (vdd > 2.55 ? 9p : 7p)}

* Supplies
Vreg vreg 0 1.8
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

* Channel 1, vctrl at 0.4 V, sine advanced by 24 ps at the switch inputs
Vrp1 rps1 0 SIN({cmring} {aring_lo} {fring} 0 0 {(24p + tbuf)*fring*360})
Vrn1 rns1 0 SIN({cmring} {-aring_lo} {fring} 0 0 {(24p + tbuf)*fring*360})
Rrp1 rps1 ip1 {rring}
Rrn1 rns1 in1 {rring}
Iibb1 vdda ibb1 20u
Xb1 vreg 0 ip1 in1 ibb1 ap1 an1 sp1 sn1 ringbuf
XCap1 ap1 0 cap_cmim w=8.16u l=8.16u
XCan1 an1 0 cap_cmim w=8.16u l=8.16u
Xdrv1 sclk1 clkin vdddb 0 sg13g2_inv_8
Xs1 vdda vddd 0 sp1 sn1 sclk1 gmen ib1 vs1 hp1 hn1 sampler
Xc1 vdddc 0 hp1 hn1 sclk1 sign1 comparator
Xr1 code1 sclk1 vdddb 0 sg13g2_buf_1
Vam1 vs1 vf1 0
Xf1 vdddb 0 vf1 vpre preset loopfilter
Iib1 vdda ib1 20u

* Channel 2, vctrl at 0.4 V, sine advanced by 30 ps at the switch inputs
Vrp2 rps2 0 SIN({cmring} {aring_lo} {fring} 0 0 {(30p + tbuf)*fring*360})
Vrn2 rns2 0 SIN({cmring} {-aring_lo} {fring} 0 0 {(30p + tbuf)*fring*360})
Rrp2 rps2 ip2 {rring}
Rrn2 rns2 in2 {rring}
Iibb2 vdda ibb2 20u
Xb2 vreg 0 ip2 in2 ibb2 ap2 an2 sp2 sn2 ringbuf
XCap2 ap2 0 cap_cmim w=8.16u l=8.16u
XCan2 an2 0 cap_cmim w=8.16u l=8.16u
Xdrv2 sclk2 clkin vdddb 0 sg13g2_inv_8
Xs2 vdda vddd 0 sp2 sn2 sclk2 gmen ib2 vs2 hp2 hn2 sampler
Xc2 vdddc 0 hp2 hn2 sclk2 sign2 comparator
Xr2 code2 sclk2 vdddb 0 sg13g2_buf_1
Vam2 vs2 vf2 0
Xf2 vdddb 0 vf2 vpre preset loopfilter
Iib2 vdda ib2 20u

* Channel 3, vctrl at 1.6 V, sine advanced by 24 ps at the switch inputs
Vrp3 rps3 0 SIN({cmring} {aring_hi} {fring} 0 0 {(24p + tbuf)*fring*360})
Vrn3 rns3 0 SIN({cmring} {-aring_hi} {fring} 0 0 {(24p + tbuf)*fring*360})
Rrp3 rps3 ip3 {rring}
Rrn3 rns3 in3 {rring}
Iibb3 vdda ibb3 20u
Xb3 vreg 0 ip3 in3 ibb3 ap3 an3 sp3 sn3 ringbuf
XCap3 ap3 0 cap_cmim w=8.16u l=8.16u
XCan3 an3 0 cap_cmim w=8.16u l=8.16u
Xdrv3 sclk3 clkin vdddb 0 sg13g2_inv_8
Xs3 vdda vddd 0 sp3 sn3 sclk3 gmen ib3 vs3 hp3 hn3 sampler
Xc3 vdddc 0 hp3 hn3 sclk3 sign3 comparator
Xr3 code3 sclk3 vdddb 0 sg13g2_buf_1
Vam3 vs3 vf3 0
Xf3 vdddb 0 vf3 vpre preset loopfilter
Iib3 vdda ib3 20u

* Channel 4, vctrl at 1.6 V, sine advanced by 30 ps at the switch inputs
Vrp4 rps4 0 SIN({cmring} {aring_hi} {fring} 0 0 {(30p + tbuf)*fring*360})
Vrn4 rns4 0 SIN({cmring} {-aring_hi} {fring} 0 0 {(30p + tbuf)*fring*360})
Rrp4 rps4 ip4 {rring}
Rrn4 rns4 in4 {rring}
Iibb4 vdda ibb4 20u
Xb4 vreg 0 ip4 in4 ibb4 ap4 an4 sp4 sn4 ringbuf
XCap4 ap4 0 cap_cmim w=8.16u l=8.16u
XCan4 an4 0 cap_cmim w=8.16u l=8.16u
Xdrv4 sclk4 clkin vdddb 0 sg13g2_inv_8
Xs4 vdda vddd 0 sp4 sn4 sclk4 gmen ib4 vs4 hp4 hn4 sampler
Xc4 vdddc 0 hp4 hn4 sclk4 sign4 comparator
Xr4 code4 sclk4 vdddb 0 sg13g2_buf_1
Vam4 vs4 vf4 0
Xf4 vdddb 0 vf4 vpre preset loopfilter
Iib4 vdda ib4 20u

.ic v(vf1)=0.4 v(xf1.mid)=0.4 v(vf2)=0.4 v(xf2.mid)=0.4 v(vf3)=1.6 v(xf3.mid)=1.6 v(vf4)=1.6 v(xf4.mid)=1.6
.tran 2p 56.5n 0 4p

.control
set num_threads=1
echo "sampler: operating point with vctrl held by .ic, then the transient"
run
* Test with if, because a comparison in let redirects the output to a file
let opok = 0
if length(v(vddd)) > 0
  let opok = 1
end
echo "op_converged = $&opok"

* Time the edges and crossings of each channel
meas tran rail find v(vddd) at=1n
let half = rail / 2
let top = rail * 0.9
let bottom = rail * 0.1
let early = vector(4)
let held = vector(4)
let charge = vector(4)
foreach i 1 2 3 4
  let xd = v(xs{$i}.xp) - v(xs{$i}.xn)
  let hd = v(hp$i) - v(hn$i)
  let esum = 0
  let hsum = 0
  foreach k 4 5 6 7
    meas tran te when v(sclk$i)=$&half fall=$k
    let tfrom = te - 0.2e-9
    meas tran tc when xd=0 rise=1 td=$&tfrom
    let tat = te + 0.5e-9
    meas tran hv find hd at=$&tat
    let esum = esum + te - tc
    let hsum = hsum + hv
  end
  let early[$i - 1] = esum / 4 * 1e12
  let held[$i - 1] = hsum / 4 * 1e3
  meas tran qc integ i(vam$i) from=24n to=56n
  let charge[$i - 1] = qc / 4 * 1e15
  meas tran bmax max v(sp$i) from=24n to=56n
  meas tran bmin min v(sp$i) from=24n to=56n
  let swing = (bmax - bmin) / 2 * 1e3
  echo "channel $i swing at sp $&swing mV"
end
print early held charge

* Fit charge and held difference against the offset at each end of the span
let e0 = early[0]
let e1 = early[1]
let e2 = early[2]
let e3 = early[3]
let h0 = held[0]
let h1 = held[1]
let h2 = held[2]
let h3 = held[3]
let q0 = charge[0]
let q1 = charge[1]
let q2 = charge[2]
let q3 = charge[3]
let sq_low = (q1 - q0) / (e1 - e0)
let sq_high = (q3 - q2) / (e3 - e2)
let sh_low = (h1 - h0) / (e1 - e0)
let sh_high = (h3 - h2) / (e3 - e2)
let skew_low = e0 - h0 / sh_low
let skew_high = e2 - h2 / sh_high
let q_low = q0 + sq_low * (skew_low - e0)
let q_high = q2 + sq_high * (skew_high - e2)
let kd_low = -sq_low * 1e-15 / (2 * pi * 3.0375e9 * 1e-12) / 8e-9 * 1e6
let kd_high = -sq_high * 1e-15 / (2 * pi * 3.0375e9 * 1e-12) / 8e-9 * 1e6
let off_low = -q_low / sq_low
let off_high = -q_high / sq_high
echo "kd_low_ua_per_rad = $&kd_low"
echo "kd_high_ua_per_rad = $&kd_high"
echo "net_charge_low_fc = $&q_low"
echo "net_charge_high_fc = $&q_high"
echo "sampling_skew_low_ps = $&skew_low"
echo "sampling_skew_high_ps = $&skew_high"
echo "static_offset_low_ps = $&off_low"
echo "static_offset_high_ps = $&off_high"
echo "held_slope_low_mv_per_ps = $&sh_low"
echo "held_slope_high_mv_per_ps = $&sh_high"

* Worst of the two ends
let kdw = kd_low
if kd_high < kdw
  let kdw = kd_high
end
let qw = q_low
if abs(q_high) > abs(qw)
  let qw = q_high
end
let skw = skew_low
if abs(skew_high) > abs(skw)
  let skw = skew_high
end
echo "kd_ua_per_rad = $&kdw"
echo "net_charge_fc = $&qw"
echo "sampling_skew_ps = $&skw"

* Track lag of the hold node, largest swing
let xd = v(xs3.xp) - v(xs3.xn)
let hd = v(hp3) - v(hn3)
meas tran tx when xd=0 rise=1 td=41.2n
meas tran th when hd=0 rise=1 td=41.2n
let lag = (th - tx) * 1e12
echo "ron_chold_ps = $&lag"

* Window and edge
meas tran tw1 when v(xs1.en)=$&half rise=4
meas tran tw2 when v(xs1.en)=$&half fall=4
let window = (tw2 - tw1) * 1e9
echo "window_ns = $&window"
meas tran ts0 when v(sclk1)=$&half fall=4
let sgate = v(xs1.gate_n)
meas tran gsmax max sgate from=26n to=30n
let shalf = gsmax / 2
meas tran ts1 when sgate=$&shalf rise=1 td=26n
meas tran ts2 when sgate=$&shalf fall=1 td=26n
let steer_on = (ts1 - ts0) * 1e9
let steer_off = (ts2 - ts0) * 1e9
echo "steer_on_ns = $&steer_on"
echo "steer_off_ns = $&steer_off"

* Time the comparator's firing against the end of the steering
meas tran tfire when v(xc1.fire)=$&half rise=1 td=26n
let fire = (tfire - ts0) * 1e9
let fire_margin = fire - steer_off
echo "comparator_fire_ns = $&fire"
echo "fire_margin_ns = $&fire_margin"
meas tran tf1 when v(sclk1)=$&top fall=4
meas tran tf2 when v(sclk1)=$&bottom fall=4
let fall = (tf2 - tf1) * 1e12
echo "sclk_fall_ps = $&fall"

* Largest voltage on thin-oxide devices of channel 1, NMOS to VSS and PMOS to VDDD
let lvmax = 0
foreach node xs1.xp xs1.xn sclk1 xs1.sclkb hp1 hn1 xs1.t xs1.d1 xs1.d2 xs1.b xs1.c xs1.pb xs1.late xs1.late_n xs1.en xs1.enb xs1.window_p xs1.hold_dp xs1.hold_dn xb1.dh ibb1
  let lvnode = vecmax(abs(v($node)))
  if lvnode > lvmax
    let lvmax = lvnode
  end
  let lvnode = vecmax(v(vddd) - v($node))
  if lvnode > lvmax
    let lvmax = lvnode
  end
end
echo "max_lv_v = $&lvmax"

* Supply current of one sampler
meas tran ia avg i(vdda) from=24n to=56n
meas tran id avg i(vddd) from=24n to=56n
let ia_ua = -ia / 4 * 1e6 - 20
let id_ua = -id / 4 * 1e6
let itot = ia_ua + id_ua
echo "idda_ua = $&ia_ua"
echo "iddd_ua = $&id_ua"
echo "supply_ua = $&itot"
.endc
.end
