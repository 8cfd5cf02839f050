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
.endc
.end
