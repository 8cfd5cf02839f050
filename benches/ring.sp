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
echo band_table code vctrl f_ghz amp_a_v amp_b_v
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
    let fghz = 3e-9/tper
    let aswing = amax - amin
    let bswing = bmax - bmin
    let pnext = tper/3
    set r0 = "$&fghz"
    set r1 = "$&aswing"
    set r2 = "$&bswing"
    set r3 = "$&pnext"
    setplot const
    echo band_table $&code $vend $r0 $r1 $r2
    if $vend < 1
      let flo[code] = $r0
      let alo[code] = $r1
      let blo[code] = $r2
      let per = $r3
    else
      let fhi[code] = $r0
      let ahi[code] = $r1
      let bhi[code] = $r2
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
    end
  end
  let k = k + 1
end
echo overlap_pct = $&overlap
let ampa_mv = 1000*ampa
let ampb_mv = 1000*ampb
echo amp_a_min_mv = $&ampa_mv
echo amp_b_min_mv = $&ampb_mv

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
  echo tune_table vctrl f_ghz amp_a_v amp_b_v cm_a_v cm_b_v idda_ma amp_ring_v
  let lvmax = 0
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
    meas tran rmax max v(op) from=$&td to=$&tstop
    meas tran rmin min v(op) from=$&td to=$&tstop
    let idda_ma = -1000*idda
    let rswing = rmax - rmin
    set r0 = "$&fghz"
    set r1 = "$&idda_ma"
    echo tune_table $vpoint $&fghz $&aswing $&bswing $&acm $&bcm $&idda_ma $&rswing

    * Largest voltage on the thin-oxide devices of ring and ring buffer, all sources at VSS
    let lvrun = vecmax(v(b0))
    foreach node itune ib_ptat ib_rbuf xring.dh xbuf.dh b1 b2 b3 b4
      let lvnode = vecmax(v($node))
      if lvnode > lvrun
        let lvrun = lvnode
      end
    end
    foreach out o1p o1n o2p o2n op on
      foreach bit 0 1 2 3 4
        let lvnode = vecmax(abs(v(xring.x$out$bit)))
        if lvnode > lvrun
          let lvrun = lvnode
        end
      end
    end
    set r2 = "$&lvrun"
    setplot const
    if $r2 > lvmax
      let lvmax = $r2
    end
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
  echo max_lv_v = $&lvmax
end
.endc
.end
