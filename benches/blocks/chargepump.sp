* chargepump block bench

* supplies
* With ramp = 1 VDDA rises in 1 ns while the bias is off.
.param ramp = 0
Vdda vdda 0 pwl(0 {ramp > 0.5 ? 0 : vdd} 1n {vdd})
Vddd vddd 0 {vddd}
Vddl vddl 0 {vddd}

* bias current through a PMOS mirror like the bias block
Ibr pg 0 {ramp > 0.5 ? 0 : 20u}
XPb0 pg pg vdda vdda sg13_hv_pmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XPb1 ib pg vdda vdda sg13_hv_pmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XPb2 ib2 pg vdda vdda sg13_hv_pmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* pump states for the DC currents, 40 ns each
Vup ups 0 pwl(0n {vddd} 120n {vddd} 120.1n 0 240n 0 240.1n {vddd} 360n {vddd} 360.1n 0)
Vdn dns 0 pwl(0n 0 120n 0 120.1n {vddd} 240n {vddd} 240.1n 0 360n 0 360.1n {vddd})
Vk3 k3s 0 pwl(0n 0 240n 0 240.1n {vddd})
Vvc vctrl 0 pwl(0n 0.4 40n 0.4 40.1n 1 80n 1 80.1n 1.6 120n 1.6 120.1n 0.4 160n 0.4 160.1n 1 200n 1 200.1n 1.6 240n 1.6 240.1n 0.4 280n 0.4 280.1n 1 320n 1 320.1n 1.6 360n 1.6 360.1n 0.4 400n 0.4 400.1n 1 440n 1 440.1n 1.6)
Ven ens 0 {vddd}
Vk0 k0s 0 0
Vk1 k1s 0 0
Vk2 k2s 0 {vddd}
Vk4 k4s 0 {vddd}
Xb1 up ups vddl 0 sg13g2_buf_1
Xb2 dn dns vddl 0 sg13g2_buf_1
Xb3 en ens vddl 0 sg13g2_buf_1
Xb4 k0 k0s vddl 0 sg13g2_buf_1
Xb5 k1 k1s vddl 0 sg13g2_buf_1
Xb6 k2 k2s vddl 0 sg13g2_buf_1
Xb7 k3 k3s vddl 0 sg13g2_buf_1
Xb8 k4 k4s vddl 0 sg13g2_buf_1

* pump under test with its output forced through an ammeter
X1 vdda vddd 0 up dn en ib k0 k1 k2 k3 k4 vcp chargepump
Vam vcp vctrl 0

* second pump, disabled, toggled like a PFD into the loop filter preset to 1.0 V
Vup2 ups2 0 pulse(0 {vddd} 20n 50p 50p 1n 8n)
Vdn2 dns2 0 pulse(0 {vddd} 24n 50p 50p 1n 8n)
Ven2 en2s 0 0
Vps pss 0 pwl(0 {vddd} 5n {vddd} 5.1n 0)
Vpre vpre 0 1.0
Xc1 up2 ups2 vddl 0 sg13g2_buf_1
Xc2 dn2 dns2 vddl 0 sg13g2_buf_1
Xc3 en2 en2s vddl 0 sg13g2_buf_1
Xc4 preset pss vddl 0 sg13g2_buf_1
X2 vdda vddd 0 up2 dn2 en2 ib2 k0 k1 k2 k3 k4 vcp2 chargepump
Vam2 vcp2 vf 0
Xf vddd 0 vf vpre preset loopfilter

.control
set num_threads=1

