* prescaler block bench, driven from the ring buffer

* test frequency, 110% of the ring's top band at each corner
.param fin = {vdd < 2.45 ? 4.06e9 : (vdd > 2.55 ? 6.25e9 : 5.02e9)}

* supplies
* With ramp = 1 both rails of the prescaler rise together in 1 ns while the bias, the ring and VREG are still off.
* With ramp = 2 VDDD is up first and VDDA alone rises.
.param ramp = 0
Vdda vdda 0 {vdd}
Vddap vddap 0 pwl(0 {ramp > 0.5 ? 0 : vdd} 1n {vdd})
Vdddp vdddp 0 pwl(0 {ramp > 0.5 && ramp < 1.5 ? 0 : vddd} 1n {vddd})
Vddl vddl 0 pwl(0 {ramp > 0.5 && ramp < 1.5 ? 0 : vddd} 1n {vddd})
Vreg vreg 0 {ramp > 0.5 ? 0 : 1.8}

* bias currents through a PMOS mirror like the bias block
Ibr pg 0 {ramp > 0.5 ? 0 : 60u}
XPb0 pg pg vdda vdda sg13_hv_pmos w=4u l=2u m=3 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XPb1 ibp pg vdda vdda sg13_hv_pmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XPb2 ibr pg vdda vdda sg13_hv_pmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XPb3 ibo pg vdda vdda sg13_hv_pmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* last ring stage, a pair with the ring's own loads and node capacitance
* The tail is an ideal 1.6 mA, about the ring's tail at the top of the span.
Vbp bp 0 sin({ramp > 0.5 ? 0 : 1.55} {ramp > 0.5 ? 0 : 0.15} {fin})
Vbn bn 0 sin({ramp > 0.5 ? 0 : 1.55} {ramp > 0.5 ? 0 : -0.15} {fin})
XQsp in bp ts 0 npn13G2 Nx=1
XQsn ip bn ts 0 npn13G2 Nx=1
Its ts 0 {ramp > 0.5 ? 0 : 1.6m}
XRHp vreg hip 0 rhigh w=10u l=0.47u
XRLp hip ip 0 rppd w=2u l=1.68u
XRHn vreg hin 0 rhigh w=10u l=0.47u
XRLn hin in 0 rppd w=2u l=1.68u
XCip ip 0 cap_cmim w=9.2u l=9.2u
XCin in 0 cap_cmim w=9.2u l=9.2u
Cwip ip 0 6f
Cwin in 0 6f

* ring buffer, branch B loaded as by the sampler
Xbuf vreg 0 ip in ibr ap an sp sn ringbuf
XCsp sp 0 cap_cmim w=8.16u l=8.16u
XCsn sn 0 cap_cmim w=8.16u l=8.16u

* output buffer on branch A, into 100 Ohm and 150 fF a side off chip
Xo vdda 0 ap an ibo outp outn outbuf
Rl outp outn 100
Clp outp 0 150f
Cln outn 0 150f

* reset released at 2 ns, modulus control 0 until 14 ns, then 1, both from kit buffers
Vrst rsts 0 pwl(0 0 2n 0 2.05n {ramp > 0.5 ? 0 : vddd})
Xrb rst_n rsts vddl 0 sg13g2_buf_1
Vmc mcs 0 pwl(0 0 14n 0 14.05n {vddd})
Xmb mc mcs vddl 0 sg13g2_buf_1

* block under test
Xp vddap vdddp 0 ap an mc rst_n ibp pclk prescaler

* clock inputs of the four counter flip-flops, held in reset with the prescaler
Xl1 l1 pclk l1 rst_n vddl 0 sg13g2_dfrbpq_1
Xl2 l2 pclk l2 rst_n vddl 0 sg13g2_dfrbpq_1
Xl3 l3 pclk l3 rst_n vddl 0 sg13g2_dfrbpq_1
Xl4 l4 pclk l4 rst_n vddl 0 sg13g2_dfrbpq_1

.control
set num_threads=1

