DTC delay, range and INL with codes stepped in an accumulator sequence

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

* blocks under test
XREF va1 vd1 VSS REF ib_ref rp rn clk refbuf
XDTC va2 vd2 VSS rp rn ib_dtc c0 c1 c2 c3 c4 c5 c6 c7 s0 s1 sclk dtc

* logic load on clk, four flip-flop clock inputs
XF1 q1 qn1 clk VSS vl vl VSS sg13g2_dfrbp_1
XF2 q2 qn2 clk VSS vl vl VSS sg13g2_dfrbp_1
XF3 q3 qn3 clk VSS vl vl VSS sg13g2_dfrbp_1
XF4 q4 qn4 clk VSS vl vl VSS sg13g2_dfrbp_1

* sclk load: sampler switch gates, comparator clock, code register
XCS sclk VSS cap_cmim w=4.47u l=4.47u
XLC cmpclk sclk vl VSS sg13g2_inv_2
XLR regclk sclk vl VSS sg13g2_buf_1

* code and range through kit buffers, changed 2.2 ns after each REF rising edge
XB0 c0 d0 vl VSS sg13g2_buf_1
XB1 c1 d1 vl VSS sg13g2_buf_1
XB2 c2 d2 vl VSS sg13g2_buf_1
XB3 c3 d3 vl VSS sg13g2_buf_1
XB4 c4 d4 vl VSS sg13g2_buf_1
XB5 c5 d5 vl VSS sg13g2_buf_1
XB6 c6 d6 vl VSS sg13g2_buf_1
XB7 c7 d7 vl VSS sg13g2_buf_1
XBS0 s0 e0 vl VSS sg13g2_buf_1
XBS1 s1 e1 vl VSS sg13g2_buf_1
VC0 d0 VSS PWL(0n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 90.7n 0 90.75n {vddd} 98.7n {vddd} 98.75n 0 114.7n 0 114.75n {vddd} 122.7n {vddd} 122.75n 0 154.7n 0 154.75n {vddd} 170.7n {vddd} 170.75n 0 186.7n 0 186.75n {vddd} 194.7n {vddd} 194.75n 0 202.7n 0 202.75n {vddd} 218.7n {vddd} 218.75n 0 226.7n 0 226.75n {vddd} 234.7n {vddd} 234.75n 0 274.7n 0 274.75n {vddd} 282.7n {vddd} 282.75n 0 298.7n 0 298.75n {vddd} 306.7n {vddd} 306.75n 0 322.7n 0 322.75n {vddd} 330.7n {vddd} 330.75n 0 370.7n 0 370.75n {vddd} 378.7n {vddd} 378.75n 0 386.7n 0 386.75n {vddd} 402.7n {vddd} 402.75n 0 410.7n 0 410.75n {vddd} 426.7n {vddd} 426.75n 0 434.7n 0 434.75n {vddd} 442.7n {vddd} 442.75n 0 482.7n 0 482.75n {vddd} 490.7n {vddd} 490.75n 0 506.7n 0 506.75n {vddd} 514.7n {vddd} 514.75n 0 530.7n 0 530.75n {vddd} 538.7n {vddd} 538.75n 0 578.7n 0 578.75n {vddd} 586.7n {vddd} 586.75n 0 594.7n 0 594.75n {vddd} 610.7n {vddd} 610.75n 0 618.7n 0 618.75n {vddd} 626.7n {vddd} 626.75n 0 642.7n 0 642.75n {vddd} 650.7n {vddd} 650.75n 0 666.7n 0 666.75n {vddd} 682.7n {vddd} 682.75n 0 698.7n 0 698.75n {vddd} 714.7n {vddd} 714.75n 0 730.7n 0 730.75n {vddd})
VC1 d1 VSS PWL(0n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 82.7n 0 82.75n {vddd} 98.7n {vddd} 98.75n 0 122.7n 0 122.75n {vddd} 130.7n {vddd} 130.75n 0 154.7n 0 154.75n {vddd} 170.7n {vddd} 170.75n 0 194.7n 0 194.75n {vddd} 218.7n {vddd} 218.75n 0 266.7n 0 266.75n {vddd} 282.7n {vddd} 282.75n 0 306.7n 0 306.75n {vddd} 330.7n {vddd} 330.75n 0 378.7n 0 378.75n {vddd} 402.7n {vddd} 402.75n 0 426.7n 0 426.75n {vddd} 442.7n {vddd} 442.75n 0 490.7n 0 490.75n {vddd} 514.7n {vddd} 514.75n 0 538.7n 0 538.75n {vddd} 546.7n {vddd} 546.75n 0 578.7n 0 578.75n {vddd} 586.7n {vddd} 586.75n 0 610.7n 0 610.75n {vddd} 626.7n {vddd} 626.75n 0 666.7n 0 666.75n {vddd} 682.7n {vddd} 682.75n 0 698.7n 0 698.75n {vddd} 714.7n {vddd} 714.75n 0 730.7n 0 730.75n {vddd})
VC2 d2 VSS PWL(0n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 98.7n 0 98.75n {vddd} 130.7n {vddd} 130.75n 0 154.7n 0 154.75n {vddd} 170.7n {vddd} 170.75n 0 218.7n 0 218.75n {vddd} 234.7n {vddd} 234.75n 0 266.7n 0 266.75n {vddd} 282.7n {vddd} 282.75n 0 330.7n 0 330.75n {vddd} 338.7n {vddd} 338.75n 0 370.7n 0 370.75n {vddd} 402.7n {vddd} 402.75n 0 474.7n 0 474.75n {vddd} 514.7n {vddd} 514.75n 0 586.7n 0 586.75n {vddd} 626.7n {vddd} 626.75n 0 666.7n 0 666.75n {vddd} 682.7n {vddd} 682.75n 0 698.7n 0 698.75n {vddd} 714.7n {vddd} 714.75n 0 730.7n 0 730.75n {vddd})
VC3 d3 VSS PWL(0n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 58.7n 0 58.75n {vddd} 66.7n {vddd} 66.75n 0 74.7n 0 74.75n {vddd} 82.7n {vddd} 82.75n 0 106.7n 0 106.75n {vddd} 138.7n {vddd} 138.75n 0 146.7n 0 146.75n {vddd} 162.7n {vddd} 162.75n 0 170.7n 0 170.75n {vddd} 178.7n {vddd} 178.75n 0 210.7n 0 210.75n {vddd} 234.7n {vddd} 234.75n 0 242.7n 0 242.75n {vddd} 250.7n {vddd} 250.75n 0 258.7n 0 258.75n {vddd} 266.7n {vddd} 266.75n 0 282.7n 0 282.75n {vddd} 290.7n {vddd} 290.75n 0 314.7n 0 314.75n {vddd} 346.7n {vddd} 346.75n 0 354.7n 0 354.75n {vddd} 362.7n {vddd} 362.75n 0 394.7n 0 394.75n {vddd} 402.7n {vddd} 402.75n 0 418.7n 0 418.75n {vddd} 442.7n {vddd} 442.75n 0 450.7n 0 450.75n {vddd} 458.7n {vddd} 458.75n 0 466.7n 0 466.75n {vddd} 474.7n {vddd} 474.75n 0 498.7n 0 498.75n {vddd} 514.7n {vddd} 514.75n 0 522.7n 0 522.75n {vddd} 554.7n {vddd} 554.75n 0 562.7n 0 562.75n {vddd} 570.7n {vddd} 570.75n 0 602.7n 0 602.75n {vddd} 626.7n {vddd} 626.75n 0 634.7n 0 634.75n {vddd} 650.7n {vddd} 650.75n 0 666.7n 0 666.75n {vddd} 682.7n {vddd} 682.75n 0 698.7n 0 698.75n {vddd} 714.7n {vddd} 714.75n 0 730.7n 0 730.75n {vddd})
VC4 d4 VSS PWL(0n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 66.7n 0 66.75n {vddd} 82.7n {vddd} 82.75n 0 106.7n 0 106.75n {vddd} 130.7n {vddd} 130.75n 0 138.7n 0 138.75n {vddd} 162.7n {vddd} 162.75n 0 178.7n 0 178.75n {vddd} 186.7n {vddd} 186.75n 0 210.7n 0 210.75n {vddd} 234.7n {vddd} 234.75n 0 250.7n 0 250.75n {vddd} 266.7n {vddd} 266.75n 0 314.7n 0 314.75n {vddd} 346.7n {vddd} 346.75n 0 362.7n 0 362.75n {vddd} 370.7n {vddd} 370.75n 0 394.7n 0 394.75n {vddd} 402.7n {vddd} 402.75n 0 418.7n 0 418.75n {vddd} 458.7n {vddd} 458.75n 0 498.7n 0 498.75n {vddd} 514.7n {vddd} 514.75n 0 522.7n 0 522.75n {vddd} 546.7n {vddd} 546.75n 0 554.7n 0 554.75n {vddd} 570.7n {vddd} 570.75n 0 602.7n 0 602.75n {vddd} 650.7n {vddd} 650.75n 0 666.7n 0 666.75n {vddd} 682.7n {vddd} 682.75n 0 698.7n 0 698.75n {vddd} 714.7n {vddd} 714.75n 0 730.7n 0 730.75n {vddd})
VC5 d5 VSS PWL(0n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 42.7n 0 42.75n {vddd} 50.7n {vddd} 50.75n 0 106.7n 0 106.75n {vddd} 162.7n {vddd} 162.75n 0 210.7n 0 210.75n {vddd} 266.7n {vddd} 266.75n 0 314.7n 0 314.75n {vddd} 338.7n {vddd} 338.75n 0 346.7n 0 346.75n {vddd} 370.7n {vddd} 370.75n 0 394.7n 0 394.75n {vddd} 402.7n {vddd} 402.75n 0 418.7n 0 418.75n {vddd} 442.7n {vddd} 442.75n 0 458.7n 0 458.75n {vddd} 474.7n {vddd} 474.75n 0 498.7n 0 498.75n {vddd} 514.7n {vddd} 514.75n 0 522.7n 0 522.75n {vddd} 546.7n {vddd} 546.75n 0 570.7n 0 570.75n {vddd} 578.7n {vddd} 578.75n 0 602.7n 0 602.75n {vddd} 650.7n {vddd} 650.75n 0 666.7n 0 666.75n {vddd} 682.7n {vddd} 682.75n 0 698.7n 0 698.75n {vddd} 714.7n {vddd} 714.75n 0 730.7n 0 730.75n {vddd})
VC6 d6 VSS PWL(0n 0 18.7n 0 18.75n {vddd} 42.7n {vddd} 42.75n 0 58.7n 0 58.75n {vddd} 66.7n {vddd} 66.75n 0 74.7n 0 74.75n {vddd} 90.7n {vddd} 90.75n 0 98.7n 0 98.75n {vddd} 106.7n {vddd} 106.75n 0 114.7n 0 114.75n {vddd} 122.7n {vddd} 122.75n 0 138.7n 0 138.75n {vddd} 146.7n {vddd} 146.75n 0 154.7n 0 154.75n {vddd} 170.7n {vddd} 170.75n 0 178.7n 0 178.75n {vddd} 194.7n {vddd} 194.75n 0 202.7n 0 202.75n {vddd} 210.7n {vddd} 210.75n 0 218.7n 0 218.75n {vddd} 226.7n {vddd} 226.75n 0 242.7n 0 242.75n {vddd} 250.7n {vddd} 250.75n 0 258.7n 0 258.75n {vddd} 274.7n {vddd} 274.75n 0 282.7n 0 282.75n {vddd} 298.7n {vddd} 298.75n 0 306.7n 0 306.75n {vddd} 314.7n {vddd} 314.75n 0 322.7n 0 322.75n {vddd} 330.7n {vddd} 330.75n 0 346.7n 0 346.75n {vddd} 354.7n {vddd} 354.75n 0 362.7n 0 362.75n {vddd} 378.7n {vddd} 378.75n 0 386.7n 0 386.75n {vddd} 394.7n {vddd} 394.75n 0 410.7n 0 410.75n {vddd} 418.7n {vddd} 418.75n 0 426.7n 0 426.75n {vddd} 434.7n {vddd} 434.75n 0 450.7n 0 450.75n {vddd} 458.7n {vddd} 458.75n 0 466.7n 0 466.75n {vddd} 482.7n {vddd} 482.75n 0 490.7n 0 490.75n {vddd} 498.7n {vddd} 498.75n 0 506.7n 0 506.75n {vddd} 522.7n {vddd} 522.75n 0 530.7n 0 530.75n {vddd} 538.7n {vddd} 538.75n 0 554.7n 0 554.75n {vddd} 562.7n {vddd} 562.75n 0 570.7n 0 570.75n {vddd} 586.7n {vddd} 586.75n 0 594.7n 0 594.75n {vddd} 602.7n {vddd} 602.75n 0 610.7n 0 610.75n {vddd} 618.7n {vddd} 618.75n 0 634.7n 0 634.75n {vddd} 642.7n {vddd} 642.75n 0 666.7n 0 666.75n {vddd} 682.7n {vddd} 682.75n 0 698.7n 0 698.75n {vddd} 714.7n {vddd} 714.75n 0 730.7n 0 730.75n {vddd})
VC7 d7 VSS PWL(0n {vddd} 10.7n {vddd} 10.75n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 34.7n 0 34.75n {vddd} 42.7n {vddd} 42.75n 0 66.7n 0 66.75n {vddd} 82.7n {vddd} 82.75n 0 90.7n 0 90.75n {vddd} 106.7n {vddd} 106.75n 0 122.7n 0 122.75n {vddd} 130.7n {vddd} 130.75n 0 146.7n 0 146.75n {vddd} 162.7n {vddd} 162.75n 0 170.7n 0 170.75n {vddd} 186.7n {vddd} 186.75n 0 194.7n 0 194.75n {vddd} 210.7n {vddd} 210.75n 0 226.7n 0 226.75n {vddd} 234.7n {vddd} 234.75n 0 250.7n 0 250.75n {vddd} 266.7n {vddd} 266.75n 0 274.7n 0 274.75n {vddd} 290.7n {vddd} 290.75n 0 298.7n 0 298.75n {vddd} 314.7n {vddd} 314.75n 0 330.7n 0 330.75n {vddd} 338.7n {vddd} 338.75n 0 354.7n 0 354.75n {vddd} 370.7n {vddd} 370.75n 0 378.7n 0 378.75n {vddd} 394.7n {vddd} 394.75n 0 402.7n 0 402.75n {vddd} 418.7n {vddd} 418.75n 0 434.7n 0 434.75n {vddd} 442.7n {vddd} 442.75n 0 458.7n 0 458.75n {vddd} 474.7n {vddd} 474.75n 0 482.7n 0 482.75n {vddd} 498.7n {vddd} 498.75n 0 514.7n 0 514.75n {vddd} 522.7n {vddd} 522.75n 0 538.7n 0 538.75n {vddd} 546.7n {vddd} 546.75n 0 562.7n 0 562.75n {vddd} 578.7n {vddd} 578.75n 0 586.7n 0 586.75n {vddd} 602.7n {vddd} 602.75n 0 618.7n 0 618.75n {vddd} 626.7n {vddd} 626.75n 0 642.7n 0 642.75n {vddd} 650.7n {vddd} 650.75n 0 666.7n 0 666.75n {vddd} 682.7n {vddd} 682.75n 0 698.7n 0 698.75n {vddd} 714.7n {vddd} 714.75n 0 730.7n 0 730.75n {vddd})
VS0 e0 VSS PWL(0n {vddd} 650.7n {vddd} 650.75n 0 682.7n 0 682.75n {vddd} 714.7n {vddd} 714.75n 0)
VS1 e1 VSS PWL(0n {vddd} 650.7n {vddd} 650.75n 0 714.7n 0 714.75n {vddd})

