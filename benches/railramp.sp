* Rail ramps of every block on VDDA

* Rails of the two setups
* Only one setup ramps in a run and the other stays at 0 V, so every run starts from the all-zero operating point of unpowered rails.
.csparam vddc={vdd}
.csparam vdddc={vddd}
Vdda1 vdda1 0 pwl(0 0 10n 0 10.01u {vdd})
Vddd1 vddd1 0 pwl(0 0 10n 0 10.01u {vddd})
Vdda2 vdda2 0 pwl(0 0 1 0)
Vddd2 vddd2 0 pwl(0 0 1 0)

* Setup 1, for the 10 us ramp
* The ring and the ring buffer are a resistor for their DC current, and branch A's outputs are
* dividers at its two static levels, so that the prescaler's latches hold a defined state. A ring
* buffer here, unpowered through the short ramps, ended those runs on the kit's VBIC NaN.
Xbias1 vdda1 0 vbg1 vpre1 ib_reg1 ib_vtoi1 ib_ptat1 ib_rbuf1 ib_ref1 ib_dtc1 ib_gm1 ib_pre1 ib_cp1 ib_out1 bias
XQvtoi1 ib_vtoi1 ib_vtoi1 0 0 npn13G2 Nx=1
XQptat1 ib_ptat1 ib_ptat1 0 0 npn13G2 Nx=1
XQrbuf1 ib_rbuf1 ib_rbuf1 0 0 npn13G2 Nx=1
XQgm1 ib_gm1 ib_gm1 0 0 npn13G2 Nx=1
XQcp1 ib_cp1 ib_cp1 0 0 npn13G2 Nx=1
Xreg1 vdda1 0 vbg1 ib_reg1 vreg1 regulator
XRpre1 vpre1 0 0 rppd w=1u l=48.3u
XRload vreg1 0 0 rppd w=10u l=10u $ about 6.5 mA at 1.8 V
Cwload vreg1 0 2p
XRap1a vreg1 ap1 0 rppd w=1u l=1.7u $ about 0.5 kOhm over 8.5 kOhm, ap1 near 1.70 V
XRap1b ap1 0 0 rppd w=1u l=32.7u
XRan1a vreg1 an1 0 rppd w=1u l=9.4u $ about 2.5 kOhm over 6.5 kOhm, an1 near 1.30 V
XRan1b an1 0 0 rppd w=1u l=25u

* Setup 2, for the short ramps: bias, regulator, V-to-I, ring and ring buffer
Xbias2 vdda2 0 vbg2 vpre2 ib_reg2 ib_vtoi ib_ptat ib_rbuf ib_ref2 ib_dtc2 ib_gm2 ib_pre2 ib_cp2 ib_out2 bias
XQgm2 ib_gm2 ib_gm2 0 0 npn13G2 Nx=1
XQcp2 ib_cp2 ib_cp2 0 0 npn13G2 Nx=1
Xreg2 vdda2 0 vbg2 ib_reg2 vreg2 regulator
Xvtoi vdda2 0 vctrl ib_vtoi itune vtoi
Xring vreg2 0 itune ib_ptat b0 b1 b2 b3 b4 op on ring
Xbuf vreg2 0 op on ib_rbuf ap an sp sn ringbuf
XCsp sp 0 cap_cmim w=8.16u l=8.16u
XCsn sn 0 cap_cmim w=8.16u l=8.16u

* Band 12 from the digital rail through 2 kOhm
XRc0 0 b0 0 rppd w=0.5u l=3.6u
XRc1 0 b1 0 rppd w=0.5u l=3.6u
XRc2 vddd2 b2 0 rppd w=0.5u l=3.6u
XRc3 vddd2 b3 0 rppd w=0.5u l=3.6u
XRc4 0 b4 0 rppd w=0.5u l=3.6u

* Loop filter preset from vpre through the closed switch
XTN vpre2 vddd2 vctrl 0 sg13_lv_nmos w=4u l=0.13u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XTP vpre2 0 vctrl vddd2 sg13_lv_pmos w=8u l=0.13u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XRz vctrl vz 0 rppd w=1u l=23u
XC1 vz 0 cap_cmim w=152.8u l=152.8u
XC2 vctrl 0 cap_cmim w=40.8u l=40.8u

