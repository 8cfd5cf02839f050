Reference buffer levels, clock edges and current

* supplies, split so that each block shows its own current
VA1 va1 VSS {vdd}
VA2 va2 VSS {vdd}
VD1 vd1 VSS {vddd}
VD2 vd2 VSS {vddd}
VL vl VSS {vddd}
VB vb VSS {vdd}
VSS VSS 0 0

* bias currents as the bias block delivers them
IREF vb ib_ref 20u
IDTC vb ib_dtc 20u

* REF through 50 Ohm, starting at mid level so that the AC coupling starts balanced
VREF src VSS PWL(0 0.6 0.5n 0.6 0.65n 1.2 4.35n 1.2 4.65n 0 8.35n 0 8.65n 1.2) r=0.65n
RS src REF 50

* block under test, loaded by the DTC at mid code
XREF va1 vd1 VSS REF ib_ref rp rn clk refbuf
XDTC va2 vd2 VSS rp rn ib_dtc c0 c0 c0 c0 c0 c0 c0 c7 s1 s1 sclk dtc
XB0 c0 VSS vl VSS sg13g2_buf_1
XB7 c7 vl vl VSS sg13g2_buf_1
XBS s1 vl vl VSS sg13g2_buf_1

* logic load on clk, four flip-flop clock inputs
XF1 q1 qn1 clk VSS vl vl VSS sg13g2_dfrbp_1
XF2 q2 qn2 clk VSS vl vl VSS sg13g2_dfrbp_1
XF3 q3 qn3 clk VSS vl vl VSS sg13g2_dfrbp_1
XF4 q4 qn4 clk VSS vl vl VSS sg13g2_dfrbp_1

* sclk load
XCS sclk VSS cap_cmim w=4.47u l=4.47u
XLC cmpclk sclk vl VSS sg13g2_inv_2
XLR regclk sclk vl VSS sg13g2_buf_1

.control
set num_threads=1
echo refbuf bench: operating point with REF idle at 0.6 V
op
let ca_idle = v(xref.ca)
let cb_idle = v(xref.cb)
let clk_idle = v(clk)
let opok = 0
if length(v(vd1)) > 0
  let opok = 1
end
echo op_converged = $&opok
echo ca_idle_v = $&ca_idle
echo cb_idle_v = $&cb_idle
echo clk_idle_v = $&clk_idle
echo refbuf bench: transient of 8 reference cycles
tran 10p 66n

* measure the sixth cycle, after the AC coupling has settled
let t0 = 48.2e-9
let t1 = 56.2e-9
let vh = v(vd1)[0] / 2
let vlo = v(vd1)[0] * 0.2
let vhi = v(vd1)[0] * 0.8
meas tran tclk trig v(REF) val=0.6 rise=1 td=$&t0 targ v(clk) val=$&vh rise=1 td=$&t0
meas tran tclkf trig v(REF) val=0.6 fall=1 td=$&t0 targ v(clk) val=$&vh fall=1 td=$&t0
meas tran trise trig v(clk) val=$&vlo rise=1 td=$&t0 targ v(clk) val=$&vhi rise=1 td=$&t0
meas tran tfall trig v(clk) val=$&vhi fall=1 td=$&t0 targ v(clk) val=$&vlo fall=1 td=$&t0
meas tran thigh trig v(clk) val=$&vh rise=1 td=$&t0 targ v(clk) val=$&vh fall=1 td=$&t0
let diff = v(rp) - v(rn)
meas tran tcml trig v(REF) val=0.6 rise=1 td=$&t0 targ diff val=0 rise=1 td=$&t0
meas tran rphi max v(rp) from=$&t0 to=$&t1
meas tran rplo min v(rp) from=$&t0 to=$&t1
meas tran rnhi max v(rn) from=$&t0 to=$&t1
meas tran rnlo min v(rn) from=$&t0 to=$&t1
meas tran ia avg i(VA1) from=$&t0 to=$&t1
meas tran id avg i(VD1) from=$&t0 to=$&t1
meas tran iref avg i(VREF) from=$&t0 to=$&t1

let clk_delay_ps = tclk * 1e12
let clk_fall_delay_ps = tclkf * 1e12
let clk_rise_ps = trise * 1e12
let clk_fall_ps = tfall * 1e12
let clk_duty = thigh / 8e-9
let cml_delay_ps = tcml * 1e12
let cml_cm = (rphi + rplo + rnhi + rnlo) / 4
let cml_swing = (rphi - rplo + rnhi - rnlo) / 2
let idda_ma = -ia * 1e3
let iddd_ma = -id * 1e3
echo clk_delay_ps = $&clk_delay_ps
echo clk_fall_delay_ps = $&clk_fall_delay_ps
echo clk_rise_ps = $&clk_rise_ps
echo clk_fall_ps = $&clk_fall_ps
echo clk_duty = $&clk_duty
echo cml_delay_ps = $&cml_delay_ps
echo cml_cm = $&cml_cm
echo cml_swing = $&cml_swing
echo idda_ma = $&idda_ma
echo iddd_ma = $&iddd_ma

* largest voltage across the thin-oxide devices, bounded by the spread of their node voltages
let top = 0
let bottom = 0
foreach node xref.ib_ref xref.tail xref.ca xref.cb vd1
  if vecmax(v($node)) > top
    let top = vecmax(v($node))
  end
  if vecmin(v($node)) < bottom
    let bottom = vecmin(v($node))
  end
end
let max_lv = top - bottom
echo max_lv_v = $&max_lv
echo refbuf bench: done
.endc
.end
