ring, vtoi and ring buffer on a fixed supply
.param vreg=1.8

* Supplies and bias
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREG vreg 0 {vreg}
Xbias vdda 0 vbg vpre ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_pre ib_cp ib_out bias

* Terminate the bias outputs of absent blocks in their own diodes
XQreg ib_reg ib_reg 0 0 npn13G2 Nx=1
XQref ib_ref ib_ref 0 0 npn13G2 Nx=1
XQdtc ib_dtc ib_dtc 0 0 npn13G2 Nx=1
XQgm ib_gm ib_gm 0 0 npn13G2 Nx=1
XQpre ib_pre ib_pre 0 0 npn13G2 Nx=1
XQcp ib_cp ib_cp 0 0 npn13G2 Nx=1
XQout ib_out ib_out 0 0 npn13G2 Nx=1

* Control voltage and band 12 through a 2 kOhm source
Vctl vctrl 0 dc 1.0 ac 1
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

* Oscillator
* The 0 V source only reads itune
Xvtoi vdda 0 vctrl ib_vtoi itune vtoi
Vitune itune itune_in 0
Xring vreg 0 itune_in ib_ptat b0 b1 b2 b3 b4 op on ring
Xbuf vreg 0 op on ib_rbuf ap an sp sn ringbuf

* Ring buffer loads, 100 fF a side on each branch
XCap ap 0 cap_cmim w=8.16u l=8.16u
XCan an 0 cap_cmim w=8.16u l=8.16u
XCsp sp 0 cap_cmim w=8.16u l=8.16u
XCsn sn 0 cap_cmim w=8.16u l=8.16u

* Start-up kick
Ikick op 0 pulse(0 300u 20p 10p 10p 60p)

* Start the operating point with gmin stepping, because plain Newton never converges on these blocks
.option noopiter
.control
set num_threads=1