* Reference buffer and DTC of each setup
* REF is held low through 50 Ohm. In setup 2 it gives two edges while the ring runs, so both
* states of the DTC's pairs are seen at full supply.
Vref1 refs1 0 0
RSref1 refs1 ref1 50
Vref2 refs2 0 pwl(0 0 4.004u 0 4.0043u 1.2 4.012u 1.2 4.0123u 0)
RSref2 refs2 ref2 50
Xref1 vdda1 vddd1 0 ref1 ib_ref1 rp1 rn1 clk1 refbuf
Xref2 vdda2 vddd2 0 ref2 ib_ref2 rp2 rn2 clk2 refbuf
Xdtc1 vdda1 vddd1 0 rp1 rn1 ib_dtc1 cl1 cl1 cl1 cl1 cl1 cl1 cl1 ch1 ch1 ch1 sclk1 dtc
Xdtc2 vdda2 vddd2 0 rp2 rn2 ib_dtc2 cl2 cl2 cl2 cl2 cl2 cl2 cl2 ch2 ch2 ch2 sclk2 dtc

* Static state of the reference path
* REF held still leaves the reference buffer's AC-coupled pair balanced, and the DTC behind it then
* sits at its balanced point, where the kit's VBIC ends the run on NaN. A 0.1 mA pull on rp, scaled
* with VDDA, switches the pair halfway as a REF level would. In setup 2 it stops at REF's first edge.
Bpull1 rp1 0 i = 0.04m*max(v(vdda1), 0)
Vpull pull 0 pwl(0 1 4.004u 1 4.0043u 0)
Bpull2 rp2 0 i = 0.04m*v(pull)*max(v(vdda2), 0)

* Code 128 at range 3 through 2 kOhm, as the logic holds it
XRcl1 cl1 0 0 rppd w=0.5u l=3.6u
XRch1 vddd1 ch1 0 rppd w=0.5u l=3.6u
XRcl2 cl2 0 0 rppd w=0.5u l=3.6u
XRch2 vddd2 ch2 0 rppd w=0.5u l=3.6u

* Clock loads: logic and wire on clk, sampler gates, comparator and code register on sclk
XCclk1 clk1 0 cap_cmim w=4.5u l=4.5u
XCclk2 clk2 0 cap_cmim w=4.5u l=4.5u
XCsclk1 sclk1 0 cap_cmim w=4.47u l=4.47u
XCsclk2 sclk2 0 cap_cmim w=4.47u l=4.47u
XLc1 cmpclk1 sclk1 vddd1 0 sg13g2_inv_2
XLr1 regclk1 sclk1 vddd1 0 sg13g2_buf_1
XLc2 cmpclk2 sclk2 vddd2 0 sg13g2_inv_2
XLr2 regclk2 sclk2 vddd2 0 sg13g2_buf_1

* Prescaler and output buffer on the ring buffer's branch A
* The logic holds the prescaler in reset through the ramp and releases it once the bias is up.
Vrst1 rsts1 0 pwl(0 0 12u 0 12.05u 1.2)
Vrst2 rsts2 0 pwl(0 0 2u 0 2.05u 1.2)
Xrb1 rst_n1 rsts1 vddd1 0 sg13g2_buf_1
Xrb2 rst_n2 rsts2 vddd2 0 sg13g2_buf_1
Xmb1 mc1 0 vddd1 0 sg13g2_buf_1
Xmb2 mc2 0 vddd2 0 sg13g2_buf_1
Xpre1 vdda1 vddd1 0 ap1 an1 mc1 rst_n1 ib_pre1 pclk1 prescaler
Xpre2 vdda2 vddd2 0 ap an mc2 rst_n2 ib_pre2 pclk2 prescaler
XCpclk1 pclk1 0 cap_cmim w=4.5u l=4.5u $ four counter clock inputs and wire
XCpclk2 pclk2 0 cap_cmim w=4.5u l=4.5u
Xout1 vdda1 0 ap1 an1 ib_out1 outp1 outn1 outbuf
Xout2 vdda2 0 ap an ib_out2 outp2 outn2 outbuf

