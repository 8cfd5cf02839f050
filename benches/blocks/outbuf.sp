* Output buffer bench, driven from the ring buffer

* Ring swing at op (single-ended amplitude) at each end of the span, from benches/ring.sp at each corner
.param aring_lo = {vdd < 2.45 ? 0.048 : (vdd > 2.55 ? 0.072 : 0.066)}
.param aring_hi = {vdd < 2.45 ? 0.146 : (vdd > 2.55 ? 0.173 : 0.162)}
.param cmring = 1.68
.param rring = 333

* Supply each channel's ring buffer from its own VREG source to read its current
* With ramp = 1 the output buffers' VDDA rises in 1 ns at 5 ns while the bias, the ring buffers and VREG are off.
* VDDD rises first, in 1 ns from 0 V, because the operating point with VDDD alone up did not converge at fast.
.param ramp = 0
Vdda vdda 0 {ramp > 0.5 ? 0 : vdd}
Vddd vddd 0 pwl(0 {ramp > 0.5 ? 0 : vddd} 1n {vddd})
Vddl vddl 0 pwl(0 {ramp > 0.5 ? 0 : vddd} 1n {vddd})
Vreg1 vreg1 0 {ramp > 0.5 ? 0 : 1.8}
Vreg2 vreg2 0 {ramp > 0.5 ? 0 : 1.8}
Vreg3 vreg3 0 {ramp > 0.5 ? 0 : 1.8}
Vout1 vdd1 0 pwl(0 {ramp > 0.5 ? 0 : vdd} 5n {ramp > 0.5 ? 0 : vdd} 6n {vdd})
Vout2 vdd2 0 pwl(0 {ramp > 0.5 ? 0 : vdd} 5n {ramp > 0.5 ? 0 : vdd} 6n {vdd})
Vout3 vdd3 0 pwl(0 {ramp > 0.5 ? 0 : vdd} 5n {ramp > 0.5 ? 0 : vdd} 6n {vdd})

* Drive the prescaler's controls through kit buffers, reset released at 1 ns, modulus control low
Vrst rsts 0 pwl(0 0 1n 0 1.05n {vddd})
Xrb rst_n rsts vddl 0 sg13g2_buf_1
Vmc mcs 0 0
Xmb mc mcs vddl 0 sg13g2_buf_1

* Channel 1, 3.5 GHz at the bottom of the span
Xbias1 vdda 0 vbg1 vpre1 sp1a sp1a sp1a ibr1 sp1a sp1a sp1a ibp1 sp1a ibo1 bias
XDs1 sp1a sp1a 0 0 npn13G2 Nx=10
Vrp1 rps1 0 sin({ramp > 0.5 ? 0 : cmring} {ramp > 0.5 ? 0 : aring_lo} 3.5g 0 0 0)
Vrn1 rns1 0 sin({ramp > 0.5 ? 0 : cmring} {ramp > 0.5 ? 0 : 0 - aring_lo} 3.5g 0 0 0)
Rrp1 rps1 ip1 {rring}
Rrn1 rns1 in1 {rring}
Xb1 vreg1 0 ip1 in1 ibr1 ap1 an1 sp1 sn1 ringbuf
XCsp1 sp1 0 cap_cmim w=8.16u l=8.16u
XCsn1 sn1 0 cap_cmim w=8.16u l=8.16u
Xp1 vdda vddd 0 ap1 an1 mc rst_n ibp1 pclk1 prescaler
Xf11 f11 pclk1 f11 rst_n vddl 0 sg13g2_dfrbpq_1
Xf12 f12 pclk1 f12 rst_n vddl 0 sg13g2_dfrbpq_1
Xf13 f13 pclk1 f13 rst_n vddl 0 sg13g2_dfrbpq_1
Xf14 f14 pclk1 f14 rst_n vddl 0 sg13g2_dfrbpq_1
X1 vdd1 0 ap1 an1 ibo1 outp1 outn1 outbuf
Rl1 outp1 outn1 100
Cp1 outp1 0 150f
Cn1 outn1 0 150f

