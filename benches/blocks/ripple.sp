* Supply ripple through bias, regulator and V-to-I into the ring

* Split the analog rail by block
* Each rail carries 10 MHz of ripple from 5 ns only when its amplitude is altered from zero.
.csparam vddc={vdd}
Vbias vddb 0 dc {vdd} sin({vdd} 0 10meg 5n)
Vreg vddr 0 dc {vdd} sin({vdd} 0 10meg 5n)
Vvtoi vddv 0 dc {vdd} sin({vdd} 0 10meg 5n)
VDDD vddd 0 {vddd}

* Bias, regulator and V-to-I
Xbias vddb 0 vbg vpre ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_pre ib_cp ib_out bias
Xreg vddr 0 vbg ib_reg vreg regulator
Xvtoi vddv 0 vctrl ib_vtoi itune vtoi

* Terminate the outputs of absent blocks in diodes
XQref ib_ref ib_ref 0 0 npn13G2 Nx=1
XQdtc ib_dtc ib_dtc 0 0 npn13G2 Nx=1
XQgm ib_gm ib_gm 0 0 npn13G2 Nx=1
XQpre ib_pre ib_pre 0 0 npn13G2 Nx=1
XQcp ib_cp ib_cp 0 0 npn13G2 Nx=1
XQout ib_out ib_out 0 0 npn13G2 Nx=1
XRpre vpre 0 0 rppd w=1u l=48.3u

* Hold the control voltage on the loop filter
Vctl vset 0 dc 1.0 ac 1
XRset vset vctrl 0 rppd w=0.5u l=96u
XRz vctrl vz 0 rppd w=1u l=23u
XC1 vz 0 cap_cmim w=152.8u l=152.8u
XC2 vctrl 0 cap_cmim w=40.8u l=40.8u

* Band 12 through 2 kOhm
Vc0 i0 0 0
Vc1 i1 0 0
Vc2 i2 0 {vddd}
Vc3 i3 0 {vddd}
Vc4 i4 0 0
XRc0 i0 b0 0 rppd w=0.5u l=3.6u
XRc1 i1 b1 0 rppd w=0.5u l=3.6u
XRc2 i2 b2 0 rppd w=0.5u l=3.6u
XRc3 i3 b3 0 rppd w=0.5u l=3.6u
XRc4 i4 b4 0 rppd w=0.5u l=3.6u

* Ring and ring buffer with 100 fF a side
* The 0 V source only reads itune
Vit itune itune_in 0
Xring vreg 0 itune_in ib_ptat b0 b1 b2 b3 b4 op on ring
Xbuf vreg 0 op on ib_rbuf ap an sp sn ringbuf
XCap ap 0 cap_cmim w=8.16u l=8.16u
XCan an 0 cap_cmim w=8.16u l=8.16u
XCsp sp 0 cap_cmim w=8.16u l=8.16u
XCsn sn 0 cap_cmim w=8.16u l=8.16u

* Kick the ring out of its balanced point
Ikick op 0 pulse(0 300u 20p 10p 10p 60p)

.option noopiter
.control
set num_threads=1
echo "ripple: operating point"
op
let vreg_v = v(vreg)
print vreg_v

* Sweep the V-to-I over the filter span
echo "ripple: V-to-I transfer and bandwidth"
dc vctl 0.4 1.6 0.2
let itune_ua = 1e6*i(vit)
let span = v(vctrl)
let k = 0
while k < 7
  let vk = span[k]
  let ik = itune_ua[k]
  echo vtoi_table $&vk $&ik
  let k = k + 1
end
let slope_low = (itune_ua[1] - itune_ua[0])/0.2
let slope_high = (itune_ua[6] - itune_ua[5])/0.2
echo vtoi_slope_low_ua_per_v = $&slope_low
echo vtoi_slope_high_ua_per_v = $&slope_high

* Find the V-to-I pole from vctrl to itune
ac dec 20 1meg 2g
let gvi = abs(i(vit)/v(vctrl))
let g3db = gvi[0]/sqrt(2)
meas ac vtoi_pole_hz when gvi=g3db fall=1
let vtoi_pole_mhz = vtoi_pole_hz/1e6
print vtoi_pole_mhz

