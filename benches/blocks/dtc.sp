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

* clk load, four flip-flop clock inputs and wire
XCK clk VSS cap_cmim w=4.5u l=4.5u

* sclk load: sampler switch gates, comparator clock, code register
XCS sclk VSS cap_cmim w=4.47u l=4.47u
XLC cmpclk sclk vl VSS sg13g2_inv_2
XLR regclk sclk vl VSS sg13g2_buf_1

* code and range through 2 kOhm, changed 2.2 ns after each REF rising edge
RB0 d0 c0 2k
RB1 d1 c1 2k
RB2 d2 c2 2k
RB3 d3 c3 2k
RB4 d4 c4 2k
RB5 d5 c5 2k
RB6 d6 c6 2k
RB7 d7 c7 2k
RBS0 e0 s0 2k
RBS1 e1 s1 2k

* Six settling cycles, then 25 codes (every 16th code, 62 to 65, 124 to 131, 184, 192 and 255)
* in the order of a first-order accumulator with fraction 8/25, all at s1 s0 = 11.
* Then codes 0, 0 and 255 at s1 s0 = 00, 01 and 10 in turn.
VC0 d0 VSS PWL(0n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 66.7n 0 66.75n {vddd} 90.7n {vddd} 90.75n 0 114.7n 0 114.75n {vddd} 122.7n {vddd} 122.75n 0 130.7n 0 130.75n {vddd} 138.7n {vddd} 138.75n 0 162.7n 0 162.75n {vddd} 170.7n {vddd} 170.75n 0 218.7n 0 218.75n {vddd} 226.7n {vddd} 226.75n 0 266.7n 0 266.75n {vddd} 274.7n {vddd} 274.75n 0 290.7n 0 290.75n {vddd} 298.7n {vddd} 298.75n 0 314.7n 0 314.75n {vddd})
VC1 d1 VSS PWL(0n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 74.7n 0 74.75n {vddd} 82.7n {vddd} 82.75n 0 114.7n 0 114.75n {vddd} 122.7n {vddd} 122.75n 0 130.7n 0 130.75n {vddd} 146.7n {vddd} 146.75n 0 154.7n 0 154.75n {vddd} 162.7n {vddd} 162.75n 0 218.7n 0 218.75n {vddd} 226.7n {vddd} 226.75n 0 242.7n 0 242.75n {vddd} 250.7n {vddd} 250.75n 0 266.7n 0 266.75n {vddd} 274.7n {vddd} 274.75n 0 290.7n 0 290.75n {vddd} 298.7n {vddd} 298.75n 0 314.7n 0 314.75n {vddd})
VC2 d2 VSS PWL(0n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 74.7n 0 74.75n {vddd} 82.7n {vddd} 82.75n 0 114.7n 0 114.75n {vddd} 122.7n {vddd} 122.75n 0 130.7n 0 130.75n {vddd} 146.7n {vddd} 146.75n 0 154.7n 0 154.75n {vddd} 170.7n {vddd} 170.75n 0 186.7n 0 186.75n {vddd} 194.7n {vddd} 194.75n 0 266.7n 0 266.75n {vddd} 274.7n {vddd} 274.75n 0 290.7n 0 290.75n {vddd} 298.7n {vddd} 298.75n 0 314.7n 0 314.75n {vddd})
VC3 d3 VSS PWL(0n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 34.7n 0 34.75n {vddd} 42.7n {vddd} 42.75n 0 74.7n 0 74.75n {vddd} 82.7n {vddd} 82.75n 0 114.7n 0 114.75n {vddd} 146.7n {vddd} 146.75n 0 154.7n 0 154.75n {vddd} 170.7n {vddd} 170.75n 0 186.7n 0 186.75n {vddd} 194.7n {vddd} 194.75n 0 266.7n 0 266.75n {vddd} 274.7n {vddd} 274.75n 0 290.7n 0 290.75n {vddd} 298.7n {vddd} 298.75n 0 314.7n 0 314.75n {vddd})
VC4 d4 VSS PWL(0n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 34.7n 0 34.75n {vddd} 42.7n {vddd} 42.75n 0 58.7n 0 58.75n {vddd} 66.7n {vddd} 66.75n 0 74.7n 0 74.75n {vddd} 82.7n {vddd} 82.75n 0 114.7n 0 114.75n {vddd} 170.7n {vddd} 170.75n 0 178.7n 0 178.75n {vddd} 202.7n {vddd} 202.75n 0 210.7n 0 210.75n {vddd} 218.7n {vddd} 218.75n 0 226.7n 0 226.75n {vddd} 234.7n {vddd} 234.75n 0 266.7n 0 266.75n {vddd} 274.7n {vddd} 274.75n 0 290.7n 0 290.75n {vddd} 298.7n {vddd} 298.75n 0 314.7n 0 314.75n {vddd})
VC5 d5 VSS PWL(0n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 34.7n 0 34.75n {vddd} 50.7n {vddd} 50.75n 0 74.7n 0 74.75n {vddd} 82.7n {vddd} 82.75n 0 114.7n 0 114.75n {vddd} 194.7n {vddd} 194.75n 0 202.7n 0 202.75n {vddd} 218.7n {vddd} 218.75n 0 234.7n 0 234.75n {vddd} 242.7n {vddd} 242.75n 0 266.7n 0 266.75n {vddd} 274.7n {vddd} 274.75n 0 290.7n 0 290.75n {vddd} 298.7n {vddd} 298.75n 0 314.7n 0 314.75n {vddd})
VC6 d6 VSS PWL(0n 0 18.7n 0 18.75n {vddd} 34.7n {vddd} 34.75n 0 58.7n 0 58.75n {vddd} 66.7n {vddd} 66.75n 0 74.7n 0 74.75n {vddd} 90.7n {vddd} 90.75n 0 98.7n 0 98.75n {vddd} 122.7n {vddd} 122.75n 0 138.7n 0 138.75n {vddd} 146.7n {vddd} 146.75n 0 162.7n 0 162.75n {vddd} 170.7n {vddd} 170.75n 0 186.7n 0 186.75n {vddd} 194.7n {vddd} 194.75n 0 210.7n 0 210.75n {vddd} 218.7n {vddd} 218.75n 0 234.7n 0 234.75n {vddd} 242.7n {vddd} 242.75n 0 266.7n 0 266.75n {vddd} 274.7n {vddd} 274.75n 0 290.7n 0 290.75n {vddd} 298.7n {vddd} 298.75n 0 314.7n 0 314.75n {vddd})
VC7 d7 VSS PWL(0n {vddd} 10.7n {vddd} 10.75n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 34.7n 0 34.75n {vddd} 42.7n {vddd} 42.75n 0 66.7n 0 66.75n {vddd} 82.7n {vddd} 82.75n 0 90.7n 0 90.75n {vddd} 106.7n {vddd} 106.75n 0 122.7n 0 122.75n {vddd} 130.7n {vddd} 130.75n 0 146.7n 0 146.75n {vddd} 154.7n {vddd} 154.75n 0 170.7n 0 170.75n {vddd} 178.7n {vddd} 178.75n 0 194.7n 0 194.75n {vddd} 202.7n {vddd} 202.75n 0 218.7n 0 218.75n {vddd} 226.7n {vddd} 226.75n 0 242.7n 0 242.75n {vddd} 250.7n {vddd} 250.75n 0 266.7n 0 266.75n {vddd} 274.7n {vddd} 274.75n 0 290.7n 0 290.75n {vddd} 298.7n {vddd} 298.75n 0 314.7n 0 314.75n {vddd})
VS0 e0 VSS PWL(0n {vddd} 250.7n {vddd} 250.75n 0 274.7n 0 274.75n {vddd} 298.7n {vddd} 298.75n 0)
VS1 e1 VSS PWL(0n {vddd} 250.7n {vddd} 250.75n 0 298.7n 0 298.75n {vddd})