* Channel 2, 3.0375 GHz at the bottom of the span
Xbias2 vdda 0 vbg2 vpre2 sp2a sp2a sp2a ibr2 sp2a sp2a sp2a ibp2 sp2a ibo2 bias
XDs2 sp2a sp2a 0 0 npn13G2 Nx=10
Vrp2 rps2 0 sin({ramp > 0.5 ? 0 : cmring} {ramp > 0.5 ? 0 : aring_lo} 3.0375g 0 0 0)
Vrn2 rns2 0 sin({ramp > 0.5 ? 0 : cmring} {ramp > 0.5 ? 0 : 0 - aring_lo} 3.0375g 0 0 0)
Rrp2 rps2 ip2 {rring}
Rrn2 rns2 in2 {rring}
Xb2 vreg2 0 ip2 in2 ibr2 ap2 an2 sp2 sn2 ringbuf
XCsp2 sp2 0 cap_cmim w=8.16u l=8.16u
XCsn2 sn2 0 cap_cmim w=8.16u l=8.16u
Xp2 vdda vddd 0 ap2 an2 mc rst_n ibp2 pclk2 prescaler
Xf21 f21 pclk2 f21 rst_n vddl 0 sg13g2_dfrbpq_1
Xf22 f22 pclk2 f22 rst_n vddl 0 sg13g2_dfrbpq_1
Xf23 f23 pclk2 f23 rst_n vddl 0 sg13g2_dfrbpq_1
Xf24 f24 pclk2 f24 rst_n vddl 0 sg13g2_dfrbpq_1
X2 vdd2 0 ap2 an2 ibo2 outp2 outn2 outbuf
Rl2 outp2 outn2 100
Cp2 outp2 0 150f
Cn2 outn2 0 150f

* Channel 3, 3.5 GHz at the top of the span
Xbias3 vdda 0 vbg3 vpre3 sp3a sp3a sp3a ibr3 sp3a sp3a sp3a ibp3 sp3a ibo3 bias
XDs3 sp3a sp3a 0 0 npn13G2 Nx=10
Vrp3 rps3 0 sin({ramp > 0.5 ? 0 : cmring} {ramp > 0.5 ? 0 : aring_hi} 3.5g 0 0 0)
Vrn3 rns3 0 sin({ramp > 0.5 ? 0 : cmring} {ramp > 0.5 ? 0 : 0 - aring_hi} 3.5g 0 0 0)
Rrp3 rps3 ip3 {rring}
Rrn3 rns3 in3 {rring}
Xb3 vreg3 0 ip3 in3 ibr3 ap3 an3 sp3 sn3 ringbuf
XCsp3 sp3 0 cap_cmim w=8.16u l=8.16u
XCsn3 sn3 0 cap_cmim w=8.16u l=8.16u
Xp3 vdda vddd 0 ap3 an3 mc rst_n ibp3 pclk3 prescaler
Xf31 f31 pclk3 f31 rst_n vddl 0 sg13g2_dfrbpq_1
Xf32 f32 pclk3 f32 rst_n vddl 0 sg13g2_dfrbpq_1
Xf33 f33 pclk3 f33 rst_n vddl 0 sg13g2_dfrbpq_1
Xf34 f34 pclk3 f34 rst_n vddl 0 sg13g2_dfrbpq_1
X3 vdd3 0 ap3 an3 ibo3 outp3 outn3 outbuf
Rl3 outp3 outn3 100
Cp3 outp3 0 150f
Cn3 outn3 0 150f

.control
set num_threads=1

* devices of the three output buffers, name and pins: npn13G2 and npn13G2v C B E, thin-oxide MOS D G S B
set npn = ( xq1_1 v(outn1) v(ap1) v(x1.tail) xq2_1 v(outp1) v(an1) v(x1.tail) xq1_2 v(outn2) v(ap2) v(x2.tail)
+ xq2_2 v(outp2) v(an2) v(x2.tail) xq1_3 v(outn3) v(ap3) v(x3.tail) xq2_3 v(outp3) v(an3) v(x3.tail) )
set npnv = ( )
set lvmos = ( xmb_1 v(ibo1) v(ibo1) 0 0 xmt_1 v(x1.tail) v(ibo1) 0 0 xmb_2 v(ibo2) v(ibo2) 0 0
+ xmt_2 v(x2.tail) v(ibo2) 0 0 xmb_3 v(ibo3) v(ibo3) 0 0 xmt_3 v(x3.tail) v(ibo3) 0 0 )
set rating_plots = ( )
echo "outbuf: operating point"
op
* Test with if, because a comparison in let redirects the output to a file
let opok = 0
if length(v(vdda)) > 0
  let opok = 1