.control
set num_threads=1
echo dtc bench: transient of 93 reference cycles
tran 20p 746.5n

* delay from REF at the pin to sclk falling, one a cycle
let vh = v(vd2)[0] / 2
let delay = vector(93)
let k = 0
while k < 93
  let tk = 8.5e-9 + k * 8e-9 - 0.3e-9
  meas tran dk trig v(REF) val=0.6 rise=1 td=$&tk targ v(sclk) val=$&vh fall=1 td=$&tk
  let delay[k] = dk
  let k = k + 1
end
echo dtc bench: delays measured
compose code values 128 0 255 64 192 32 0 72 144 216 66 131 196 60 125 190 40 112 184 255 71 136 208 65 130 195 59 124 189 32 104 176 248 70 135 200 64 129 194 58 123 188 24 96 168 240 69 134 199 63 128 193 57 122 187 16 88 160 232 68 133 198 62 127 192 56 121 186 8 80 152 224 67 132 197 61 126 191 48 120 185 0 0 255 255 0 0 255 255 0 0 255 255

* widest range and offsets, from the stepped sequence
let first = 6
let last = 6 + 75 - 1
let dzero = 0
let dtop = 0
let k = first
while k <= last
  if code[k] = 0
    let dzero = delay[k]
  end
  if code[k] = 255
    let dtop = delay[k]
  end
  let k = k + 1
