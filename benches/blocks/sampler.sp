sampler block bench
.param fring=3.0375e9

* Ring swing at op (single-ended amplitude) and common mode in the band that holds 3.0375 GHz, from benches/ring.sp at each corner
.param aring_lo = {vdd < 2.45 ? 0.048 : (vdd > 2.55 ? 0.072 : 0.066)}
.param aring_hi = {vdd < 2.45 ? 0.146 : (vdd > 2.55 ? 0.173 : 0.162)}
.param cmring = 1.68
.param rring = 333


* Supplies
Vreg vreg 0 1.8
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vdddc vdddc 0 {vddd}
Vdddb vdddb 0 {vddd}

* Gm bias as the bias block gives it, 19.85 uA at 25 C and 23.98 uA at 125 C
Bibref ibref 0 V=19.85*(1+2.07e-3*(temper-25))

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

* Channel 1, vctrl at 0.4 V, sine advanced by 24 ps before the first pass moves it
Vrp1 rps1 0 SIN({cmring} {aring_lo} {fring} 0 0 {24p*fring*360})
Vrn1 rns1 0 SIN({cmring} {-aring_lo} {fring} 0 0 {24p*fring*360})
Rrp1 rps1 ip1 {rring}
Rrn1 rns1 in1 {rring}
Iibb1 vdda ibb1 20u
Xb1 vreg 0 ip1 in1 ibb1 ap1 an1 sp1 sn1 ringbuf
XCap1 ap1 0 cap_cmim w=8.16u l=8.16u
XCan1 an1 0 cap_cmim w=8.16u l=8.16u
Xdrv1 sclk1d clkin vdddb 0 sg13g2_inv_16
Vsc1 sclk1d sclk1 0
Xs1 vdda vddd 0 sp1 sn1 sclk1 gmen ib1 vs1 hp1 hn1 sampler
Xc1 vdddc 0 hp1 hn1 sclk1 sign1 comparator
Xr1 code1 sclk1 vdddb 0 sg13g2_buf_1
Vam1 vs1 vf1 0
Xf1 vdddb 0 vf1 vpre preset loopfilter
Bib1 vdda ib1 I=v(ibref)*1e-6

* Channel 2, vctrl at 0.4 V, sine advanced by 30 ps before the first pass moves it
Vrp2 rps2 0 SIN({cmring} {aring_lo} {fring} 0 0 {30p*fring*360})
Vrn2 rns2 0 SIN({cmring} {-aring_lo} {fring} 0 0 {30p*fring*360})
Rrp2 rps2 ip2 {rring}
Rrn2 rns2 in2 {rring}
Iibb2 vdda ibb2 20u
Xb2 vreg 0 ip2 in2 ibb2 ap2 an2 sp2 sn2 ringbuf
XCap2 ap2 0 cap_cmim w=8.16u l=8.16u
XCan2 an2 0 cap_cmim w=8.16u l=8.16u
Xdrv2 sclk2 clkin vdddb 0 sg13g2_inv_16
Xs2 vdda vddd 0 sp2 sn2 sclk2 gmen ib2 vs2 hp2 hn2 sampler
Xc2 vdddc 0 hp2 hn2 sclk2 sign2 comparator
Xr2 code2 sclk2 vdddb 0 sg13g2_buf_1
Vam2 vs2 vf2 0
Xf2 vdddb 0 vf2 vpre preset loopfilter
Bib2 vdda ib2 I=v(ibref)*1e-6

* Channel 3, vctrl at 1.6 V, sine advanced by 24 ps before the first pass moves it
Vrp3 rps3 0 SIN({cmring} {aring_hi} {fring} 0 0 {24p*fring*360})
Vrn3 rns3 0 SIN({cmring} {-aring_hi} {fring} 0 0 {24p*fring*360})
Rrp3 rps3 ip3 {rring}
Rrn3 rns3 in3 {rring}
Iibb3 vdda ibb3 20u
Xb3 vreg 0 ip3 in3 ibb3 ap3 an3 sp3 sn3 ringbuf
XCap3 ap3 0 cap_cmim w=8.16u l=8.16u
XCan3 an3 0 cap_cmim w=8.16u l=8.16u
Xdrv3 sclk3 clkin vdddb 0 sg13g2_inv_16
Xs3 vdda vddd 0 sp3 sn3 sclk3 gmen ib3 vs3 hp3 hn3 sampler
Xc3 vdddc 0 hp3 hn3 sclk3 sign3 comparator
Xr3 code3 sclk3 vdddb 0 sg13g2_buf_1
Vam3 vs3 vf3 0
Xf3 vdddb 0 vf3 vpre preset loopfilter
Bib3 vdda ib3 I=v(ibref)*1e-6

