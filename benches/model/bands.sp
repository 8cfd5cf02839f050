* Band table at the middle of the filter span

@OSCILLATOR@
@DIODES@

* Sampler coupling on branch B
XCsp sp 0 cap_cmim w=8.16u l=8.16u
XCsn sn 0 cap_cmim w=8.16u l=8.16u

* Start-up kick
Ikick op 0 pulse(0 300u 20p 10p 10p 60p)

.option noopiter
.control
set num_threads=1
op
let vdig = v(vddd)
set vdig = "$&vdig"
destroy all

* Sweep the bands from the slowest, sizing each run from the last period
let per = 1/2.2e9
foreach code @BANDS@
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit4 = floor($code/16)
  alter vc0 = $&bit0*$vdig
  alter vc1 = $&bit1*$vdig
  alter vc2 = $&bit2*$vdig
  alter vc3 = $&bit3*$vdig
  alter vc4 = $&bit4*$vdig
  let tstep = per/50
  let tstop = 14*per
  let td = 6*per
  tran $&tstep $&tstop 0 $&tstep
  let vd = v(op) - v(on)
  meas tran tper trig vd val=0 rise=1 td=$&td targ vd val=0 rise=7 td=$&td
  meas tran bmax max v(sp) from=$&td to=$&tstop
  meas tran bmin min v(sp) from=$&td to=$&tstop
  let fhz = 6/tper
  let amp = (bmax - bmin)/2
  let pnext = tper/6*0.97
  set r0 = "$&fhz"
  set r1 = "$&amp"
  set r2 = "$&pnext"
  setplot const
  echo band_row $code 1.0 $r0 $r1
  let per = $r2
  destroy all
end
.endc
.end