* devices of both pumps, name and pins: npn13G2 and npn13G2v C B E, thin-oxide MOS D G S B
set npn = ( )
set npnv = ( )
set lvmos = ( xms0_1 v(x1.sum) v(k0) v(x1.s0) 0 xms1_1 v(x1.sum) v(k1) v(x1.s1) 0
+ xms2_1 v(x1.sum) v(k2) v(x1.s2) 0 xms3_1 v(x1.sum) v(k3) v(x1.s3) 0 xms4_1 v(x1.sum) v(k4) v(x1.s4) 0
+ xn1_1 v(x1.nd) v(x1.nd) 0 0 xn2_1 v(x1.sd) v(x1.nd) 0 0 xgu1_1 v(x1.upb) v(up) v(x1.gx) 0
+ xgu2_1 v(x1.gx) v(en) 0 0 xgu3_1 v(x1.upb) v(up) v(vddd) v(vddd) xgu4_1 v(x1.upb) v(en) v(vddd) v(vddd)
+ xgu5_1 v(x1.upi) v(x1.upb) 0 0 xgu6_1 v(x1.upi) v(x1.upb) v(vddd) v(vddd) xgd1_1 v(x1.dnb) v(dn) v(x1.gy) 0
+ xgd2_1 v(x1.gy) v(en) 0 0 xgd3_1 v(x1.dnb) v(dn) v(vddd) v(vddd) xgd4_1 v(x1.dnb) v(en) v(vddd) v(vddd)
+ xgd5_1 v(x1.dni) v(x1.dnb) 0 0 xgd6_1 v(x1.dni) v(x1.dnb) v(vddd) v(vddd) xms0_2 v(x2.sum) v(k0) v(x2.s0) 0
+ xms1_2 v(x2.sum) v(k1) v(x2.s1) 0 xms2_2 v(x2.sum) v(k2) v(x2.s2) 0 xms3_2 v(x2.sum) v(k3) v(x2.s3) 0
+ xms4_2 v(x2.sum) v(k4) v(x2.s4) 0 xn1_2 v(x2.nd) v(x2.nd) 0 0 xn2_2 v(x2.sd) v(x2.nd) 0 0
+ xgu1_2 v(x2.upb) v(up2) v(x2.gx) 0 xgu2_2 v(x2.gx) v(en2) 0 0 xgu3_2 v(x2.upb) v(up2) v(vddd) v(vddd)
+ xgu4_2 v(x2.upb) v(en2) v(vddd) v(vddd) xgu5_2 v(x2.upi) v(x2.upb) 0 0
+ xgu6_2 v(x2.upi) v(x2.upb) v(vddd) v(vddd) xgd1_2 v(x2.dnb) v(dn2) v(x2.gy) 0 xgd2_2 v(x2.gy) v(en2) 0 0
+ xgd3_2 v(x2.dnb) v(dn2) v(vddd) v(vddd) xgd4_2 v(x2.dnb) v(en2) v(vddd) v(vddd)
+ xgd5_2 v(x2.dni) v(x2.dnb) 0 0 xgd6_2 v(x2.dni) v(x2.dnb) v(vddd) v(vddd) )
set rating_plots = ( )

echo "chargepump: operating point, filter preset high"
op
let vop = v(vf)
let opok = 0
if length(v(vdda)) > 0
  let opok = 1
end
echo "op_converged = $&opok"
set rating_plots = ( $rating_plots $curplot )
echo "vctrl_off_op_v = $&vop"
echo "chargepump: transient, pump currents at k = 20 and 28, then 1 us with en = 0"
tran 50p 1020n
set rating_plots = ( $rating_plots $curplot )

