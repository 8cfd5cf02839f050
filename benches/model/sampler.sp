* Sampler driven from the ring buffer, Gm into a held filter voltage

@OSCILLATOR@
@DIODES@

* Sampling clock through 50 Ohm and a kit driver, one edge a REF cycle
Vclk clksrc 0 PWL(@CLOCK@)
Rclk clksrc clkin 50
Xdrv sclk clkin vddd 0 sg13g2_inv_8

* Sampler, comparator and the filter voltage held through an ammeter
Vgm gmsrc 0 {vddd}
Xgmb gmen gmsrc vddd 0 sg13g2_buf_1
Xs vddb vddd 0 sp sn sclk gmen ib_gm gmout hp hn sampler
Xc vddd 0 hp hn sclk sign comparator
Vam gmout vhold 0
Vhold vhold 0 @VCTRL@

* Start-up kick
Ikick op 0 pulse(0 300u 20p 10p 10p 60p)

.option noopiter
.control
set num_threads=1
alter vctl = @VCTRL@
alter vc0 = @B0@
alter vc1 = @B1@
alter vc2 = @B2@
alter vc3 = @B3@
alter vc4 = @B4@
save v(sclk) v(xs.xp) v(xs.xn) v(hp) v(hn) i(vam) v(sp)
tran 5p @TSTOP@ 0 @MAXSTEP@
let vd = v(xs.xp) - v(xs.xn)
let held = v(hp) - v(hn)
let igm = i(vam)
wrdata sampler.dat v(sclk) vd held igm v(sp)
.endc
.end