* Channel 4, vctrl at 1.6 V, sine advanced by 30 ps before the first pass moves it
Vrp4 rps4 0 SIN({cmring} {aring_hi} {fring} 0 0 {30p*fring*360})
Vrn4 rns4 0 SIN({cmring} {-aring_hi} {fring} 0 0 {30p*fring*360})
Rrp4 rps4 ip4 {rring}
Rrn4 rns4 in4 {rring}
Iibb4 vdda ibb4 20u
Xb4 vreg 0 ip4 in4 ibb4 ap4 an4 sp4 sn4 ringbuf
XCap4 ap4 0 cap_cmim w=8.16u l=8.16u
XCan4 an4 0 cap_cmim w=8.16u l=8.16u
Xdrv4 sclk4 clkin vdddb 0 sg13g2_inv_16
Xs4 vdda vddd 0 sp4 sn4 sclk4 gmen ib4 vs4 hp4 hn4 sampler
Xc4 vdddc 0 hp4 hn4 sclk4 sign4 comparator
Xr4 code4 sclk4 vdddb 0 sg13g2_buf_1
Vam4 vs4 vf4 0
Xf4 vdddb 0 vf4 vpre preset loopfilter
Bib4 vdda ib4 I=v(ibref)*1e-6

.ic v(vf1)=0.4 v(xf1.mid)=0.4 v(vf2)=0.4 v(xf2.mid)=0.4 v(vf3)=1.6 v(xf3.mid)=1.6 v(vf4)=1.6 v(xf4.mid)=1.6

.control
set num_threads=1
define mx(a, b) (a + b + abs(a - b)) / 2
define mn(a, b) (a + b - abs(a - b)) / 2

* Find the ring crossing at the third sampling edge
echo "sampler: first pass, operating point with vctrl held by .ic and three sampling edges"
tran 2p 18.6n 0 4p
* Test with if, because a comparison in let redirects the output to a file
let opok = 0
if length(v(vddd)) > 0
  let opok = 1
end
echo "op_converged = $&opok"
meas tran rail find v(vddd) at=1n
let half = rail / 2
let early = vector(4)

* Take the crossing at the edge when it lies within 30 ps, and otherwise the one a ring period before it, because far from the edge the switch's kick adds crossings near the edge
foreach i 1 2 3 4
  let xd = v(xs{$i}.xp) - v(xs{$i}.xn)
  meas tran te when v(sclk$i)=$&half fall=3
  let tfrom = te - 0.2e-9
  meas tran tc when xd=0 rise=1 td=$&tfrom
  let early[$i - 1] = (te - tc) * 1e12
  if abs(early[$i - 1]) > 30
    let tfrom = te - 0.5e-9
    meas tran tc when xd=0 rise=1 td=$&tfrom
    let early[$i - 1] = (te - tc) * 1e12 - 1e12 / 3.0375e9
  end
  let e_now = early[$i - 1]
  echo "channel $i first pass: $&e_now ps early"
end

* Move each pair to 3 ps either side of the crossing
let turn = vector(2)
foreach pair 0 1
  let shift = -3 - early[2 * $pair]
  let turn[$pair] = shift * 1e-12 * 3.0375e9 * 360
  echo "channels of pair $pair moved by $&shift ps"
end
foreach channel 1 2 3 4
  let move = turn[floor(($channel - 1) / 2)]
  foreach side rp rn
    let s = @v{$side}{$channel}[sin]
    let s0 = s[0]
    let s1 = s[1]
    let s2 = s[2]
    let s5 = s[5] + move
    alter @v{$side}{$channel}[sin] = [ $&s0 $&s1 $&s2 0 0 $&s5 ]
  end
end

* Measure four cycles around the held zero
echo "sampler: second pass"
tran 2p 56.5n 0 4p

* Time the edges and crossings of each channel
meas tran rail find v(vddd) at=1n
let half = rail / 2
let top = rail * 0.9
let bottom = rail * 0.1
let early = vector(4)
let held = vector(4)
let charge = vector(4)
let swing = vector(4)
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
  let swing[$i - 1] = (bmax - bmin) / 2 * 1e3
end
foreach i 1 2 3 4
  let e_now = early[$i - 1]
  let h_now = held[$i - 1]
  let q_now = charge[$i - 1]
  let b_now = swing[$i - 1]
  echo "channel $i: $&e_now ps early, $&h_now mV held, $&q_now fC a cycle, $&b_now mV at sp"