* Terminals of the npn13G2 and thin-oxide devices of ring and ring buffer
set npn_name = ( xring.xqd xring.xqpd xring.xq1p xring.xq1n xring.xqt1 xring.xqp1 xring.xq2p xring.xq2n
+ xring.xqt2 xring.xqp2 xring.xq3p xring.xq3n xring.xqt3 xring.xqp3 xring.xqy1ap xring.xqy1an xring.xqyt1a
+ xring.xqy1bp xring.xqy1bn xring.xqyt1b xring.xqy2ap xring.xqy2an xring.xqyt2a xring.xqy2bp xring.xqy2bn
+ xring.xqyt2b xbuf.xqd xbuf.xqap xbuf.xqan xbuf.xqta xbuf.xqbp xbuf.xqbn xbuf.xqtb )
set npn_c = ( itune_in ib_ptat xring.o1p xring.o1n xring.t1 xring.t1 xring.o2p xring.o2n xring.t2 xring.t2 op
+ on xring.t3 xring.t3 vreg vreg xring.y1a vreg vreg xring.y1b vreg vreg xring.y2a vreg vreg xring.y2b ib_rbuf
+ an ap xbuf.ta sn sp xbuf.tb )
set npn_b = ( xring.hb xring.hp op on xring.hb xring.hp xring.o1p xring.o1n xring.hb xring.hp xring.o2p
+ xring.o2n xring.hb xring.hp xring.o1p xring.o1n xring.hp xring.o1p xring.o1n xring.hp xring.o2p xring.o2n
+ xring.hp xring.o2p xring.o2n xring.hp xbuf.hb op on xbuf.hb op on xbuf.hb )
set npn_e = ( xring.ed xring.epd xring.t1 xring.t1 xring.et1 xring.ep1 xring.t2 xring.t2 xring.et2 xring.ep2
+ xring.t3 xring.t3 xring.et3 xring.ep3 xring.y1a xring.y1a xring.ey1a xring.y1b xring.y1b xring.ey1b
+ xring.y2a xring.y2a xring.ey2a xring.y2b xring.y2b xring.ey2b xbuf.ed xbuf.ta xbuf.ta xbuf.eta xbuf.tb
+ xbuf.tb xbuf.etb )
set lv_name = ( xring.xmh xring.xmh xring.xmh xring.xmh xring.xmh xring.xmh xring.xmhp xring.xmhp xring.xmhp
+ xring.xmhp xring.xmhp xring.xmhp xring.xmbo1p0 xring.xmbo1p0 xring.xmbo1p0 xring.xmbo1p1 xring.xmbo1p1
+ xring.xmbo1p1 xring.xmbo1p2 xring.xmbo1p2 xring.xmbo1p2 xring.xmbo1p3 xring.xmbo1p3 xring.xmbo1p3
+ xring.xmbo1p4 xring.xmbo1p4 xring.xmbo1p4 xring.xmbo1n0 xring.xmbo1n0 xring.xmbo1n0 xring.xmbo1n1
+ xring.xmbo1n1 xring.xmbo1n1 xring.xmbo1n2 xring.xmbo1n2 xring.xmbo1n2 xring.xmbo1n3 xring.xmbo1n3
+ xring.xmbo1n3 xring.xmbo1n4 xring.xmbo1n4 xring.xmbo1n4 xring.xmbo2p0 xring.xmbo2p0 xring.xmbo2p0
+ xring.xmbo2p1 xring.xmbo2p1 xring.xmbo2p1 xring.xmbo2p2 xring.xmbo2p2 xring.xmbo2p2 xring.xmbo2p3
+ xring.xmbo2p3 xring.xmbo2p3 xring.xmbo2p4 xring.xmbo2p4 xring.xmbo2p4 xring.xmbo2n0 xring.xmbo2n0
+ xring.xmbo2n0 xring.xmbo2n1 xring.xmbo2n1 xring.xmbo2n1 xring.xmbo2n2 xring.xmbo2n2 xring.xmbo2n2
+ xring.xmbo2n3 xring.xmbo2n3 xring.xmbo2n3 xring.xmbo2n4 xring.xmbo2n4 xring.xmbo2n4 xring.xmbop0
+ xring.xmbop0 xring.xmbop0 xring.xmbop1 xring.xmbop1 xring.xmbop1 xring.xmbop2 xring.xmbop2 xring.xmbop2
+ xring.xmbop3 xring.xmbop3 xring.xmbop3 xring.xmbop4 xring.xmbop4 xring.xmbop4 xring.xmbon0 xring.xmbon0
+ xring.xmbon0 xring.xmbon1 xring.xmbon1 xring.xmbon1 xring.xmbon2 xring.xmbon2 xring.xmbon2 xring.xmbon3
+ xring.xmbon3 xring.xmbon3 xring.xmbon4 xring.xmbon4 xring.xmbon4 xbuf.xmh xbuf.xmh xbuf.xmh xbuf.xmh
+ xbuf.xmh xbuf.xmh )
set lv_a = ( xring.dh xring.dh xring.dh itune_in itune_in xring.hb xring.dh xring.dh xring.dh ib_ptat ib_ptat
+ xring.hp xring.xo1p0 xring.xo1p0 b0 xring.xo1p1 xring.xo1p1 b1 xring.xo1p2 xring.xo1p2 b2 xring.xo1p3
+ xring.xo1p3 b3 xring.xo1p4 xring.xo1p4 b4 xring.xo1n0 xring.xo1n0 b0 xring.xo1n1 xring.xo1n1 b1 xring.xo1n2
+ xring.xo1n2 b2 xring.xo1n3 xring.xo1n3 b3 xring.xo1n4 xring.xo1n4 b4 xring.xo2p0 xring.xo2p0 b0 xring.xo2p1
+ xring.xo2p1 b1 xring.xo2p2 xring.xo2p2 b2 xring.xo2p3 xring.xo2p3 b3 xring.xo2p4 xring.xo2p4 b4 xring.xo2n0
+ xring.xo2n0 b0 xring.xo2n1 xring.xo2n1 b1 xring.xo2n2 xring.xo2n2 b2 xring.xo2n3 xring.xo2n3 b3 xring.xo2n4
+ xring.xo2n4 b4 xring.xop0 xring.xop0 b0 xring.xop1 xring.xop1 b1 xring.xop2 xring.xop2 b2 xring.xop3
+ xring.xop3 b3 xring.xop4 xring.xop4 b4 xring.xon0 xring.xon0 b0 xring.xon1 xring.xon1 b1 xring.xon2
+ xring.xon2 b2 xring.xon3 xring.xon3 b3 xring.xon4 xring.xon4 b4 xbuf.dh xbuf.dh xbuf.dh ib_rbuf ib_rbuf
+ xbuf.hb )
set lv_b = ( itune_in xring.hb vss0 xring.hb vss0 vss0 ib_ptat xring.hp vss0 xring.hp vss0 vss0 b0 vss0 vss0
+ b1 vss0 vss0 b2 vss0 vss0 b3 vss0 vss0 b4 vss0 vss0 b0 vss0 vss0 b1 vss0 vss0 b2 vss0 vss0 b3 vss0 vss0 b4
+ vss0 vss0 b0 vss0 vss0 b1 vss0 vss0 b2 vss0 vss0 b3 vss0 vss0 b4 vss0 vss0 b0 vss0 vss0 b1 vss0 vss0 b2 vss0
+ vss0 b3 vss0 vss0 b4 vss0 vss0 b0 vss0 vss0 b1 vss0 vss0 b2 vss0 vss0 b3 vss0 vss0 b4 vss0 vss0 b0 vss0 vss0
+ b1 vss0 vss0 b2 vss0 vss0 b3 vss0 vss0 b4 vss0 vss0 ib_rbuf xbuf.hb vss0 xbuf.hb vss0 vss0 )