* Run a quiet run and the four splits
* Each run takes the edge times of one ripple period from 8 ns. A split subtracts the quiet run's edge times edge by edge, because the ring and VREG are still settling from the kick, then removes the mean period between the end edges and reports the rest pk-pk. The quiet run reports its own raw figure as the floor without that subtraction.
set maxlv = 0
foreach split 5 1 2 3 4
  if $split = 5
    set label = none
  end
  if $split = 1
    set label = all
    alter @vbias[sin] = [ $&vddc 10m 10meg 5n ]
    alter @vreg[sin] = [ $&vddc 10m 10meg 5n ]
    alter @vvtoi[sin] = [ $&vddc 10m 10meg 5n ]
  end
  if $split = 2
    set label = bias
    alter @vreg[sin] = [ $&vddc 0 10meg 5n ]
    alter @vvtoi[sin] = [ $&vddc 0 10meg 5n ]
  end
  if $split = 3
    set label = reg
    alter @vbias[sin] = [ $&vddc 0 10meg 5n ]
    alter @vreg[sin] = [ $&vddc 10m 10meg 5n ]
  end
  if $split = 4
    set label = vtoi
    alter @vreg[sin] = [ $&vddc 0 10meg 5n ]
    alter @vvtoi[sin] = [ $&vddc 10m 10meg 5n ]
  end
  echo "ripple: $label on the rippled rail"
  tran 5p 109n 0 5p

  * Collect the rising edges
  let vd = v(op) - v(on)
  meas tran tfirst when vd=0 rise=1 td=8n > /dev/null
  meas tran tlast when vd=0 fall=1 td=107n > /dev/null
  let nedge = 0
  let tk = tfirst
  let tedge = vector(1000)
  while tk < tlast
    let tedge[nedge] = tk
    let nedge = nedge + 1
    meas tran tnext when vd=0 rise=1 td=$&tk+10p > /dev/null
    let tk = tnext
    if nedge > 998
      break
    end
  end

  * Subtract the quiet run and remove the mean period
  let tper = (tedge[nedge-1] - tedge[0])/(nedge - 1)
  let tref = vector(1000)*0
  let nuse = nedge
  if $split < 5
    let tref = tran1.tedge
    if tran1.nedge < nuse
      let nuse = tran1.nedge
    end
  end
  let dlast = tedge[nuse-1] - tref[nuse-1]
  let dfirst = tedge[0] - tref[0]
  let dper = (dlast - dfirst)/(nuse - 1)
  let emax = 0
  let emin = 0
  let k = 0
  while k < nuse
    let err = tedge[k] - tref[k] - dfirst - k*dper
    if err > emax
      let emax = err
    end
    if err < emin
      let emin = err
    end
    let k = k + 1
  end
  let pkpk = (emax - emin)*1e12

  * Take the 10 MHz amplitude of VREG
  let wsin = v(vreg)*sin(2*pi*1e7*(time - 5n))
  let wcos = v(vreg)*cos(2*pi*1e7*(time - 5n))
  meas tran ssum integ wsin from=8n to=108n > /dev/null
  meas tran csum integ wcos from=8n to=108n > /dev/null
  let vamp = 2e3*sqrt(ssum^2 + csum^2)/100n
  if $split < 5
    let vamp = 2e3*sqrt((ssum - tran1.ssum)^2 + (csum - tran1.csum)^2)/100n
  end
  let fring = 1e-9/tper
  echo ripple_{$label}_ps = $&pkpk
  echo vreg_{$label}_mv = $&vamp
  echo ring_{$label}_ghz = $&fring

  * Track the thin-oxide followers of ring and ring buffer
  let lvpair = vecmax(abs(v(vreg)-v(itune)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
  end
  let lvpair = vecmax(abs(v(vreg)-v(xring.hb)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
  end
  let lvpair = vecmax(abs(v(vreg)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
  end
  let lvpair = vecmax(abs(v(itune)-v(xring.hb)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
  end
  let lvpair = vecmax(abs(v(itune)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
  end
  let lvpair = vecmax(abs(v(xring.hb)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
  end
  let lvpair = vecmax(abs(v(vreg)-v(ib_ptat)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
  end
  let lvpair = vecmax(abs(v(vreg)-v(xring.hp)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
  end
  let lvpair = vecmax(abs(v(vreg)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
  end
  let lvpair = vecmax(abs(v(ib_ptat)-v(xring.hp)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
  end
  let lvpair = vecmax(abs(v(ib_ptat)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
  end
  let lvpair = vecmax(abs(v(xring.hp)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
  end
  let lvpair = vecmax(abs(v(vreg)-v(ib_rbuf)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
  end
  let lvpair = vecmax(abs(v(vreg)-v(xbuf.hb)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
  end
  let lvpair = vecmax(abs(v(vreg)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
  end
  let lvpair = vecmax(abs(v(ib_rbuf)-v(xbuf.hb)))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
  end
  let lvpair = vecmax(abs(v(ib_rbuf)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
  end
  let lvpair = vecmax(abs(v(xbuf.hb)-0))
  if lvpair > $maxlv
    set maxlv = "$&lvpair"
  end
end
echo max_lv_v = $maxlv
.endc
.end
