* prescaler block bench, driven from the ring buffer

* test frequency, 110% of the ring's top band at each corner
.param fin = {vdd < 2.45 ? 4.06e9 : (vdd > 2.55 ? 6.25e9 : 5.02e9)}

* supplies
Vdda vdda 0 {vdd}
Vddap vddap 0 {vdd}
Vdddp vdddp 0 {vddd}
Vddl vddl 0 {vddd}
Vreg vreg 0 1.8

* bias currents through a PMOS mirror like the bias block
Ibr pg 0 60u
XPb0 pg pg vdda vdda sg13_hv_pmos w=4u l=2u m=3 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XPb1 ibp pg vdda vdda sg13_hv_pmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XPb2 ibr pg vdda vdda sg13_hv_pmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XPb3 ibo pg vdda vdda sg13_hv_pmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* last ring stage, a pair with the ring's own loads and node capacitance
* The tail is an ideal 1.6 mA, about the ring's tail at the top of the span.
Vbp bp 0 sin(1.55 0.15 {fin})
Vbn bn 0 sin(1.55 -0.15 {fin})
XQsp in bp ts 0 npn13G2 Nx=1
XQsn ip bn ts 0 npn13G2 Nx=1
Its ts 0 1.6m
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
Vrst rsts 0 pwl(0 0 2n 0 2.05n {vddd})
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
let maxlv = 0
set lvnets = ( v(vdddp)-v(pclk) v(vdddp)-v(xp.x1) v(vdddp)-v(xp.gp) v(vdddp)-v(xp.vbp) v(vdddp)-v(xp.vbn) v(xp.c1m) v(xp.c1s) v(xp.c2m) v(xp.c2s) v(xp.c3m) v(xp.c3s) v(xp.cmc) v(ibp) v(pclk) v(xp.vrd) v(xp.x1) v(xp.gn) v(xp.vbn) v(xp.vbp) v(xp.c1m)-v(ibp) v(xp.c1s)-v(ibp) v(xp.c2m)-v(ibp) v(xp.c2s)-v(ibp) v(xp.c3m)-v(ibp) v(xp.c3s)-v(ibp) v(xp.cmc)-v(ibp) v(ibp)-v(xp.vrd) v(xp.vbp)-v(ibp) v(xp.vbn)-v(xp.vbp) v(pclk)-v(xp.x1) v(xp.x1)-v(xp.gn) v(xp.x1)-v(xp.gp) v(vdddp) )
foreach e $lvnets
  let lvv = vecmax(abs($e))
  if lvv > maxlv
    let maxlv = lvv
  end
end
let op_max_lv_v = maxlv
echo op_max_lv_v = $&op_max_lv_v
set opmaxlv = "$&op_max_lv_v"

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

* swings, single-ended peak to peak
meas tran q2hi max v(xp.q2) from=5n to=14n
meas tran q2lo min v(xp.q2) from=5n to=14n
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

* largest voltage across any two terminals of an lv device
let maxlv = $opmaxlv
foreach e $lvnets
  let lvv = vecmax(abs($e))
  if lvv > maxlv
    let maxlv = lvv
  end
end
let max_lv_v = maxlv
echo max_lv_v = $&max_lv_v
.endc
.end