* Transfer of vtoi and the room left to its follower source
dc vctl 0.4 1.6 0.2
let itune_ua = 1e6*i(vitune)
let vsweep = v(vctrl)
let room = v(vdda) - v(xvtoi.s)
echo vtoi_table vctrl_v itune_ua xmp1_vsd_v
let k = 0
while k < 7
  let vk = vsweep[k]
  let ik = itune_ua[k]
  let rk = room[k]
  echo vtoi_table $&vk $&ik $&rk
  let k = k + 1
end
let ilow = itune_ua[0]
let ihigh = itune_ua[6]
let rlow = room[0]
let rhigh = room[6]
echo itune_low_ua = $&ilow
echo itune_high_ua = $&ihigh
echo xmp1_vsd_low_v = $&rlow
echo xmp1_vsd_high_v = $&rhigh
destroy all

* Pole of itune against vctrl at 1.0 V
ac dec 40 1e5 1e10
let gain = abs(i(vitune))
let gain0 = gain[0]
meas ac fpole when gain=0.7071*gain0 fall=1
let vtoi_pole_mhz = fpole/1e6
echo vtoi_pole_mhz = $&vtoi_pole_mhz
destroy all

* Runs at band 12, the last three for supply and temperature
set run_vctrl = ( 0.4 0.6 1.0 1.4 1.6 1.0 1.0 1.0 )
set run_vreg = ( 1.8 1.8 1.8 1.8 1.8 1.85 1.8 1.8 )
set run_temp = ( 0 0 0 0 0 0 -40 125 )
set run_tset = ( 0 0 0 0 0 0 1 1 )
set vce_max = -1e9
set vce_dev = none
set vbr_max = -1e9
set vbr_dev = none
set lv_max = -1e9
set lv_dev = none
let runf = vector(8)
let runs = vector(8)
echo ring_table vctrl_v vreg_v f_ghz swing_v
let r = 0
while r < 8
  let r = r + 1
  set rx = "$&r"
  set vc = $run_vctrl[$rx]
  set vr = $run_vreg[$rx]
  set tc = $run_temp[$rx]
  set tf = $run_tset[$rx]
  alter vctl dc = $vc
  alter vreg = $vr
  if $tf > 0
    option temp = $tc
  end
  tran 7p 7n
  let vd = v(op) - v(on)
  meas tran tper trig vd val=0 rise=1 td=4.5n targ vd val=0 rise=5 td=4.5n
  meas tran dmax max vd from=4.5n to=7n
  meas tran dmin min vd from=4.5n to=7n
  let fghz = 4e-9/tper
  let swing = dmax - dmin
  echo ring_table $vc $vr $&fghz $&swing
  set rf = "$&fghz"
  set rs = "$&swing"

  * Nominal point figures
  if r = 3
    meas tran rmax max v(op) from=4.5n to=7n
    meas tran rmin min v(op) from=4.5n to=7n
    meas tran amax max v(ap) from=4.5n to=7n
    meas tran amin min v(ap) from=4.5n to=7n
    meas tran bmax max v(sp) from=4.5n to=7n
    meas tran bmin min v(sp) from=4.5n to=7n
    meas tran acm avg v(ap) from=4.5n to=7n
    meas tran bcm avg v(sp) from=4.5n to=7n
    meas tran ireg avg i(VREG) from=4.5n to=7n
    meas tran idda avg i(VDDA) from=4.5n to=7n
    let amp_ring_mv = 1000*(rmax - rmin)
    let amp_a_mv = 1000*(amax - amin)
    let amp_b_mv = 1000*(bmax - bmin)
    let vreg_ma = -1000*ireg
    let vdda_ma = -1000*idda
    echo amp_ring_mv = $&amp_ring_mv
    echo amp_a_mv = $&amp_a_mv
    echo amp_b_mv = $&amp_b_mv
    echo cm_a_v = $&acm
    echo cm_b_v = $&bcm
    echo vreg_ma = $&vreg_ma
    echo vdda_ma = $&vdda_ma
  end

  * Largest VCE and reverse VBE of every npn13G2
  let m = 0
  while m < $#npn_name
    let m = m + 1
    set mx = "$&m"
    set nc = $npn_c[$mx]
    set nb = $npn_b[$mx]
    set ne = $npn_e[$mx]
    let vce = 1e9
    let vce = vecmax(v($nc) - v($ne))
    if vce > $vce_max
      set vce_max = "$&vce"
      set vce_dev = $npn_name[$mx]
    end
    let vbr = 1e9
    let vbr = vecmax(v($ne) - v($nb))
    if vbr > $vbr_max
      set vbr_max = "$&vbr"
      set vbr_dev = $npn_name[$mx]
    end
  end

  * Largest voltage across any terminal pair of every thin-oxide MOS
  let vss0 = 0*vd
  let m = 0
  while m < $#lv_name
    let m = m + 1
    set mx = "$&m"
    set na = $lv_a[$mx]
    set nb = $lv_b[$mx]
    let vlv = 1e9
    let vlv = vecmax(abs(v($na) - v($nb)))
    if vlv > $lv_max
      set lv_max = "$&vlv"
      set lv_dev = "$lv_name[$mx] $na $nb"
    end
  end

  setplot const
  let runf[r-1] = $rf
  let runs[r-1] = $rs
  destroy all