.control
set num_threads=1
echo dtc bench: transient of 40 reference cycles
save REF sclk vd2 VA2#branch VD2#branch ib_dtc
save xdtc.t1m xdtc.t2m xdtc.e2pm xdtc.e2nm xdtc.t4 xdtc.fpm xdtc.fnm xdtc.t6 xdtc.t7m xdtc.m1 xdtc.m2 xdtc.t8
save xdtc.b7p xdtc.b7n xdtc.b6p xdtc.b0p c7 c0 xdtc.y1 xdtc.y2 xdtc.refresh
* Tighten the tolerances, because with the defaults the receiver edge moved by up to 1 ps
* with the time-step grid, which showed as INL.
option trtol=1 reltol=1e-4
tran 20p 322.5n

* delay from REF at the pin to sclk falling, one a cycle
* Clear dk before each meas, because a failed meas keeps its old value.
let vh = v(vd2)[0] / 2
let delay = vector(40)
let k = 0
while k < 40
  let tk = 8.5e-9 + k * 8e-9 - 0.3e-9
  let dk = 0
  meas tran dk trig v(REF) val=0.6 rise=1 td=$&tk targ v(sclk) val=$&vh fall=1 td=$&tk
  let delay[k] = dk
  let k = k + 1
end
echo dtc bench: delays measured
compose code values 128 0 255 64 184 32 0 80 129 255 65 128 192 64 127 184 63 126 176 62 125 160 48 124 144 32 112 131 16 96 130 0 0 255 0 0 255 0 0 255

