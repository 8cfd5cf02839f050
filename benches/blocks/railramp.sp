* Rail ramps of bias, regulator and ring

* Rails of the two setups
* Only one setup ramps in a run; the other stays at 0 V, so every run starts from the all-zero operating point of unpowered rails.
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

.control
set num_threads=1
set maxlv = 0

* Ramp bias and regulator in 10 us
* The ring is left out because 5 us of it at T_ring/50 would cost over an hour.
echo "railramp: 10 us ramp, bias and regulator with a resistive load"
tran 10n 16u 0 10n
let t95 = 10n + 0.95*10u
meas tran vreg_end find v(vreg1) at=15.99u > /dev/null
meas tran vbg_end find v(vbg1) at=15.99u > /dev/null
let ereg = abs(v(vreg1)/vreg_end - 1)
let ebg = abs(v(vbg1)/vbg_end - 1)
meas tran treg when ereg=0.01 cross=last > /dev/null
meas tran tbg when ebg=0.01 cross=last > /dev/null
meas tran iload avg i(vdda1) from=15u to=15.99u > /dev/null
let vreg_settle_10us_us = (treg - t95)*1e6
let vbg_settle_10us_us = (tbg - t95)*1e6

* Time the release of the start-up
* su rises once the PTAT copy conducts, so its half-rail crossing marks a running core.
let suhalf = 0.5*vddc
meas tran tsu when v(xbias1.su)=suhalf rise=1 > /dev/null
let startup_fire_10us_us = (tsu - t95)*1e6
print startup_fire_10us_us
let load_ma = v(vreg1)[length(v(vreg1))-1]/0.277
print vreg_settle_10us_us vbg_settle_10us_us vreg_end
alter @vdda1[pwl] = [ 0 0 1 0 ]

* Ramp the whole oscillator in 1 ns and 100 ns
* The ring gets no kick, so it stays at its balanced point and loads VREG with its DC current while the step stays long.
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
  tran 1n 4u 0 5n
  let t95 = 10n + 0.95*$tramp
  meas tran vreg_end find v(vreg2) at=3.99u > /dev/null
  meas tran vbg_end find v(vbg2) at=3.99u > /dev/null
  let ereg = abs(v(vreg2)/vreg_end - 1)
  let ebg = abs(v(vbg2)/vbg_end - 1)
  meas tran treg when ereg=0.01 cross=last > /dev/null
  meas tran tbg when ebg=0.01 cross=last > /dev/null
  let sreg = (treg - t95)*1e6
  let suhalf = 0.5*vddc
  meas tran tsu when v(xbias2.su)=suhalf rise=1 > /dev/null
  let sfire = (tsu - t95)*1e9
  echo startup_fire_{$ramp}_ns = $&sfire
  let sbg = (tbg - t95)*1e6
  echo vreg_settle_{$ramp}_us = $&sreg
  echo vbg_settle_{$ramp}_us = $&sbg
  echo vreg_end_{$ramp}_v = $&vreg_end
  meas tran swing pp v(op) from=3u to=3.99u > /dev/null
  echo ring_pp_{$ramp}_v = $&swing

  * Track the largest thin-oxide terminal voltage
  let lvpair = vecmax(abs(v(vreg2)-v(itune)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vreg2)-v(itune)"
  end
  let lvpair = vecmax(abs(v(vreg2)-v(xring.hb)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vreg2)-v(xring.hb)"
  end
  let lvpair = vecmax(abs(v(vreg2)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vreg2)-0"
  end
  let lvpair = vecmax(abs(v(itune)-v(xring.hb)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(itune)-v(xring.hb)"
  end
  let lvpair = vecmax(abs(v(itune)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(itune)-0"
  end
  let lvpair = vecmax(abs(v(xring.hb)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(xring.hb)-0"
  end
  let lvpair = vecmax(abs(v(vreg2)-v(ib_ptat)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vreg2)-v(ib_ptat)"
  end
  let lvpair = vecmax(abs(v(vreg2)-v(xring.hp)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vreg2)-v(xring.hp)"
  end
  let lvpair = vecmax(abs(v(vreg2)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vreg2)-0"
  end
  let lvpair = vecmax(abs(v(ib_ptat)-v(xring.hp)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(ib_ptat)-v(xring.hp)"
  end
  let lvpair = vecmax(abs(v(ib_ptat)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(ib_ptat)-0"
  end
  let lvpair = vecmax(abs(v(xring.hp)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(xring.hp)-0"
  end
  let lvpair = vecmax(abs(v(vreg2)-v(ib_rbuf)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vreg2)-v(ib_rbuf)"
  end
  let lvpair = vecmax(abs(v(vreg2)-v(xbuf.hb)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vreg2)-v(xbuf.hb)"
  end
  let lvpair = vecmax(abs(v(vreg2)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vreg2)-0"
  end
  let lvpair = vecmax(abs(v(ib_rbuf)-v(xbuf.hb)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(ib_rbuf)-v(xbuf.hb)"
  end
  let lvpair = vecmax(abs(v(ib_rbuf)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(ib_rbuf)-0"
  end
  let lvpair = vecmax(abs(v(xbuf.hb)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(xbuf.hb)-0"
  end
  let lvpair = vecmax(abs(v(vpre2)-v(vddd)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vpre2)-v(vddd)"
  end
  let lvpair = vecmax(abs(v(vpre2)-v(vctrl)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vpre2)-v(vctrl)"
  end
  let lvpair = vecmax(abs(v(vpre2)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vpre2)-0"
  end
  let lvpair = vecmax(abs(v(vddd)-v(vctrl)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vddd)-v(vctrl)"
  end
  let lvpair = vecmax(abs(v(vddd)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vddd)-0"
  end
  let lvpair = vecmax(abs(v(vctrl)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vctrl)-0"
  end
  let lvpair = vecmax(abs(v(vpre2)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vpre2)-0"
  end
  let lvpair = vecmax(abs(v(vpre2)-v(vctrl)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vpre2)-v(vctrl)"
  end
  let lvpair = vecmax(abs(v(vpre2)-v(vddd)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vpre2)-v(vddd)"
  end
  let lvpair = vecmax(abs(0-v(vctrl)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "0-v(vctrl)"
  end
  let lvpair = vecmax(abs(0-v(vddd)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "0-v(vddd)"
  end
  let lvpair = vecmax(abs(v(vctrl)-v(vddd)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
    set lvpair_at = "v(vctrl)-v(vddd)"
  end
end
echo max_lv_v = $maxlv
echo max_lv_pair: $lvpair_at
.endc
.end
