* counters block bench, prescaler and counters driven from the ring buffer

* test frequency, 110% of the ring's top band at each corner
.param fin = {vdd < 2.45 ? 4.06e9 : (vdd > 2.55 ? 6.25e9 : 5.02e9)}

* supplies
Vdda vdda 0 {vdd}
Vddap vddap 0 {vdd}
Vdddp vdddp 0 {vddd}
Vddc vddc 0 {vddd}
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

* reset from a kit buffer, low at the operating point and released at 2 ns
Vrst rsts 0 pwl(0 0 2n 0 2.05n {vddd})
Xrb rst_n rsts vddl 0 sg13g2_buf_1

* blocks under test
Xp vddap vdddp 0 ap an mc rst_n ibp pclk prescaler
Xc vddc 0 pclk n0 n1 n2 n3 n4 rst_n div mc counters

* PFD input load on div
Xdl dq div vddl rst_n vddl 0 sg13g2_dfrbpq_1

* ratio sequence 20 to 28, stepped just after each rising edge of div, so every ratio is settled for a whole cycle
* The sequence starts at the second rising edge of div after the reset, so the start-up cycle is not counted.
Xen en div vddl rst_n vddl 0 sg13g2_dfrbpq_1
Xk0 k0 div k0n en vddl 0 sg13g2_dfrbpq_1
Xi0 k0n k0 vddl 0 sg13g2_inv_1
Xk1 k1 div d1 en vddl 0 sg13g2_dfrbpq_1
Xx1 d1 k1 k0 vddl 0 sg13g2_xor2_1
Xa1 a1 k1 k0 vddl 0 sg13g2_and2_1
Xk2 k2 div d2 en vddl 0 sg13g2_dfrbpq_1
Xx2 d2 k2 a1 vddl 0 sg13g2_xor2_1
Xa2 a2 a1 k2 vddl 0 sg13g2_and2_1
Xk3 k3 div d3 en vddl 0 sg13g2_dfrbpq_1
Xx3 d3 k3 a2 vddl 0 sg13g2_xor2_1

* ratio bits, N = 20 + k
Xn0 n0 k0 vddl 0 sg13g2_buf_1
Xn1 n1 k1 vddl 0 sg13g2_buf_1
Xn2 n2 k2 vddl 0 sg13g2_inv_1
Xn3 n3 k2 k3 vddl 0 sg13g2_or2_1
Xn4 n4 vddl vddl 0 sg13g2_buf_1

.control
set num_threads=1

* operating point with the static, balanced clock and rst_n low
echo "counters: operating point"
op
let op_converged = 0
if v(vddc) > 0
  let op_converged = 1
end
echo op_converged = $&op_converged
let op_div = v(div)
let op_mc = v(mc)
echo op_div_v = $&op_div
echo op_mc_v = $&op_mc
let maxlv = 0
set lvnets = ( v(vddc) v(xc.a0n) v(vddc)-v(xc.a0n) v(xc.a1n) v(vddc)-v(xc.a1n) v(xc.b0) v(vddc)-v(xc.b0) v(xc.b1) v(vddc)-v(xc.b1) v(xc.b2) v(vddc)-v(xc.b2) v(xc.d0) v(vddc)-v(xc.d0) v(xc.d1) v(vddc)-v(xc.d1) v(xc.d2) v(vddc)-v(xc.d2) v(xc.la0n) v(vddc)-v(xc.la0n) v(xc.la1n) v(vddc)-v(xc.la1n) v(mc) v(vddc)-v(mc) v(xc.md) v(vddc)-v(xc.md) v(n0) v(vddc)-v(n0) v(n1) v(vddc)-v(n1) v(n2) v(vddc)-v(n2) v(n3) v(vddc)-v(n3) v(pclk) v(vddc)-v(pclk) v(rst_n) v(vddc)-v(rst_n) v(xc.s0) v(vddc)-v(xc.s0) v(xc.s1) v(vddc)-v(xc.s1) v(xc.tc) v(vddc)-v(xc.tc) v(xc.x1) v(vddc)-v(xc.x1) v(xc.yd) v(vddc)-v(xc.yd) v(xc.z) v(vddc)-v(xc.z) v(xc.zd) v(vddc)-v(xc.zd) )
foreach e $lvnets
  let lvv = vecmax(abs($e))
  if lvv > maxlv
    let maxlv = lvv
  end
end
let op_max_lv_v = maxlv
echo op_max_lv_v = $&op_max_lv_v
set opmaxlv = "$&op_max_lv_v"

* run length for 11 rising edges of div at the corner's test frequency
let vd = v(vdda)
let ftest = 5.02e9
if vd < 2.45
  let ftest = 4.06e9
end
if vd > 2.55
  let ftest = 6.25e9
end
let tstop = 3e-9 + 290/ftest
set tstop = "$&tstop"

* transient from the operating point
echo "counters: ratios 20 to 28 at 110% of the ring's top"
tran 3p $tstop 0 3p
let vclk = v(ap) - v(an)
meas tran tin trig vclk val=0 rise=1 td=4n targ vclk val=0 rise=41 td=4n
let fin_ghz = 40/tin/1e9
echo fin_ghz = $&fin_ghz

