* Rail ramps of bias, regulator and ring

* Rails of the two setups
* Only one setup ramps in a run and the other stays at 0 V, so every run starts from the all-zero operating point of unpowered rails.
.csparam vddc={vdd}
.csparam vdddc={vddd}
Vdda1 vdda1 0 pwl(0 0 10n 0 10.01u {vdd})
Vdda2 vdda2 0 pwl(0 0 1 0)
Vddd vddd 0 pwl(0 0 10n 0 10.01u {vddd})

* Bias and regulator with the DC load of ring and ring buffer
Xbias1 vdda1 0 vbg1 vpre1 ib_reg1 spare1 spare1 spare1 spare1 spare1 spare1 spare1 spare1 spare1 bias
XQspare1 spare1 spare1 0 0 npn13G2 Nx=10
Xreg1 vdda1 0 vbg1 ib_reg1 vreg1 regulator
XRpre1 vpre1 0 0 rppd w=1u l=48.3u
XRload vreg1 0 0 rppd w=10u l=10u $ about 6.5 mA at 1.8 V
Cwload vreg1 0 2p

* Bias, regulator, V-to-I, ring and ring buffer
Xbias2 vdda2 0 vbg2 vpre2 ib_reg2 ib_vtoi ib_ptat ib_rbuf spare2 spare2 spare2 spare2 spare2 spare2 bias
XQspare2 spare2 spare2 0 0 npn13G2 Nx=6
Xreg2 vdda2 0 vbg2 ib_reg2 vreg2 regulator
Xvtoi vdda2 0 vctrl ib_vtoi itune vtoi
Xring vreg2 0 itune ib_ptat b0 b1 b2 b3 b4 op on ring
Xbuf vreg2 0 op on ib_rbuf ap an sp sn ringbuf
XCap ap 0 cap_cmim w=8.16u l=8.16u
XCan an 0 cap_cmim w=8.16u l=8.16u
XCsp sp 0 cap_cmim w=8.16u l=8.16u
XCsn sn 0 cap_cmim w=8.16u l=8.16u

* Band 12 from the digital rail through 2 kOhm
XRc0 0 b0 0 rppd w=0.5u l=3.6u
XRc1 0 b1 0 rppd w=0.5u l=3.6u
XRc2 vddd b2 0 rppd w=0.5u l=3.6u
XRc3 vddd b3 0 rppd w=0.5u l=3.6u
XRc4 0 b4 0 rppd w=0.5u l=3.6u

* Loop filter preset from vpre through the closed switch
XTN vpre2 vddd vctrl 0 sg13_lv_nmos w=4u l=0.13u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XTP vpre2 0 vctrl vddd sg13_lv_pmos w=8u l=0.13u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XRz vctrl vz 0 rppd w=1u l=23u
XC1 vz 0 cap_cmim w=152.8u l=152.8u
XC2 vctrl 0 cap_cmim w=40.8u l=40.8u

* Start-up kick after VREG has settled
* A 60 ps pulse into op moves the ring off its balanced point, as circuit noise would.
Ikick op 0 pulse(0 300u 4u 10p 10p 60p)

* Time grid for the ring
* Each edge of this source is a breakpoint, so the step stays near 7 ps while the ring runs and the ramp keeps its 5 ns step.
Vgrid grid 0 pulse(0 1m 4u 7p 7p 7p 28p)
Rgrid grid 0 1meg

.control
set num_threads=1

* Ramp bias and regulator in 10 us
* The ring is left out because 5 us of it at a 7 ps step would cost over an hour.
echo "railramp: 10 us ramp, bias and regulator with a resistive load"

* Move the kick and the time grid past the end of this run
alter @ikick[pulse] = [ 0 300u 20u 10p 10p 60p ]
alter @vgrid[pulse] = [ 0 1m 20u 7p 7p 7p 28p ]
tran 10n 16u 0 10n

* Time VREG settling from both rails within 5%
let t95 = 10n + 0.95*10u
meas tran vreg_end find v(vreg1) at=15.99u
let ereg = abs(v(vreg1)/vreg_end - 1)
meas tran treg when ereg=0.01 cross=last
let wait = (treg - t95)*1e6
if wait < 0
  let wait = 0
end
echo vreg_settle_10us_us = $&wait

* Time the release of the start-up
* su rises once the PTAT copy conducts, so its half-rail crossing marks a running core.
* A start-up that never fires leaves tsu at 1 s, so the delay fails its bound instead of voiding the run.
let suhalf = 0.5*vddc
let tsu = 1
meas tran tsu when v(xbias1.su)=suhalf rise=1
let vdda_fire = vddc*(tsu - 10n)/10u
let wait = (tsu - t95)*1e9
if wait < 0
  let wait = 0
end
echo start_10us_ns = $&wait
echo fire_vdda_10us_v = $&vdda_fire

* Hold the first setup at 0 V and restore the kick and the grid
alter @vdda1[pwl] = [ 0 0 1 0 ]
alter @ikick[pulse] = [ 0 300u 4u 10p 10p 60p ]
alter @vgrid[pulse] = [ 0 1m 4u 7p 7p 7p 28p ]

* Ramp the whole oscillator in 1 ns and 100 ns
foreach ramp 1ns 100ns
  if $ramp = 1ns
    set tramp = 1e-9
  else
    set tramp = 1e-7
  end
  let tup = 10n + $tramp
  alter @vdda2[pwl] = [ 0 0 10n 0 $&tup $&vddc ]
  alter @vddd[pwl] = [ 0 0 10n 0 $&tup $&vdddc ]
  echo "railramp: $ramp ramp, bias, regulator and ring"
  tran 1n 4.02u 0 5n
  let t95 = 10n + 0.95*$tramp

  * Start-up release and VREG settling before the kick
  let suhalf = 0.5*vddc
  let tsu = 1
  meas tran tsu when v(xbias2.su)=suhalf rise=1
  let wait = (tsu - t95)*1e9
  if wait < 0
    let wait = 0
  end
  echo start_{$ramp}_ns = $&wait
  meas tran vreg_end find v(vreg2) at=3.99u
  let ereg = abs(v(vreg2)/vreg_end - 1)
  meas tran treg when ereg=0.01 cross=last from=0 to=3.99u
  let wait = (treg - t95)*1e6
  if wait < 0
    let wait = 0
  end
  echo vreg_settle_{$ramp}_us = $&wait
  echo vreg_{$ramp}_v = $&vreg_end

  * Ring frequency and swing over the last 10 ns
  let vd = v(op) - v(on)
  meas tran swing pp vd from=4.01u to=4.02u
  let tcycles = 0
  meas tran tcycles trig vd val=0 rise=1 td=4.01u targ vd val=0 rise=11 td=4.01u
  let fghz = 0
  if tcycles > 0
    let fghz = 10/tcycles*1e-9
  end
  echo ring_f_{$ramp}_ghz = $&fghz
  echo ring_swing_{$ramp}_v = $&swing
end
.endc
.end