* devices of the prescaler, name and pins: npn13G2 and npn13G2v C B E, thin-oxide MOS D G S B
* Each kit cell counts as one NMOS and one PMOS from each input to its output, with both at the cell's pins.
set npn = ( xq1a v(xp.m1p) v(xp.q2) v(xp.t1m) xq1b v(xp.m1p) v(xp.q3) v(xp.t1m)
+ xq1c v(xp.m1n) v(xp.vref) v(xp.t1m) xq1d v(xp.m1n) v(xp.m1p) v(xp.h1m) xq1e v(xp.m1p) v(xp.m1n) v(xp.h1m)
+ xq1f v(xp.t1m) v(an) v(xp.c1m) xq1g v(xp.h1m) v(ap) v(xp.c1m) xq2a v(xp.q1n) v(xp.m1p) v(xp.t1s)
+ xq2b v(xp.q1p) v(xp.m1n) v(xp.t1s) xq2c v(xp.q1n) v(xp.q1p) v(xp.h1s) xq2d v(xp.q1p) v(xp.q1n) v(xp.h1s)
+ xq2e v(xp.t1s) v(ap) v(xp.c1s) xq2f v(xp.h1s) v(an) v(xp.c1s) xqrs v(xp.crs) v(xp.rst) v(xp.ers)
+ xq3a v(xp.m2n) v(xp.q1p) v(xp.t2m) xq3b v(xp.m2p) v(xp.q1n) v(xp.t2m) xq3c v(xp.m2n) v(xp.m2p) v(xp.h2m)
+ xq3d v(xp.m2p) v(xp.m2n) v(xp.h2m) xq3e v(xp.t2m) v(an) v(xp.c2m) xq3f v(xp.h2m) v(ap) v(xp.c2m)
+ xq4a v(xp.q2n) v(xp.m2p) v(xp.t2s) xq4b v(xp.q2) v(xp.m2n) v(xp.t2s) xq4c v(xp.q2n) v(xp.q2) v(xp.h2s)
+ xq4d v(xp.q2) v(xp.q2n) v(xp.h2s) xq4e v(xp.t2s) v(ap) v(xp.c2s) xq4f v(xp.h2s) v(an) v(xp.c2s)
+ xq5a v(xp.m3p) v(xp.q2n) v(xp.t3m) xq5b v(xp.m3p) v(xp.mcn) v(xp.t3m) xq5c v(xp.m3n) v(xp.vref) v(xp.t3m)
+ xq5d v(xp.m3n) v(xp.m3p) v(xp.h3m) xq5e v(xp.m3p) v(xp.m3n) v(xp.h3m) xq5f v(xp.t3m) v(an) v(xp.c3m)
+ xq5g v(xp.h3m) v(ap) v(xp.c3m) xq6a v(xp.q3n) v(xp.m3p) v(xp.t3s) xq6b v(xp.q3) v(xp.m3n) v(xp.t3s)
+ xq6c v(xp.q3n) v(xp.q3) v(xp.h3s) xq6d v(xp.q3) v(xp.q3n) v(xp.h3s) xq6e v(xp.t3s) v(ap) v(xp.c3s)
+ xq6f v(xp.h3s) v(an) v(xp.c3s) )
set npnv = ( )
set lvmos = ( xri_na v(xp.rst) v(rst_n) 0 0 xri_nb v(xp.rst) v(xp.rsl) 0 0
+ xri_pa v(xp.rst) v(rst_n) v(vdddp) v(vdddp) xri_pb v(xp.rst) v(xp.rsl) v(vdddp) v(vdddp)
+ xrl_n v(xp.rsl) v(rst_n) 0 0 xrl_p v(xp.rsl) v(rst_n) v(vdddp) v(vdddp)
+ xmci_n v(xp.mcb) v(mc) 0 0 xmci_p v(xp.mcb) v(mc) v(vdddp) v(vdddp) xmcd_n v(xp.mcd) v(xp.mcb) 0 0
+ xmcd_p v(xp.mcd) v(xp.mcb) v(vdddp) v(vdddp) xmb v(ibp) v(ibp) 0 0 xm1m v(xp.c1m) v(ibp) 0 0
+ xm2m v(xp.c1s) v(ibp) 0 0 xm3m v(xp.c2m) v(ibp) 0 0 xm4m v(xp.c2s) v(ibp) 0 0 xm5m v(xp.c3m) v(ibp) 0 0
+ xm6m v(xp.c3s) v(ibp) 0 0 xmr v(xp.vrs) v(ibp) 0 0 xmmt v(xp.cmc) v(ibp) 0 0 xmbo v(xp.vbp) v(ibp) 0 0
+ xmpb v(xp.vbp) v(xp.vbp) v(vdddp) v(vdddp) xmpm v(xp.vbn) v(xp.vbp) v(vdddp) v(vdddp)
+ xmnb v(xp.vbn) v(xp.vbn) 0 0 xmp1 v(xp.x1) v(xp.gp) v(vdddp) v(vdddp) xmn1 v(xp.x1) v(xp.gn) 0 0
+ xmp2 v(pclk) v(xp.x1) v(vdddp) v(vdddp) xmn2 v(pclk) v(xp.x1) 0 0 )
set rating_plots = ( )

