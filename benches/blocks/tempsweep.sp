ring band held across the temperature range
.param ftarget=3.0375e9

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
Vctl vctrl 0 1.0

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
let ft = 3.0375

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

* Take the logic level of the band code
op
let vdig = v(vddd)
set vdig = "$&vdig"
destroy all

* Pick the band at one end of the range and hold it at the other
* The pick follows the band search: the filter sits at its 1.0 V preset, and the band whose frequency there is nearest the channel wins.
foreach tpick -40 125
  if $tpick < 0
    set direction = warming
    set tfar = 125
  else
    set direction = cooling
    set tfar = -40
  end
  echo "tempsweep: $direction, band picked at $tpick C, held at $tfar C"
  option temp = $tpick
  alter vctl = 1.0

  * Search the band code, frequency falling with the code
  let lo = -1
  let hi = 32
  let flo_band = 0
  let fhi_band = 0
  let steps = 0
  while hi - lo > 1
    let code = floor((lo + hi)/2)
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
    let tper = 0
    tran 7p 4.5n
    let vd = v(op) - v(on)
    meas tran tper trig vd val=0 rise=1 td=2n targ vd val=0 rise=5 td=2n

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

    let fnow = 0
    if tper > 0
      let fnow = 4e-9/tper
    end
    set fnow = "$&fnow"
    set code = "$&code"
    destroy all
    echo "tempsweep: search band $code at 1.0 V, $fnow GHz"
    if $fnow > ft
      let lo = $code
      let flo_band = $fnow
    else
      let hi = $code
      let fhi_band = $fnow
    end
    let steps = steps + 1
  end

  * Take the nearer of the two bands around the channel
  let band = hi
  if lo >= 0
    if hi > 31
      let band = lo
    else
      if flo_band - ft < ft - fhi_band
        let band = lo
      end
    end
  end
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8) - 2*floor(band/16)
  let bit4 = floor(band/16)
  alter vc0 = $&bit0*$vdig
  alter vc1 = $&bit1*$vdig
  alter vc2 = $&bit2*$vdig
  alter vc3 = $&bit3*$vdig
  alter vc4 = $&bit4*$vdig
  echo {$direction}_band = $&band

  * Sweep the fine range at both temperatures
  let fgrid = vector(6)
  let k = 0
  foreach tnow $tpick $tfar
    option temp = $tnow
    foreach vpoint 0.4 1.0 1.6
      alter vctl = $vpoint
      let tper = 0
      tran 7p 4.5n
      let vd = v(op) - v(on)
      meas tran tper trig vd val=0 rise=1 td=2n targ vd val=0 rise=5 td=2n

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

      let fnow = 0
      if tper > 0
        let fnow = 4e-9/tper
      end
      set fnow = "$&fnow"
      destroy all
      echo "tempsweep: band at $tnow C and $vpoint V, $fnow GHz"
      let fgrid[k] = $fnow
      let k = k + 1
    end
  end

  * Margins to each end of the fine range, in percent of the channel
  let near_low = 100*(ft - fgrid[0])/ft
  let near_high = 100*(fgrid[2] - ft)/ft
  let far_low = 100*(ft - fgrid[3])/ft
  let far_high = 100*(fgrid[5] - ft)/ft
  let far_margin = far_low
  if far_high < far_low
    let far_margin = far_high
  end
  let drift = 1e6*(fgrid[4] - fgrid[1])/(fgrid[1]*($tfar - ($tpick)))
  let near_f = fgrid[1]
  let far_f = fgrid[4]
  echo {$direction}_near_f_ghz = $&near_f
  echo {$direction}_near_low_pct = $&near_low
  echo {$direction}_near_high_pct = $&near_high
  echo {$direction}_far_f_ghz = $&far_f
  echo {$direction}_far_low_pct = $&far_low
  echo {$direction}_far_high_pct = $&far_high
  echo {$direction}_far_margin_pct = $&far_margin
  echo {$direction}_drift_ppm_per_k = $&drift
  echo {$direction}_search_steps = $&steps
  option temp = 25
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