end
let swing_low = (swing[0] + swing[1]) / 2
let swing_high = (swing[2] + swing[3]) / 2
echo "swing_low_mv = $&swing_low"
echo "swing_high_mv = $&swing_high"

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

* Crossover from Kd, the ring's Kv at the same end and the filter's R1, C1 and C2
* Kv comes from benches/ring.sp at typical, slow and fast, picked by the logic supply, so a crossing takes the value of the corner with its supply.
let kv_low = 383
let kv_high = 216
if rail < 1.17
  let kv_low = 204
  let kv_high = 260
end
if rail > 1.23
  let kv_low = 407
  let kv_high = 154
end
let r1 = 6e3
let c1 = 35e-12
let c2 = 2.5e-12
let tz = r1 * c1
let tp = r1 * c1 * c2 / (c1 + c2)
foreach end low high
  let kd = kd_{$end} * 1e-6
  let kv = kv_{$end} * 1e6
  let flo = 1e4
  let fhi = 1e9
  repeat 60
    let f = sqrt(flo * fhi)
    let w = 2 * pi * f
    let gain = kd * 2 * pi * kv / (w * w * (c1 + c2)) * sqrt(1 + (w * tz)^2) / sqrt(1 + (w * tp)^2)
    if gain > 1
      let flo = f
    else
      let fhi = f
    end
  end
  let fc = f / 1e6
  let pm = (atan(w * tz) - atan(w * tp)) * 180 / pi
  echo "crossover_{$end}_mhz = $&fc"
  echo "phase_margin_{$end}_deg = $&pm"
end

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
meas tran qsclk integ i(vsc1) from=29.8n to=31.2n
let sclk_load = qsclk / rail * 1e15
echo "sclk_load_ff = $&sclk_load"
meas tran tf1 when v(sclk1)=$&top fall=4
meas tran tf2 when v(sclk1)=$&bottom fall=4
let fall = (tf2 - tf1) * 1e12
echo "sclk_fall_ps = $&fall"