* operating point with the static, balanced clock and rst_n low
echo "prescaler: operating point"
op
let dm1 = 1000*(v(xp.m1p) - v(xp.m1n))
let dq1 = 1000*(v(xp.q1p) - v(xp.q1n))
let dm2 = 1000*(v(xp.m2p) - v(xp.m2n))
let dq2 = 1000*(v(xp.q2) - v(xp.q2n))
let dm3 = 1000*(v(xp.m3p) - v(xp.m3n))
let dq3 = 1000*(v(xp.q3) - v(xp.q3n))
let dclk = 1000*(v(ap) - v(an))
let op_converged = 0
if v(xp.q1p) > 0
  let op_converged = 1
end
echo op_converged = $&op_converged
echo op_clock_mv = $&dclk
echo op_latch_m1_mv = $&dm1
echo op_latch_q1_mv = $&dq1
echo op_latch_m2_mv = $&dm2
echo op_latch_q2_mv = $&dq2
echo op_latch_m3_mv = $&dm3
echo op_latch_q3_mv = $&dq3
set rating_plots = ( $rating_plots $curplot )

* transient from the operating point, mc steps to 1 at 14 ns
echo "prescaler: transient at 110% of the ring's top, mc 0 then 1"
tran 3p 28n 0 3p
let vclk = v(ap) - v(an)
meas tran tin trig vclk val=0 rise=1 td=4n targ vclk val=0 rise=41 td=4n
let fin_ghz = 40/tin/1e9
echo fin_ghz = $&fin_ghz

* divide ratio over four output cycles in each half
meas tran t0 trig v(pclk) val=0.6 rise=1 td=9n targ v(pclk) val=0.6 rise=5 td=9n
meas tran t1 trig v(pclk) val=0.6 rise=1 td=17n targ v(pclk) val=0.6 rise=5 td=17n
let ratio_mc0 = t0*fin_ghz*1e9/4
let ratio_mc1 = t1*fin_ghz*1e9/4
echo ratio_mc0 = $&ratio_mc0
echo ratio_mc1 = $&ratio_mc1

* delay from master 2 to pclk, and from mc to the CML level
let vm2 = v(xp.m2p) - v(xp.m2n)
meas tran tm2 when vm2=0 fall=1 td=8n
meas tran tpc when v(pclk)=0.6 rise=1 td=$&tm2
let pclk_delay_ps = (tpc - tm2)*1e12
echo pclk_delay_ps = $&pclk_delay_ps
let vmcl = v(xp.mcn) - v(xp.vref)
meas tran tmc when v(mc)=0.6 rise=1 td=13n
meas tran tmcn when vmcl=0 fall=1 td=13n
let mc_shift_ps = (tmcn - tmc)*1e12
echo mc_shift_ps = $&mc_shift_ps

* supply currents with mc at 0
meas tran ia avg i(vddap) from=5n to=14n
meas tran id avg i(vdddp) from=5n to=14n
let i_vdda_ma = -ia*1e3
let i_vddd_ma = -id*1e3
echo i_vdda_ma = $&i_vdda_ma
echo i_vddd_ma = $&i_vddd_ma

* swings, single-ended peak to peak, the latch's after the output coupling has settled
meas tran q2hi max v(xp.q2) from=10n to=14n
meas tran q2lo min v(xp.q2) from=10n to=14n
meas tran aphi max v(ap) from=5n to=14n
meas tran aplo min v(ap) from=5n to=14n
meas tran iphi max v(ip) from=5n to=14n
meas tran iplo min v(ip) from=5n to=14n
let swing_latch_v = q2hi - q2lo
let swing_ap_v = aphi - aplo
let swing_ip_v = iphi - iplo
echo swing_latch_v = $&swing_latch_v
echo swing_ap_v = $&swing_ap_v
echo swing_ip_v = $&swing_ip_v
meas tran vib avg v(ibp) from=5n to=14n
echo v_ib_pre = $&vib