* widest range and offsets, from the stepped sequence
let first = 6
let last = 6 + 25 - 1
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

* narrower range settings, codes 0 and 255 after one settling cycle
let k = 6 + 25
foreach setting 00 01 10
  let doff = delay[k + 1] * 1e12
  let dspan = (delay[k + 2] - delay[k + 1]) * 1e12
  echo offset_s{$setting}_ps = $&doff
  echo range_s{$setting}_ps = $&dspan
  let k = k + 3
end

* sclk fall time and supply currents over the last stepped cycle
let tf0 = 8.5e-9 + last * 8e-9 - 0.3e-9
let vlo = v(vd2)[0] * 0.2
let vhi = v(vd2)[0] * 0.8
meas tran tfall trig v(sclk) val=$&vhi fall=1 td=$&tf0 targ v(sclk) val=$&vlo fall=1 td=$&tf0
let fall_ps = tfall * 1e12
echo fall_ps = $&fall_ps

* refresh pulse after the same sclk edge
meas tran tsclk when v(sclk)=$&vh fall=1 td=$&tf0
meas tran ton when v(xdtc.refresh)=$&vh rise=1 td=$&tf0
meas tran toff when v(xdtc.refresh)=$&vh fall=1 td=$&tf0
let refresh_on_ns = (ton - tsclk) * 1e9
let refresh_off_ns = (toff - tsclk) * 1e9
echo refresh_on_ns = $&refresh_on_ns
echo refresh_off_ns = $&refresh_off_ns
let tw1 = 8.5e-9 + (last - 1) * 8e-9
let tw2 = tw1 + 8e-9
meas tran ia avg i(VA2) from=$&tw1 to=$&tw2
meas tran id avg i(VD2) from=$&tw1 to=$&tw2
let idda_ma = -ia * 1e3
let iddd_ma = -id * 1e3
echo idda_ma = $&idda_ma
echo iddd_ma = $&iddd_ma
* largest voltage across any two terminals of an lv device
* Tails are checked drain to source and drain to gate, the switches plate to ground and gate to
* plate, the receiver pair drain to gate and drain to source. Everything else sits on VDDD.
let max_lv_v = vecmax(v(vd2))
foreach node t1m t2m e2pm e2nm t4 fpm fnm t6 t7m m1 m2 t8 b7p b7n b6p b0p
  let vt = vecmax(abs(v(xdtc.$node)))
  let vg = vecmax(abs(v(xdtc.$node) - v(ib_dtc)))
  let max_lv_v = max(max_lv_v, max(vt, vg))
end
let vt = vecmax(abs(v(xdtc.b7p) - v(c7)))
let vg = vecmax(abs(v(xdtc.b0p) - v(c0)))
let max_lv_v = max(max_lv_v, max(vt, vg))
let vt = vecmax(abs(v(xdtc.b7p) - v(xdtc.refresh)))
let vg = vecmax(abs(v(xdtc.y1) - v(xdtc.m1)))
let max_lv_v = max(max_lv_v, max(vt, vg))
let vt = vecmax(abs(v(xdtc.y1) - v(xdtc.t8)))
let vg = vecmax(abs(v(xdtc.y2) - v(xdtc.m2)))
let max_lv_v = max(max_lv_v, max(vt, vg))
echo max_lv_v = $&max_lv_v
let ib_pin_v = v(ib_dtc)[0]
echo ib_pin_v = $&ib_pin_v
echo dtc bench: done
.endc
.end