end
let range_ps = (dtop - dzero) * 1e12
let lsb_ps = range_ps / 255
echo range_ps = $&range_ps
echo lsb_ps = $&lsb_ps
foreach target 0 64 128 192 255
  let k = first
  while k <= last
    if code[k] = $target
      let dcode = delay[k] * 1e12
    end
    let k = k + 1
  end
  echo d{$target}_ps = $&dcode
end

* best-fit line over the codes that span 400 ps and 286 ps
foreach span 400 286
  let n = 0
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let k = first
  while k <= last
    let y = (delay[k] - dzero) * 1e12
    if y <= $span
      let n = n + 1
      let sx = sx + code[k]
      let sy = sy + y
      let sxx = sxx + code[k] * code[k]
      let sxy = sxy + code[k] * y
    end
    let k = k + 1
  end
  let slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
  let offset = (sy - slope * sx) / n
  let worst = 0
  let k = first
  while k <= last
    let y = (delay[k] - dzero) * 1e12
    if y <= $span
      let err = abs(y - offset - slope * code[k])
      if err > worst
        let worst = err
      end
    end
    let k = k + 1
  end
  if $span = 400
    echo inl_ps = $&worst
    echo inl_codes = $&n
  else
    echo inl286_ps = $&worst
  end
end

* narrower range settings, second cycle of each pair
let k = 6 + 75
foreach setting 00 01 10
  let doff = delay[k + 1] * 1e12
  let dspan = (delay[k + 3] - delay[k + 1]) * 1e12
  echo offset_s{$setting}_ps = $&doff
  echo range_s{$setting}_ps = $&dspan
  let k = k + 4
end

* sclk fall time and supply currents over the last stepped cycle
let tf0 = 8.5e-9 + last * 8e-9 - 0.3e-9
let vlo = v(vd2)[0] * 0.2
let vhi = v(vd2)[0] * 0.8
meas tran tfall trig v(sclk) val=$&vhi fall=1 td=$&tf0 targ v(sclk) val=$&vlo fall=1 td=$&tf0
let fall_ps = tfall * 1e12
echo fall_ps = $&fall_ps
let tw1 = 8.5e-9 + (last - 1) * 8e-9
let tw2 = tw1 + 8e-9
meas tran ia avg i(VA2) from=$&tw1 to=$&tw2
meas tran id avg i(VD2) from=$&tw1 to=$&tw2
let idda_ma = -ia * 1e3
let iddd_ma = -id * 1e3
echo idda_ma = $&idda_ma
echo iddd_ma = $&iddd_ma
echo dtc bench: done
.endc
.end