set rating_plots = ( $rating_plots $curplot )

* rail ramps in 1 ns with the bias, ring and VREG off and rst_n low
echo "prescaler: 1 ns ramp of both rails with the bias off"
alterparam ramp = 1
reset
tran 20p 30n 0 50p
meas tran ramp_ib max v(ibp)
echo ramp_ib_pre_v = $&ramp_ib
set rating_plots = ( $rating_plots $curplot )
echo "prescaler: 1 ns ramp of VDDA with VDDD up and the bias off"
alterparam ramp = 2
reset
tran 20p 30n 0 50p
set rating_plots = ( $rating_plots $curplot )

* take the device ratings over every analysis of the run
set vce_max = 0
set vce_at = none
set vcev_max = 0
set vcev_at = none
set vbr_max = 0
set vbr_at = none
set lv_max = 0
set lv_at = none
foreach run $rating_plots
  setplot $run
  let k = 1
  while k < $#npn
    let kc = k + 1
    let kb = k + 2
    let ke = k + 3
    let rating = vecmax($npn[$&kc] - $npn[$&ke])
    if rating > $vce_max
      set vce_max = "$&rating"
      set vce_at = $npn[$&k]
    end
    if rating > 1.6
      echo "prescaler: $npn[$&k] VCE $&rating V over 1.6 V in $run"
    end
    let rating = vecmax($npn[$&ke] - $npn[$&kb])
    if rating > $vbr_max
      set vbr_max = "$&rating"
      set vbr_at = $npn[$&k]
    end
    let k = k + 4
  end
  let k = 1
  while k < $#npnv
    let kc = k + 1
    let kb = k + 2
    let ke = k + 3
    let rating = vecmax($npnv[$&kc] - $npnv[$&ke])
    if rating > $vcev_max
      set vcev_max = "$&rating"
      set vcev_at = $npnv[$&k]
    end
    if rating > 2.2
      echo "prescaler: $npnv[$&k] VCE $&rating V over 2.2 V in $run"
    end
    let rating = vecmax($npnv[$&ke] - $npnv[$&kb])
    if rating > $vbr_max
      set vbr_max = "$&rating"
      set vbr_at = $npnv[$&k]
    end
    let k = k + 4
  end
  let k = 1
  while k < $#lvmos
    let kd = k + 1
    let kg = k + 2
    let ks = k + 3
    let kb = k + 4
    let rating = vecmax(abs($lvmos[$&kd] - $lvmos[$&kg]))
    let rating = max(rating, vecmax(abs($lvmos[$&kd] - $lvmos[$&ks])))
    let rating = max(rating, vecmax(abs($lvmos[$&kd] - $lvmos[$&kb])))
    let rating = max(rating, vecmax(abs($lvmos[$&kg] - $lvmos[$&ks])))
    let rating = max(rating, vecmax(abs($lvmos[$&kg] - $lvmos[$&kb])))
    let rating = max(rating, vecmax(abs($lvmos[$&ks] - $lvmos[$&kb])))
    if rating > $lv_max
      set lv_max = "$&rating"
      set lv_at = $lvmos[$&k]
    end
    if rating > 1.6
      echo "prescaler: $lvmos[$&k] $&rating V over 1.6 V in $run"
    end
    let k = k + 5
  end
end

* print the largest of each kind
if $#npn > 0
  echo vce_max_v = $vce_max
  echo "prescaler: largest npn13G2 VCE at $vce_at"
else
  echo "prescaler: no npn13G2 devices"
end
if $#npnv > 0
  echo vcev_max_v = $vcev_max
  echo "prescaler: largest npn13G2v VCE at $vcev_at"
else
  echo "prescaler: no npn13G2v devices"
end
if $#npn + $#npnv > 0
  echo vbe_rev_max_v = $vbr_max
  echo "prescaler: largest reverse VBE at $vbr_at"
end
if $#lvmos > 0
  echo lv_max_v = $lv_max
  echo "prescaler: largest thin-oxide pair at $lv_at"
else
  echo "prescaler: no thin-oxide MOS"
end
.endc
.end