* mean output current over the last 10 ns of each state
meas tran m0 avg i(vam) from=30n to=40n
let c0 = m0*1e6
echo "iup_k20_0p4_ua = $&c0"
meas tran m1 avg i(vam) from=70n to=80n
let c1 = m1*1e6
echo "iup_k20_1_ua = $&c1"
meas tran m2 avg i(vam) from=110n to=120n
let c2 = m2*1e6
echo "iup_k20_1p6_ua = $&c2"
meas tran m3 avg i(vam) from=150n to=160n
let c3 = -m3*1e6
echo "idn_k20_0p4_ua = $&c3"
meas tran m4 avg i(vam) from=190n to=200n
let c4 = -m4*1e6
echo "idn_k20_1_ua = $&c4"
meas tran m5 avg i(vam) from=230n to=240n
let c5 = -m5*1e6
echo "idn_k20_1p6_ua = $&c5"
meas tran m6 avg i(vam) from=270n to=280n
let c6 = m6*1e6
echo "iup_k28_0p4_ua = $&c6"
meas tran m7 avg i(vam) from=310n to=320n
let c7 = m7*1e6
echo "iup_k28_1_ua = $&c7"
meas tran m8 avg i(vam) from=350n to=360n
let c8 = m8*1e6
echo "iup_k28_1p6_ua = $&c8"
meas tran m9 avg i(vam) from=390n to=400n
let c9 = -m9*1e6
echo "idn_k28_0p4_ua = $&c9"
meas tran m10 avg i(vam) from=430n to=440n
let c10 = -m10*1e6
echo "idn_k28_1_ua = $&c10"
meas tran m11 avg i(vam) from=470n to=480n
let c11 = -m11*1e6
echo "idn_k28_1p6_ua = $&c11"

* mismatch of up against dn
let worst = 0
let mm = 200*(c0 - c3)/(c0 + c3)
echo "mismatch_k20_0p4_pct = $&mm"
if abs(mm) > worst
let worst = abs(mm)
end
let mm = 200*(c1 - c4)/(c1 + c4)
echo "mismatch_k20_1_pct = $&mm"
if abs(mm) > worst
let worst = abs(mm)
end
let mm = 200*(c2 - c5)/(c2 + c5)
echo "mismatch_k20_1p6_pct = $&mm"
if abs(mm) > worst
let worst = abs(mm)
end
let mm = 200*(c6 - c9)/(c6 + c9)
echo "mismatch_k28_0p4_pct = $&mm"
if abs(mm) > worst
let worst = abs(mm)
end
let mm = 200*(c7 - c10)/(c7 + c10)
echo "mismatch_k28_1_pct = $&mm"
if abs(mm) > worst
let worst = abs(mm)
end
let mm = 200*(c8 - c11)/(c8 + c11)
echo "mismatch_k28_1p6_pct = $&mm"
if abs(mm) > worst
let worst = abs(mm)
end
echo "mismatch_worst_pct = $&worst"

* charge into the filter while disabled
meas tran qoff integ i(vam2) from=10n to=1010n
meas tran v0 find v(vf) at=10n
meas tran v1 find v(vf) at=1010n
let q_fc = qoff*1e15
let dv_mv = (v1 - v0)*1e3
echo "q_en0_1us_fc = $&q_fc"
echo "dv_en0_1us_mv = $&dv_mv"

* supply while pumping
meas tran ia avg i(vdda) from=30n to=40n
let ia_ua = -ia*1e6
echo "i_vdda_k20_up_ua = $&ia_ua"

* VDDA ramp in 1 ns with the bias off
echo "chargepump: 1 ns VDDA ramp with the bias off"
alterparam ramp = 1
reset
tran 20p 40n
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
      echo "chargepump: $npn[$&k] VCE $&rating V over 1.6 V in $run"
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
      echo "chargepump: $npnv[$&k] VCE $&rating V over 2.2 V in $run"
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
      echo "chargepump: $lvmos[$&k] $&rating V over 1.6 V in $run"
    end
    let k = k + 5
  end
end

* print the largest of each kind
if $#npn > 0
  echo vce_max_v = $vce_max
  echo "chargepump: largest npn13G2 VCE at $vce_at"
else
  echo "chargepump: no npn13G2 devices"
end
if $#npnv > 0
  echo vcev_max_v = $vcev_max
  echo "chargepump: largest npn13G2v VCE at $vcev_at"
else
  echo "chargepump: no npn13G2v devices"
end
if $#npn + $#npnv > 0
  echo vbe_rev_max_v = $vbr_max
  echo "chargepump: largest reverse VBE at $vbr_at"
end
if $#lvmos > 0
  echo lv_max_v = $lv_max
  echo "chargepump: largest thin-oxide pair at $lv_at"
else
  echo "chargepump: no thin-oxide MOS"
end
.endc
.end
