ring oscillator band sweep with regulator, bias, vtoi and ring buffer

* Supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* Bias and regulator
Xbias vdda 0 vbg vpre ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_pre ib_cp ib_out bias
Xreg vdda 0 vbg ib_reg vreg regulator

* Terminate the bias outputs of absent blocks in their own diodes
XQref ib_ref ib_ref 0 0 npn13G2 Nx=1
XQdtc ib_dtc ib_dtc 0 0 npn13G2 Nx=1
XQgm ib_gm ib_gm 0 0 npn13G2 Nx=1
XQpre ib_pre ib_pre 0 0 npn13G2 Nx=1
XQcp ib_cp ib_cp 0 0 npn13G2 Nx=1
XQout ib_out ib_out 0 0 npn13G2 Nx=1

* Control voltage
Vctl vctrl 0 0.4

* Band code through a 2 kOhm source
Vc0 i0 0 0
Vc1 i1 0 0
Vc2 i2 0 0
Vc3 i3 0 0
Vc4 i4 0 0
XRc0 i0 b0 0 rppd w=0.5u l=3.6u
XRc1 i1 b1 0 rppd w=0.5u l=3.6u
XRc2 i2 b2 0 rppd w=0.5u l=3.6u
XRc3 i3 b3 0 rppd w=0.5u l=3.6u
XRc4 i4 b4 0 rppd w=0.5u l=3.6u

* Oscillator
Xvtoi vdda 0 vctrl ib_vtoi itune vtoi
Xring vreg 0 itune ib_ptat b0 b1 b2 b3 b4 op on ring
Xbuf vreg 0 op on ib_rbuf ap an sp sn ringbuf

* Branch A load, prescaler and output buffer inputs
XCap ap 0 cap_cmim w=8.16u l=8.16u
XCan an 0 cap_cmim w=8.16u l=8.16u

* Branch B load, sampler coupling and switches
XCsp sp 0 cap_cmim w=8.16u l=8.16u
XCsn sn 0 cap_cmim w=8.16u l=8.16u

* Start-up kick
* A 60 ps pulse into op starts the ring from its balanced operating point
Ikick op 0 pulse(0 300u 20p 10p 10p 60p)

* Start the operating point with gmin stepping, because plain Newton never converges on these blocks
.option noopiter
.control
set num_threads=1
let flo = vector(32)
let fhi = vector(32)
let alo = vector(32)
let ahi = vector(32)
let blo = vector(32)
let bhi = vector(32)
let dlo = vector(32)
let dhi = vector(32)

* Terminals of the npn13G2 and thin-oxide devices of ring and ring buffer
set npn_name = ( xring.xqd xring.xqpd xring.xq1p xring.xq1n xring.xqt1 xring.xqp1 xring.xq2p xring.xq2n
+ xring.xqt2 xring.xqp2 xring.xq3p xring.xq3n xring.xqt3 xring.xqp3 xring.xqy1ap xring.xqy1an xring.xqyt1a
+ xring.xqy1bp xring.xqy1bn xring.xqyt1b xring.xqy2ap xring.xqy2an xring.xqyt2a xring.xqy2bp xring.xqy2bn
+ xring.xqyt2b xbuf.xqd xbuf.xqap xbuf.xqan xbuf.xqta xbuf.xqbp xbuf.xqbn xbuf.xqtb )
set npn_c = ( itune ib_ptat xring.o1p xring.o1n xring.t1 xring.t1 xring.o2p xring.o2n xring.t2 xring.t2 op on
+ xring.t3 xring.t3 vreg vreg xring.y1a vreg vreg xring.y1b vreg vreg xring.y2a vreg vreg xring.y2b ib_rbuf an
+ ap xbuf.ta sn sp xbuf.tb )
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
set lv_a = ( xring.dh xring.dh xring.dh itune itune xring.hb xring.dh xring.dh xring.dh ib_ptat ib_ptat
+ xring.hp xring.xo1p0 xring.xo1p0 b0 xring.xo1p1 xring.xo1p1 b1 xring.xo1p2 xring.xo1p2 b2 xring.xo1p3
+ xring.xo1p3 b3 xring.xo1p4 xring.xo1p4 b4 xring.xo1n0 xring.xo1n0 b0 xring.xo1n1 xring.xo1n1 b1 xring.xo1n2
+ xring.xo1n2 b2 xring.xo1n3 xring.xo1n3 b3 xring.xo1n4 xring.xo1n4 b4 xring.xo2p0 xring.xo2p0 b0 xring.xo2p1
+ xring.xo2p1 b1 xring.xo2p2 xring.xo2p2 b2 xring.xo2p3 xring.xo2p3 b3 xring.xo2p4 xring.xo2p4 b4 xring.xo2n0
+ xring.xo2n0 b0 xring.xo2n1 xring.xo2n1 b1 xring.xo2n2 xring.xo2n2 b2 xring.xo2n3 xring.xo2n3 b3 xring.xo2n4
+ xring.xo2n4 b4 xring.xop0 xring.xop0 b0 xring.xop1 xring.xop1 b1 xring.xop2 xring.xop2 b2 xring.xop3
+ xring.xop3 b3 xring.xop4 xring.xop4 b4 xring.xon0 xring.xon0 b0 xring.xon1 xring.xon1 b1 xring.xon2
+ xring.xon2 b2 xring.xon3 xring.xon3 b3 xring.xon4 xring.xon4 b4 xbuf.dh xbuf.dh xbuf.dh ib_rbuf ib_rbuf
+ xbuf.hb )
set lv_b = ( itune xring.hb vss0 xring.hb vss0 vss0 ib_ptat xring.hp vss0 xring.hp vss0 vss0 b0 vss0 vss0 b1
+ vss0 vss0 b2 vss0 vss0 b3 vss0 vss0 b4 vss0 vss0 b0 vss0 vss0 b1 vss0 vss0 b2 vss0 vss0 b3 vss0 vss0 b4 vss0
+ vss0 b0 vss0 vss0 b1 vss0 vss0 b2 vss0 vss0 b3 vss0 vss0 b4 vss0 vss0 b0 vss0 vss0 b1 vss0 vss0 b2 vss0 vss0
+ b3 vss0 vss0 b4 vss0 vss0 b0 vss0 vss0 b1 vss0 vss0 b2 vss0 vss0 b3 vss0 vss0 b4 vss0 vss0 b0 vss0 vss0 b1
+ vss0 vss0 b2 vss0 vss0 b3 vss0 vss0 b4 vss0 vss0 ib_rbuf xbuf.hb vss0 xbuf.hb vss0 vss0 )
set vce_max = -1e9
set vce_dev = none
set vbr_max = -1e9
set vbr_dev = none
set lv_max = -1e9
set lv_dev = none

