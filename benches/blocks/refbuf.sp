Reference buffer levels, clock edges and current

* supplies, split so that each block shows its own current
* With ramp = 1 the buffer's VDDA rises in 1 ns while its bias is off and REF runs.
.param ramp = 0
VA1 va1 VSS pwl(0 {ramp > 0.5 ? 0 : vdd} 1n {vdd})
VA2 va2 VSS {vdd}
VD1 vd1 VSS {vddd}
VD2 vd2 VSS {vddd}
VL vl VSS {vddd}
VB vb VSS {vdd}
VSS VSS 0 0

* bias currents as the bias block delivers them
IREF vb ib_ref {ramp > 0.5 ? 0 : 20u}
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

* devices of the buffer, name and pins: npn13G2 and npn13G2v C B E, thin-oxide MOS D G S B
* The kit inverter and buffer count as one NMOS and one PMOS on their pins.
set npn = ( xqd1 v(xref.vcm) v(xref.vcm) v(xref.vmid) xqd2 v(xref.vmid) v(xref.vmid) v(vss) )
set npnv = ( xq1 v(rn) v(xref.ra) v(xref.tail) xq2 v(rp) v(xref.rb) v(xref.tail) )
set lvmos = ( xi1_n v(xref.cc) v(xref.cb) v(vss) v(vss) xi1_p v(xref.cc) v(xref.cb) v(vd1) v(vd1)
+ xi2_n v(clk) v(xref.cc) v(vss) v(vss) xi2_p v(clk) v(xref.cc) v(vd1) v(vd1)
+ xmb v(ib_ref) v(ib_ref) v(vss) v(vss) xmt v(xref.tail) v(ib_ref) v(vss) v(vss)
+ xmp1 v(xref.cb) v(xref.ca) v(vd1) v(vd1) xmn1 v(xref.cb) v(xref.ca) v(vss) v(vss) )
set rating_plots = ( )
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
set rating_plots = ( $rating_plots $curplot )
echo ca_idle_v = $&ca_idle
echo cb_idle_v = $&cb_idle
echo clk_idle_v = $&clk_idle
echo refbuf bench: transient of 8 reference cycles
tran 10p 66n
set rating_plots = ( $rating_plots $curplot )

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

* VDDA ramp in 1 ns with the bias off and REF running
echo refbuf bench: 1 ns VDDA ramp with the bias off
alterparam ramp = 1
reset
tran 20p 150n 0 50p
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
      echo "refbuf: $npn[$&k] VCE $&rating V over 1.6 V in $run"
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
      echo "refbuf: $npnv[$&k] VCE $&rating V over 2.2 V in $run"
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
      echo "refbuf: $lvmos[$&k] $&rating V over 1.6 V in $run"
    end
    let k = k + 5
  end
end

* print the largest of each kind
if $#npn > 0
  echo vce_max_v = $vce_max
  echo "refbuf: largest npn13G2 VCE at $vce_at"
else
  echo "refbuf: no npn13G2 devices"
end
if $#npnv > 0
  echo vcev_max_v = $vcev_max
  echo "refbuf: largest npn13G2v VCE at $vcev_at"
else
  echo "refbuf: no npn13G2v devices"
end
if $#npn + $#npnv > 0
  echo vbe_rev_max_v = $vbr_max
  echo "refbuf: largest reverse VBE at $vbr_at"
end
if $#lvmos > 0
  echo lv_max_v = $lv_max
  echo "refbuf: largest thin-oxide pair at $lv_at"
else
  echo "refbuf: no thin-oxide MOS"
end
echo refbuf bench: done
.endc
.end
