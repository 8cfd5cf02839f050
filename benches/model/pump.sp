* Charge pump currents and loop filter impedance

* Supplies and bias
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VL vddl 0 {vddd}
Xbias vdda 0 vbg vpre ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_pre ib_cp ib_out bias
@DIODES@

* Pump states, 40 ns each: up and down at k = 20, then at k = 28
Vup ups 0 pwl(0 {vddd} 40n {vddd} 40.1n 0 80n 0 80.1n {vddd} 120n {vddd} 120.1n 0)
Vdn dns 0 pwl(0 0 40n 0 40.1n {vddd} 80n {vddd} 80.1n 0 120n 0 120.1n {vddd})
Vk3 k3s 0 pwl(0 0 80n 0 80.1n {vddd})
Vk4 k4s 0 {vddd}
Vk2 k2s 0 {vddd}
Ven ens 0 {vddd}
Xb1 up ups vddl 0 sg13g2_buf_1
Xb2 dn dns vddl 0 sg13g2_buf_1
Xb3 en ens vddl 0 sg13g2_buf_1
Xb4 k2 k2s vddl 0 sg13g2_buf_1
Xb5 k3 k3s vddl 0 sg13g2_buf_1
Xb6 k4 k4s vddl 0 sg13g2_buf_1
Xb7 k0 0 vddl 0 sg13g2_buf_1
Xb8 k1 0 vddl 0 sg13g2_buf_1
Xcp vdda vddd 0 up dn en ib_cp k0 k1 k2 k3 k4 vcp chargepump
Vam vcp vctl 0
Vctl vctl 0 @VCTRL@

* Loop filter, preset open, driven by a test current
Vpre vpre 0 1.0
Vps pss 0 0
Xc1 preset pss vddl 0 sg13g2_buf_1
Xf vddd 0 vf vpre preset loopfilter
Itest 0 vf dc 0 ac 1
Rdc vf vfb 1g
Vfb vfb 0 1.0

* Loop filter with the preset closed
Vps2 pss2 0 {vddd}
Xc2 preset2 pss2 vddl 0 sg13g2_buf_1
Xf2 vddd 0 vf2 vpre preset2 loopfilter
Ipre 0 vf2 dc 1u

.control
set num_threads=1
op
let preset_ohm = (v(vf2) - 1.0)/1u
echo pump_fig preset_ohm $&preset_ohm
ac dec 20 1k 1g
wrdata filter_z.dat v(vf)
destroy all
tran 50p 160n
meas tran up20 avg i(vam) from=30n to=40n
meas tran dn20 avg i(vam) from=70n to=80n
meas tran up28 avg i(vam) from=110n to=120n
meas tran dn28 avg i(vam) from=150n to=160n
echo pump_fig up20 $&up20
echo pump_fig dn20 $&dn20
echo pump_fig up28 $&up28
echo pump_fig dn28 $&dn28
.endc
.end
