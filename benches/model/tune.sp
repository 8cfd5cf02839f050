* Tuning curve, tail and supply sensitivities and drift in the channel's band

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
alter vc0 = @B0@
alter vc1 = @B1@
alter vc2 = @B2@
alter vc3 = @B3@
alter vc4 = @B4@
let per = @PERIOD@

* Each row is one run: label, control voltage, extra itune, extra ib_ptat, VREG shift, temperature
foreach row @ROWS@
  if $row = 0
    set label = tune0
    alter vctl = 0.4
  end
  if $row = 1
    set label = tune1
    alter vctl = 0.6
  end
  if $row = 2
    set label = tune2
    alter vctl = 0.8
  end
  if $row = 3
    set label = tune3
    alter vctl = 1.0
  end
  if $row = 4
    set label = tune4
    alter vctl = 1.2
  end
  if $row = 5
    set label = tune5
    alter vctl = 1.4
  end
  if $row = 6
    set label = tune6
    alter vctl = 1.6
  end
  if $row = 7
    set label = itune
    alter vctl = 1.0
    alter itune = @DITUNE@
  end
  if $row = 8
    set label = iptat
    alter itune = 0
    alter iptat = @DIPTAT@
  end
  if $row = 9
    set label = vreg
    alter iptat = 0
    alter vring = -@DVREG@
  end
  if $row = 10
    set label = warm
    alter vring = 0
    option temp=@TWARM@
  end
  if $row = 11
    set label = cool
    option temp=@TCOOL@
  end
  let tstep = per/50
  let tstop = 14*per
  let td = 6*per
  tran $&tstep $&tstop 0 $&tstep
  let vd = v(op) - v(on)
  meas tran tper trig vd val=0 rise=1 td=$&td targ vd val=0 rise=7 td=$&td
  meas tran bmax max v(sp) from=$&td to=$&tstop
  meas tran bmin min v(sp) from=$&td to=$&tstop
  meas tran vctl_v avg v(vctrl) from=$&td to=$&tstop
  meas tran it avg i(vit) from=$&td to=$&tstop
  let fhz = 6/tper
  let amp = (bmax - bmin)/2
  set r0 = "$&fhz"
  set r1 = "$&amp"
  set r2 = "$&vctl_v"
  set r3 = "$&it"
  setplot const
  echo tune_row $label $r2 $r0 $r1 $r3
  destroy all
end
.endc
.end