* Logic level of the band code
op
let vdig = v(vddd)
set vdig = "$&vdig"
destroy all

* Find the top band's period, so every run can be sized in ring cycles
tran 7p 2.8n
let vd = v(op) - v(on)
meas tran tfirst trig vd val=0 rise=1 td=1n targ vd val=0 rise=4 td=1n
let pfirst = tfirst/3
set pval = "$&pfirst"
setplot const
let per = $pval
destroy all

* Sweep every band at both ends of the span
echo band_table code vctrl f_ghz amp_a_v amp_b_v swing_v
let code = 0
while code < 32
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  alter vc0 = $&bit0*$vdig
  alter vc1 = $&bit1*$vdig
  alter vc2 = $&bit2*$vdig
  alter vc3 = $&bit3*$vdig
  alter vc4 = $&bit4*$vdig
  let tstep = per/35
  let tstop = 9*per
  let td = 4*per
  foreach vend 0.4 1.6
    alter vctl = $vend
    tran $&tstep $&tstop
    let vd = v(op) - v(on)
    meas tran tper trig vd val=0 rise=1 td=$&td targ vd val=0 rise=4 td=$&td
    meas tran amax max v(ap) from=$&td to=$&tstop
    meas tran amin min v(ap) from=$&td to=$&tstop
    meas tran bmax max v(sp) from=$&td to=$&tstop
    meas tran bmin min v(sp) from=$&td to=$&tstop
    meas tran dmax max vd from=$&td to=$&tstop
    meas tran dmin min vd from=$&td to=$&tstop
    let fghz = 3e-9/tper
    let aswing = amax - amin
    let bswing = bmax - bmin
    let dswing = dmax - dmin
    let pnext = tper/3
    set r0 = "$&fghz"
    set r1 = "$&aswing"
    set r2 = "$&bswing"
    set r3 = "$&pnext"
    set r4 = "$&dswing"
    setplot const
    echo band_table $&code $vend $r0 $r1 $r2 $r4
    if $vend < 1
      let flo[code] = $r0
      let alo[code] = $r1
      let blo[code] = $r2
      let dlo[code] = $r4
      let per = $r3
    else
      let fhi[code] = $r0
      let ahi[code] = $r1
      let bhi[code] = $r2
      let dhi[code] = $r4
    end
    destroy all
  end
  let code = code + 1
end

* Coverage
let fmin = vecmin(flo)
let fmax = vecmax(fhi)
echo f_min_ghz = $&fmin
echo f_max_ghz = $&fmax