* Clock state of the prescaler in setup 2 until the kick
* A ring at rest gives branch A no difference, and the prescaler's master latches then sit at their
* balanced point, where the kit's VBIC ends the run on NaN. A pull of about 1 mA on an, scaled with
* VREG so that it never forces a node of an unpowered block, switches the clock with ap high so that
* the masters track. Half that pull still failed at the slow corner. It stops 8 ns after the kick,
* once the ring's swing has grown, because a pull that stopped before the kick left the latches
* balanced again.
Vimb imb 0 pwl(0 1 4.008u 1 4.009u 0)
Bimb an 0 i = 0.56m*v(imb)*max(v(vreg2), 0)
Rl1 outp1 outn1 100
Clp1 outp1 0 150f
Cln1 outn1 0 150f
Rl2 outp2 outn2 100
Clp2 outp2 0 150f
Cln2 outn2 0 150f

* Start-up kick after VREG has settled
* A 60 ps pulse into op moves the ring off its balanced point, as circuit noise would.
Ikick op 0 pulse(0 300u 4u 10p 10p 60p)

* Time grid for the ring
* Each edge of this source is a breakpoint, so the step stays near 7 ps while the ring runs and the ramp keeps its 5 ns step.
Vgrid grid 0 pulse(0 1m 4u 7p 7p 7p 28p)
Rgrid grid 0 1meg

.control
set num_threads=1
set devicelimits_plots = ( )

* Ramp setup 1 in 10 us
* The ring is left out because 5 us of it at a 7 ps step would cost over an hour.
echo "railramp: 10 us ramp, bias, regulator and the VDDA blocks with a resistive ring"

* Move the kick, the time grid and REF's edges past the end of this run
alter @ikick[pulse] = [ 0 300u 20u 10p 10p 60p ]
alter @vgrid[pulse] = [ 0 1m 20u 7p 7p 7p 28p ]
alter @vref2[pwl] = [ 0 0 1 0 ]
tran 10n 16u 0 10n
set devicelimits_plots = ( $devicelimits_plots $curplot )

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
meas tran vbg_end find v(vbg1) at=15.99u
let ebg = abs(v(vbg1)/vbg_end - 1)
meas tran tbg when ebg=0.01 cross=last
let wait = (tbg - t95)*1e6
if wait < 0
  let wait = 0
end
echo vbg_settle_10us_us = $&wait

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

* Hold setup 1 at 0 V and restore the kick, the grid and REF
alter @vdda1[pwl] = [ 0 0 1 0 ]
alter @vddd1[pwl] = [ 0 0 1 0 ]
alter @ikick[pulse] = [ 0 300u 4u 10p 10p 60p ]
alter @vgrid[pulse] = [ 0 1m 4u 7p 7p 7p 28p ]
alter @vref2[pwl] = [ 0 0 4.004u 0 4.0043u 1.2 4.012u 1.2 4.0123u 0 ]

* Ramp setup 2 in 1 ns and 100 ns
foreach ramp 1ns 100ns
  if $ramp = 1ns
    set tramp = 1e-9
  else
    set tramp = 1e-7
  end
  let tup = 10n + $tramp
  alter @vdda2[pwl] = [ 0 0 10n 0 $&tup $&vddc ]
  alter @vddd2[pwl] = [ 0 0 10n 0 $&tup $&vdddc ]
  echo "railramp: $ramp ramp, bias, regulator, ring and the VDDA blocks"
  tran 1n 4.02u 0 5n
  set devicelimits_plots = ( $devicelimits_plots $curplot )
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
  meas tran vbg_end find v(vbg2) at=3.99u
  let ebg = abs(v(vbg2)/vbg_end - 1)
  meas tran tbg when ebg=0.01 cross=last from=0 to=3.99u
  let wait = (tbg - t95)*1e6
  if wait < 0
    let wait = 0
  end
  echo vbg_settle_{$ramp}_us = $&wait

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

* Measure device voltages over the three ramps
* The device list comes from this deck as ngspice reads it. The lines go to their own file,
* which the bench's post step reads, and source comes last because it loads a circuit of its own.
shell rm -f devicelimits.cir devicelimits.log
shell PYTHONPATH=$ROOT $ROOT/build/venv/bin/python -m model.devicelimits script run.sp --out devicelimits.cir
source devicelimits.cir > devicelimits.log
.endc
.end