end
echo "op_converged = $&opok"
set rating_plots = ( $rating_plots $curplot )
let tail_op = v(x1.tail)
echo "tail_op_v = $&tail_op"
let ap_op = v(ap1)
echo "branch_a_cm_op_v = $&ap_op"

echo "outbuf: transient, 3.5 GHz and 3.0375 GHz from the ring buffer"
tran 2p 12n 0 4p
set rating_plots = ( $rating_plots $curplot )

* Take swings and currents over the last 4 ns
let swing = vector(3)
let branch = vector(3)
let supply = vector(3)
let vreg = vector(3)
foreach i 1 2 3
  let vd = v(outp$i) - v(outn$i)
  let va = v(ap$i)
  meas tran dmax max vd from=8n to=12n
  meas tran dmin min vd from=8n to=12n
  meas tran amax max va from=8n to=12n
  meas tran amin min va from=8n to=12n
  meas tran iout avg i(vout$i) from=8n to=12n
  meas tran ireg avg i(vreg$i) from=8n to=12n
  let swing[$i - 1] = (dmax - dmin) * 1e3
  let branch[$i - 1] = (amax - amin) * 1e3
  let supply[$i - 1] = -iout * 1e3
  let vreg[$i - 1] = -ireg * 1e3
end
print swing branch supply vreg

let s1 = swing[0]
let s2 = swing[1]
let s3 = swing[2]
let a1 = branch[0]
let a2 = branch[1]
let a3 = branch[2]
let i1 = supply[0]
let r1 = vreg[0]
echo "out_swing_3g5_low_mvppd = $&s1"
echo "out_swing_3g04_low_mvppd = $&s2"
echo "out_swing_3g5_high_mvppd = $&s3"
echo "branch_a_3g5_low_mvpp = $&a1"
echo "branch_a_3g04_low_mvpp = $&a2"
echo "branch_a_3g5_high_mvpp = $&a3"
echo "supply_ma = $&i1"
echo "ringbuf_vreg_ma = $&r1"

* Report the least swing over the channels
let worst = s1
if s2 < worst
  let worst = s2
end
if s3 < worst
  let worst = s3
end
echo "out_swing_mvppd = $&worst"

* VDDA ramp in 1 ns with the bias and the ring buffers off
echo "outbuf: 1 ns VDDA ramp with the bias off"
alterparam ramp = 1
reset
tran 20p 40n
meas tran tail_ramp max v(x1.tail)
echo "tail_ramp_max_v = $&tail_ramp"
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
      echo "outbuf: $npn[$&k] VCE $&rating V over 1.6 V in $run"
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
      echo "outbuf: $npnv[$&k] VCE $&rating V over 2.2 V in $run"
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
      echo "outbuf: $lvmos[$&k] $&rating V over 1.6 V in $run"
    end
    let k = k + 5
  end
end

* print the largest of each kind
if $#npn > 0
  echo vce_max_v = $vce_max
  echo "outbuf: largest npn13G2 VCE at $vce_at"
else
  echo "outbuf: no npn13G2 devices"
end
if $#npnv > 0
  echo vcev_max_v = $vcev_max
  echo "outbuf: largest npn13G2v VCE at $vcev_at"
else
  echo "outbuf: no npn13G2v devices"
end
if $#npn + $#npnv > 0
  echo vbe_rev_max_v = $vbr_max
  echo "outbuf: largest reverse VBE at $vbr_at"
end
if $#lvmos > 0
  echo lv_max_v = $lv_max
  echo "outbuf: largest thin-oxide pair at $lv_at"
else
  echo "outbuf: no thin-oxide MOS"
end
.endc
.end