* Least overlap of adjacent bands that touch 2.5 to 3.5 GHz, and the least swing there
let overlap = 100
let ampa = 10
let ampb = 10
let swmin = 10
let k = 0
while k < 32
  let kn = k + 1
  if kn < 32
    if fhi[k] >= 2.5
      if flo[kn] <= 3.5
        let fmeet = (fhi[kn] + flo[k])/2
        let ov = 100*(fhi[kn] - flo[k])/fmeet
        if ov < overlap
          let overlap = ov
        end
      end
    end
  end
  if flo[k] <= 3.5
    if fhi[k] >= 2.5
      if alo[k] < ampa
        let ampa = alo[k]
      end
      if ahi[k] < ampa
        let ampa = ahi[k]
      end
      if blo[k] < ampb
        let ampb = blo[k]
      end
      if bhi[k] < ampb
        let ampb = bhi[k]
      end
      if dlo[k] < swmin
        let swmin = dlo[k]
      end
    end
  end
  let k = k + 1
end
echo overlap_pct = $&overlap
let ampa_mv = 1000*ampa
let ampb_mv = 1000*ampb
echo amp_a_min_mv = $&ampa_mv
echo amp_b_min_mv = $&ampb_mv
echo swing_low_min_v = $&swmin

* Band that puts 3.0375 GHz nearest the middle of its fine range
let ftarget = 3.0375
let best = -1
let dist = 10
let k = 0
while k < 32
  if flo[k] <= ftarget
    if fhi[k] >= ftarget
      let dmid = abs((flo[k] + fhi[k])/2 - ftarget)
      if dmid < dist
        let dist = dmid
        let best = k
      end
    end
  end
  let k = k + 1
end
echo band_3g = $&best

* Tuning curve of that band
if best >= 0
  let code = best
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  alter vc0 = $&bit0*$vdig
  alter vc1 = $&bit1*$vdig
  alter vc2 = $&bit2*$vdig
  alter vc3 = $&bit3*$vdig
  alter vc4 = $&bit4*$vdig
  let per = 1/(1e9*flo[best])
  let tstep = per/35
  let tstop = 9*per
  let td = 4*per
  let fcurve = vector(7)
  let vcurve = vector(7)
  let icurve = vector(7)
  echo tune_table vctrl f_ghz amp_a_v amp_b_v cm_a_v cm_b_v idda_ma swing_v
  let scurve = vector(7)
  let j = 0
  foreach vpoint 0.4 0.6 0.8 1.0 1.2 1.4 1.6
    alter vctl = $vpoint
    tran $&tstep $&tstop
    let vd = v(op) - v(on)
    meas tran tper trig vd val=0 rise=1 td=$&td targ vd val=0 rise=4 td=$&td
    meas tran amax max v(ap) from=$&td to=$&tstop
    meas tran amin min v(ap) from=$&td to=$&tstop
    meas tran bmax max v(sp) from=$&td to=$&tstop
    meas tran bmin min v(sp) from=$&td to=$&tstop
    meas tran acm avg v(ap) from=$&td to=$&tstop
    meas tran bcm avg v(sp) from=$&td to=$&tstop
    meas tran idda avg i(VDDA) from=$&td to=$&tstop
    let fghz = 3e-9/tper
    let aswing = amax - amin
    let bswing = bmax - bmin
    meas tran dmax max vd from=$&td to=$&tstop
    meas tran dmin min vd from=$&td to=$&tstop
    let idda_ma = -1000*idda
    let dswing = dmax - dmin
    set r0 = "$&fghz"
    set r1 = "$&idda_ma"
    set r2 = "$&dswing"
    echo tune_table $vpoint $&fghz $&aswing $&bswing $&acm $&bcm $&idda_ma $&dswing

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
    let scurve[j] = $r2
    let fcurve[j] = $r0
    let vcurve[j] = $vpoint
    let icurve[j] = $r1
    let j = j + 1
    destroy all
  end

  * Gain at both ends of the span
  let kv_low = 1000*(fcurve[1] - fcurve[0])/0.2
  let kv_high = 1000*(fcurve[6] - fcurve[5])/0.2
  echo kv_low_mhz_per_v = $&kv_low
  echo kv_high_mhz_per_v = $&kv_high

  * Control voltage at 3.0375 GHz
  let vlock = 0
  let j = 0
  while j < 6
    let jn = j + 1
    if fcurve[j] <= ftarget
      if fcurve[jn] >= ftarget
        let vlock = vcurve[j] + (ftarget - fcurve[j])*(vcurve[jn] - vcurve[j])/(fcurve[jn] - fcurve[j])
      end
    end
    let j = j + 1
  end
  echo vctrl_3g = $&vlock
  let idda_mid = icurve[3]
  echo idda_ma = $&idda_mid
  let swing_low_v = scurve[0]
  let swing_high_v = scurve[6]
  echo swing_low_v = $&swing_low_v
  echo swing_high_v = $&swing_high_v
end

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
