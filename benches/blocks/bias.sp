* Bias start-up and output currents

* Ramp the supplies, in 10 us and then in 1 ns
.csparam vddc={vdd}
.param tramp = 10u
Vdda vdda 0 dc 0 ac 1 pwl(0 0 {tramp} {vdd})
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

* devices of the bias, name and pins: npn13G2 and npn13G2v C B E, thin-oxide MOS D G S B
set npn = ( xq1 v(xbias.na) v(xbias.na) 0 xq2 v(xbias.nb2) v(xbias.nb2) 0 xq4 v(xbias.q4c) v(xbias.nb2) 0 )
set npnv = ( )
set lvmos = ( )
set rating_plots = ( )

echo "bias: transient with a 10 us supply ramp"
tran 10n 30u 0 20n
set rating_plots = ( $rating_plots $curplot )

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

* Measure supply rejection at the corner voltage
echo "bias: ac from VDDA"
alter vdda dc=$&vddc
ac dec 10 100k 100meg
let gbg = -db(v(vbg))
let gout = abs(i(vm10))*1e6
meas ac vbg_psrr_1mhz_db find gbg at=1e6
meas ac vbg_psrr_10mhz_db find gbg at=10e6
meas ac ib_out_ua_per_v_10mhz find gout at=10e6

* Start again on a 1 ns ramp, which only the device ratings use
echo "bias: transient with a 1 ns supply ramp"
alterparam tramp = 1n
reset
tran 1n 5u 0 5n
meas tran vbg_fast_v find v(vbg) at=4.9u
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
      echo "bias: $npn[$&k] VCE $&rating V over 1.6 V in $run"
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
      echo "bias: $npnv[$&k] VCE $&rating V over 2.2 V in $run"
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
      echo "bias: $lvmos[$&k] $&rating V over 1.6 V in $run"
    end
    let k = k + 5
  end
end

* print the largest of each kind
if $#npn > 0
  echo vce_max_v = $vce_max
  echo "bias: largest npn13G2 VCE at $vce_at"
else
  echo "bias: no npn13G2 devices"
end
if $#npnv > 0
  echo vcev_max_v = $vcev_max
  echo "bias: largest npn13G2v VCE at $vcev_at"
else
  echo "bias: no npn13G2v devices"
end
if $#npn + $#npnv > 0
  echo vbe_rev_max_v = $vbr_max
  echo "bias: largest reverse VBE at $vbr_at"
end
if $#lvmos > 0
  echo lv_max_v = $lv_max
  echo "bias: largest thin-oxide pair at $lv_at"
else
  echo "bias: no thin-oxide MOS"
end
.endc
.end