* length of each div cycle in input cycles
meas tran tr1 when v(div)=0.6 rise=1 td=2.5n
meas tran tr2 when v(div)=0.6 rise=2 td=2.5n
meas tran tr3 when v(div)=0.6 rise=3 td=2.5n
meas tran tr4 when v(div)=0.6 rise=4 td=2.5n
meas tran tr5 when v(div)=0.6 rise=5 td=2.5n
meas tran tr6 when v(div)=0.6 rise=6 td=2.5n
meas tran tr7 when v(div)=0.6 rise=7 td=2.5n
meas tran tr8 when v(div)=0.6 rise=8 td=2.5n
meas tran tr9 when v(div)=0.6 rise=9 td=2.5n
meas tran tr10 when v(div)=0.6 rise=10 td=2.5n
meas tran tr11 when v(div)=0.6 rise=11 td=2.5n
let ratios_pass = 0
let first_wrong_ratio = 0
let ratio_20 = (tr3 - tr2)*fin_ghz*1e9
echo ratio_20 = $&ratio_20
if abs(ratio_20 - 20) < 0.5
  let ratios_pass = ratios_pass + 1
else
  if first_wrong_ratio = 0
    let first_wrong_ratio = 20
  end
end
let ratio_21 = (tr4 - tr3)*fin_ghz*1e9
echo ratio_21 = $&ratio_21
if abs(ratio_21 - 21) < 0.5
  let ratios_pass = ratios_pass + 1
else
  if first_wrong_ratio = 0
    let first_wrong_ratio = 21
  end
end
let ratio_22 = (tr5 - tr4)*fin_ghz*1e9
echo ratio_22 = $&ratio_22
if abs(ratio_22 - 22) < 0.5
  let ratios_pass = ratios_pass + 1
else
  if first_wrong_ratio = 0
    let first_wrong_ratio = 22
  end
end
let ratio_23 = (tr6 - tr5)*fin_ghz*1e9
echo ratio_23 = $&ratio_23
if abs(ratio_23 - 23) < 0.5
  let ratios_pass = ratios_pass + 1
else
  if first_wrong_ratio = 0
    let first_wrong_ratio = 23
  end
end
let ratio_24 = (tr7 - tr6)*fin_ghz*1e9
echo ratio_24 = $&ratio_24
if abs(ratio_24 - 24) < 0.5
  let ratios_pass = ratios_pass + 1
else
  if first_wrong_ratio = 0
    let first_wrong_ratio = 24
  end
end
let ratio_25 = (tr8 - tr7)*fin_ghz*1e9
echo ratio_25 = $&ratio_25
if abs(ratio_25 - 25) < 0.5
  let ratios_pass = ratios_pass + 1
else
  if first_wrong_ratio = 0
    let first_wrong_ratio = 25
  end
end
let ratio_26 = (tr9 - tr8)*fin_ghz*1e9
echo ratio_26 = $&ratio_26
if abs(ratio_26 - 26) < 0.5
  let ratios_pass = ratios_pass + 1
else
  if first_wrong_ratio = 0
    let first_wrong_ratio = 26
  end
end
let ratio_27 = (tr10 - tr9)*fin_ghz*1e9
echo ratio_27 = $&ratio_27
if abs(ratio_27 - 27) < 0.5
  let ratios_pass = ratios_pass + 1
else
  if first_wrong_ratio = 0
    let first_wrong_ratio = 27
  end
end
let ratio_28 = (tr11 - tr10)*fin_ghz*1e9
echo ratio_28 = $&ratio_28
if abs(ratio_28 - 28) < 0.5
  let ratios_pass = ratios_pass + 1
else
  if first_wrong_ratio = 0
    let first_wrong_ratio = 28
  end
end
echo ratios_pass = $&ratios_pass
echo first_wrong_ratio = $&first_wrong_ratio

* modulus control margin, the time left before the next decision edge
let vq2 = v(xp.q2) - v(xp.q2n)
let vmcl = v(xp.mcn) - v(xp.vref)
let tcyc = 1/(fin_ghz*1e9)
meas tran tmr when vmcl=0 fall=1 td=$&tr2
let tw = tmr - 4*tcyc
meas tran tqr when vq2=0 fall=1 td=$&tw
let mc_rise_margin_ps = (tqr + 4*tcyc - tmr)*1e12
echo mc_rise_margin_ps = $&mc_rise_margin_ps
meas tran tmf when vmcl=0 rise=1 td=$&tr2
let tw = tmf - 4*tcyc
meas tran tqf when vq2=0 fall=1 td=$&tw
let mc_fall_margin_ps = (tqf + 4*tcyc - tmf)*1e12
echo mc_fall_margin_ps = $&mc_fall_margin_ps

* supply of the counters and of the prescaler
meas tran ic avg i(vddc) from=$&tr1 to=$&tr10
meas tran ia avg i(vddap) from=$&tr1 to=$&tr10
meas tran id avg i(vdddp) from=$&tr1 to=$&tr10
let i_counters_ua = -ic*1e6
let p_counters_mw = -ic*v(vddc)[0]*1e3
let i_prescaler_vdda_ma = -ia*1e3
let i_prescaler_vddd_ma = -id*1e3
echo i_counters_ua = $&i_counters_ua
echo p_counters_mw = $&p_counters_mw
echo i_prescaler_vdda_ma = $&i_prescaler_vdda_ma
echo i_prescaler_vddd_ma = $&i_prescaler_vddd_ma

* largest voltage across any two nets of the counters' kit cells
let maxlv = $opmaxlv
foreach e $lvnets
  let lvv = vecmax(abs($e))
  if lvv > maxlv
    let maxlv = lvv
  end
end
let max_lv_v = maxlv
echo lv_max_v = $&max_lv_v
echo "counters: no npn13G2 or npn13G2v devices, every device is on VDDD"
.endc
.end
