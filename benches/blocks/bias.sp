* Bias start-up and output currents

* Ramp the supplies
.csparam vddc={vdd}
Vdda vdda 0 dc 0 ac 1 pwl(0 0 10u {vdd})
Vddd vddd 0 {vddd}

* Place the bias block
Xbias vdda 0 vbg vpre ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_pre ib_cp ib_out bias

* Sink each output into a diode behind an ammeter
Vm1 ib_reg r1 0
Vm2 ib_vtoi r2 0
Vm3 ib_ptat r3 0
Vm4 ib_rbuf r4 0
Vm5 ib_ref r5 0
Vm6 ib_dtc r6 0
Vm7 ib_gm r7 0
Vm8 ib_pre r8 0
Vm9 ib_cp r9 0
Vm10 ib_out r10 0
XD1 r1 r1 0 0 sg13_hv_nmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XD2 r2 r2 0 0 sg13_hv_nmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* ib_ptat loaded as the ring takes it, through its emitter resistor
XD3 r3 r3 e3 0 npn13G2 Nx=1
XRE3 e3 0 0 rppd w=0.5u l=15u
XD4 r4 r4 0 0 npn13G2 Nx=1
XD5 r5 r5 0 0 sg13_hv_nmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XD6 r6 r6 0 0 npn13G2 Nx=1
XD7 r7 r7 0 0 sg13_hv_nmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XD8 r8 r8 0 0 npn13G2 Nx=1
XD9 r9 r9 0 0 sg13_hv_nmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XD10 r10 r10 0 0 sg13_hv_nmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* Load vbg with one PMOS gate
XG1 gd vbg gs vdda sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
Cgs gs 0 1f
Cgd gd 0 1f

* Load vpre with the loop filter
* Hold the preset switch closed
XTN vpre vddd vctrl 0 sg13_lv_nmos w=4u l=0.13u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XTP vpre 0 vctrl vddd sg13_lv_pmos w=8u l=0.13u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XR1 vctrl vz 0 rppd w=1u l=23u
XC1 vz 0 cap_cmim w=152.8u l=152.8u
XC2 vctrl 0 cap_cmim w=40.8u l=40.8u

.control
set num_threads=1
echo "bias: transient with a 10 us supply ramp"
tran 10n 30u 0 20n

* Read the final values
echo "bias: ramp done, measuring"
let vbg_end = v(vbg)[length(v(vbg))-1]
let vpre_end = v(vpre)[length(v(vpre))-1]
meas tran vbg_v find v(vbg) at=29.9u
meas tran vpre_v find v(vpre) at=29.9u
meas tran idd_a find i(vdda) at=29.9u
let idd_ma = -idd_a*1e3
print idd_ma

* Find the 1% ready and settling times
let ebg = abs(v(vbg)/vbg_end - 1)
let epre = abs(v(vpre)/vpre_end - 1)
let iout = i(vm10)
let eout = abs(iout/iout[length(iout)-1] - 1)
meas tran tbg when ebg=0.01 cross=last
meas tran tpre when epre=0.01 cross=last
meas tran tout when eout=0.01 cross=last
let vbg_ready_us = tbg*1e6
let vpre_ready_us = tpre*1e6
let ib_out_ready_us = tout*1e6
let vbg_settle_us = vbg_ready_us - 10
let ib_out_settle_us = ib_out_ready_us - 10
let vpre_settle_us = vpre_ready_us - 10
print vbg_ready_us ib_out_ready_us vpre_ready_us vbg_settle_us ib_out_settle_us vpre_settle_us

* Read the output currents
meas tran i_reg_a find i(vm1) at=29.9u
meas tran i_vtoi_a find i(vm2) at=29.9u
meas tran i_ptat_a find i(vm3) at=29.9u
meas tran i_rbuf_a find i(vm4) at=29.9u
meas tran i_ref_a find i(vm5) at=29.9u
meas tran i_dtc_a find i(vm6) at=29.9u
meas tran i_gm_a find i(vm7) at=29.9u
meas tran i_pre_a find i(vm8) at=29.9u
meas tran i_cp_a find i(vm9) at=29.9u
meas tran i_out_a find i(vm10) at=29.9u
let ib_reg_ua = i_reg_a*1e6
let ib_vtoi_ua = i_vtoi_a*1e6
let ib_ptat_ua = i_ptat_a*1e6
let ib_rbuf_ua = i_rbuf_a*1e6
let ib_ref_ua = i_ref_a*1e6
let ib_dtc_ua = i_dtc_a*1e6
let ib_gm_ua = i_gm_a*1e6
let ib_pre_ua = i_pre_a*1e6
let ib_cp_ua = i_cp_a*1e6
let ib_out_ua = i_out_a*1e6
print ib_reg_ua ib_vtoi_ua ib_ptat_ua ib_rbuf_ua ib_ref_ua ib_dtc_ua ib_gm_ua ib_pre_ua ib_cp_ua ib_out_ua

* Take the largest voltage across the preset switch, the only thin-oxide devices here
let max_lv_v = 0
let lvpair = vecmax(abs(v(vpre)-v(vddd)))
if lvpair > max_lv_v
  let max_lv_v = lvpair
end
let lvpair = vecmax(abs(v(vpre)-v(vctrl)))
if lvpair > max_lv_v
  let max_lv_v = lvpair
end
let lvpair = vecmax(abs(v(vpre)-0))
if lvpair > max_lv_v
  let max_lv_v = lvpair
end
let lvpair = vecmax(abs(v(vddd)-v(vctrl)))
if lvpair > max_lv_v
  let max_lv_v = lvpair
end
let lvpair = vecmax(abs(v(vddd)-0))
if lvpair > max_lv_v
  let max_lv_v = lvpair
end
let lvpair = vecmax(abs(v(vctrl)-0))
if lvpair > max_lv_v
  let max_lv_v = lvpair
end
let lvpair = vecmax(abs(v(vpre)-0))
if lvpair > max_lv_v
  let max_lv_v = lvpair
end
let lvpair = vecmax(abs(v(vpre)-v(vctrl)))
if lvpair > max_lv_v
  let max_lv_v = lvpair
end
let lvpair = vecmax(abs(v(vpre)-v(vddd)))
if lvpair > max_lv_v
  let max_lv_v = lvpair
end
let lvpair = vecmax(abs(0-v(vctrl)))
if lvpair > max_lv_v
  let max_lv_v = lvpair
end
let lvpair = vecmax(abs(0-v(vddd)))
if lvpair > max_lv_v
  let max_lv_v = lvpair
end
let lvpair = vecmax(abs(v(vctrl)-v(vddd)))
if lvpair > max_lv_v
  let max_lv_v = lvpair
end
print max_lv_v

* Measure supply rejection at the corner voltage
echo "bias: ac from VDDA"
alter vdda dc=$&vddc
ac dec 10 100k 100meg
let gbg = -db(v(vbg))
let gout = abs(i(vm10))*1e6
meas ac vbg_psrr_1mhz_db find gbg at=1e6
meas ac vbg_psrr_10mhz_db find gbg at=10e6
meas ac ib_out_ua_per_v_10mhz find gout at=10e6
.endc
.end