end

* Gain, swing, supply and drift at band 12
let f_ghz = runf[2]
let swing_low_v = runs[0]
let swing_high_v = runs[4]
let kv_low_mhz_per_v = 1000*(runf[1] - runf[0])/0.2
let kv_high_mhz_per_v = 1000*(runf[4] - runf[3])/0.2
let ksup_mhz_per_v = 1000*(runf[5] - runf[2])/0.05
let drift_ppm_per_k = 1e6*(runf[7] - runf[6])/(runf[2]*165)
let f_cold_ghz = runf[6]
let f_hot_ghz = runf[7]
echo f_ghz = $&f_ghz
echo swing_low_v = $&swing_low_v
echo swing_high_v = $&swing_high_v
echo kv_low_mhz_per_v = $&kv_low_mhz_per_v
echo kv_high_mhz_per_v = $&kv_high_mhz_per_v
echo ksup_mhz_per_v = $&ksup_mhz_per_v
echo f_cold_ghz = $&f_cold_ghz
echo f_hot_ghz = $&f_hot_ghz
echo drift_ppm_per_k = $&drift_ppm_per_k

* Device maxima over every transient
echo vce_max_v = $vce_max
echo vce_max_device: $vce_dev
echo vbe_rev_max_v = $vbr_max
echo vbe_rev_max_device: $vbr_dev
echo vcev_max: no npn13G2v in ring, vtoi or ring buffer
echo lv_max_v = $lv_max
echo lv_max_device: $lv_dev
.endc
.end
