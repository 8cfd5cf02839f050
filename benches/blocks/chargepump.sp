* chargepump block bench

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vddl vddl 0 {vddd}

* bias current through a PMOS mirror like the bias block
Ibr pg 0 20u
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
echo "chargepump: operating point, filter preset high"
op
let vop = v(vf)
let opok = 0
if length(v(vdda)) > 0
  let opok = 1
end
echo "op_converged = $&opok"
echo "vctrl_off_op_v = $&vop"
echo "chargepump: transient, pump currents at k = 20 and 28, then 1 us with en = 0"
tran 50p 1020n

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

* largest voltage across the thin-oxide devices, bounded by the spread of their node voltages
let top = 0
let bottom = 0
foreach node x1.s0 x1.s1 x1.s2 x1.s3 x1.s4 x1.sum x1.nd x1.sd x1.upb x1.upi x1.dnb x1.dni x1.gx x1.gy x2.s4 x2.sum x2.nd x2.sd k4 vddd
  if vecmax(v($node)) > top
    let top = vecmax(v($node))
  end
  if vecmin(v($node)) < bottom
    let bottom = vecmin(v($node))
  end
end
let max_lv = top - bottom
echo "max_lv_v = $&max_lv"
.endc
.end