* Largest voltage across any two terminals of every thin-oxide device of the samplers and ring buffers
let lvmax = 0
set lvworst = none
foreach i 1 2 3 4
    let w = vecmax(mx(mx(mx(v(xs{$i}.xp),v(sclk{$i})),v(hp{$i})),0) - mn(mn(mn(v(xs{$i}.xp),v(sclk{$i})),v(hp{$i})),0))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmsp"
    end
    let w = vecmax(mx(mx(mx(v(xs{$i}.xn),v(sclk{$i})),v(hn{$i})),0) - mn(mn(mn(v(xs{$i}.xn),v(sclk{$i})),v(hn{$i})),0))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmsn"
    end
    let w = vecmax(mx(mx(v(hp{$i}),v(xs{$i}.sclkb)),0) - mn(mn(v(hp{$i}),v(xs{$i}.sclkb)),0))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmkp"
    end
    let w = vecmax(mx(mx(v(hn{$i}),v(xs{$i}.sclkb)),0) - mn(mn(v(hn{$i}),v(xs{$i}.sclkb)),0))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmkn"
    end
    let w = vecmax(mx(mx(v(xs{$i}.sclkb),v(sclk{$i})),0) - mn(mn(v(xs{$i}.sclkb),v(sclk{$i})),0))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmib"
    end
    let w = vecmax(mx(mx(v(xs{$i}.sclkb),v(sclk{$i})),v(vddd)) - mn(mn(v(xs{$i}.sclkb),v(sclk{$i})),v(vddd)))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmip"
    end
    let w = vecmax(mx(mx(mx(v(xs{$i}.xp),v(xs{$i}.sclkb)),v(xs{$i}.hold_dp)),0) - mn(mn(mn(v(xs{$i}.xp),v(xs{$i}.sclkb)),v(xs{$i}.hold_dp)),0))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmdp"
    end
    let w = vecmax(mx(mx(mx(v(xs{$i}.xn),v(xs{$i}.sclkb)),v(xs{$i}.hold_dn)),0) - mn(mn(mn(v(xs{$i}.xn),v(xs{$i}.sclkb)),v(xs{$i}.hold_dn)),0))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmdn"
    end
    let w = vecmax(mx(v(xs{$i}.pb),v(vddd)) - mn(v(xs{$i}.pb),v(vddd)))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmb2"
    end
    let w = vecmax(mx(mx(v(xs{$i}.t),v(xs{$i}.pb)),v(vddd)) - mn(mn(v(xs{$i}.t),v(xs{$i}.pb)),v(vddd)))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmt"
    end
    let w = vecmax(mx(mx(mx(v(xs{$i}.d1),v(hp{$i})),v(xs{$i}.t)),v(vddd)) - mn(mn(mn(v(xs{$i}.d1),v(hp{$i})),v(xs{$i}.t)),v(vddd)))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xm1"
    end
    let w = vecmax(mx(mx(mx(v(xs{$i}.d2),v(hn{$i})),v(xs{$i}.t)),v(vddd)) - mn(mn(mn(v(xs{$i}.d2),v(hn{$i})),v(xs{$i}.t)),v(vddd)))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xm2"
    end
    let w = vecmax(mx(v(xs{$i}.d1),0) - mn(v(xs{$i}.d1),0))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xm3"
    end
    let w = vecmax(mx(v(xs{$i}.d2),0) - mn(v(xs{$i}.d2),0))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xm4"
    end
    let w = vecmax(mx(mx(v(xs{$i}.b),v(xs{$i}.d2)),0) - mn(mn(v(xs{$i}.b),v(xs{$i}.d2)),0))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xm5"
    end
    let w = vecmax(mx(mx(v(xs{$i}.c),v(xs{$i}.d1)),0) - mn(mn(v(xs{$i}.c),v(xs{$i}.d1)),0))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xm6"
    end
    let w = vecmax(mx(mx(mx(v(xs{$i}.late_n),v(xs{$i}.late)),v(xs{$i}.mid_n)),0) - mn(mn(mn(v(xs{$i}.late_n),v(xs{$i}.late)),v(xs{$i}.mid_n)),0))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmwn"
    end
    let w = vecmax(mx(mx(v(xs{$i}.mid_n),v(gmen)),0) - mn(mn(v(xs{$i}.mid_n),v(gmen)),0))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmgn"
    end
    let w = vecmax(mx(mx(v(xs{$i}.late_n),v(xs{$i}.late)),v(vddd)) - mn(mn(v(xs{$i}.late_n),v(xs{$i}.late)),v(vddd)))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmwp"
    end
    let w = vecmax(mx(mx(v(xs{$i}.late_n),v(gmen)),v(vddd)) - mn(mn(v(xs{$i}.late_n),v(gmen)),v(vddd)))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmgp"
    end
    let w = vecmax(mx(mx(v(xs{$i}.en),v(sclk{$i})),0) - mn(mn(v(xs{$i}.en),v(sclk{$i})),0))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmon1"
    end
    let w = vecmax(mx(mx(v(xs{$i}.en),v(xs{$i}.late_n)),0) - mn(mn(v(xs{$i}.en),v(xs{$i}.late_n)),0))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmon2"
    end
    let w = vecmax(mx(mx(v(xs{$i}.window_p),v(sclk{$i})),v(vddd)) - mn(mn(v(xs{$i}.window_p),v(sclk{$i})),v(vddd)))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmop1"
    end
    let w = vecmax(mx(mx(mx(v(xs{$i}.en),v(xs{$i}.late_n)),v(xs{$i}.window_p)),v(vddd)) - mn(mn(mn(v(xs{$i}.en),v(xs{$i}.late_n)),v(xs{$i}.window_p)),v(vddd)))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmop2"
    end
    let w = vecmax(mx(mx(v(xs{$i}.enb),v(xs{$i}.en)),0) - mn(mn(v(xs{$i}.enb),v(xs{$i}.en)),0))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmen"
    end
    let w = vecmax(mx(mx(v(xs{$i}.enb),v(xs{$i}.en)),v(vddd)) - mn(mn(v(xs{$i}.enb),v(xs{$i}.en)),v(vddd)))
    if w > lvmax
      let lvmax = w
      set lvworst = "xs{$i}.xmep"
    end
    let w = vecmax(mx(mx(mx(v(xb{$i}.dh),v(ibb{$i})),v(xb{$i}.hb)),0) - mn(mn(mn(v(xb{$i}.dh),v(ibb{$i})),v(xb{$i}.hb)),0))
    if w > lvmax
      let lvmax = w
      set lvworst = "xb{$i}.xmh"
    end
end
echo "lv_max_v = $&lvmax"
echo "lv worst device: $lvworst"

* Supply current of one sampler
meas tran ia avg i(vdda) from=24n to=56n
meas tran id avg i(vddd) from=24n to=56n
meas tran ibgm avg v(ibref) from=24n to=56n
let ia_ua = -ia / 4 * 1e6 - ibgm
let id_ua = -id / 4 * 1e6
let itot = ia_ua + id_ua
echo "idda_ua = $&ia_ua"
echo "iddd_ua = $&id_ua"
echo "supply_ua = $&itot"
.endc
.end
