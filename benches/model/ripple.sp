* Supply ripple through bias, regulator and V-to-I into the ring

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
alter vctl = @VCTRL@
alter vc0 = @B0@
alter vc1 = @B1@
alter vc2 = @B2@
alter vc3 = @B3@
alter vc4 = @B4@
save v(op) v(on)
alter @@RAIL@[sin] = [ $&vddc @AMPLITUDE@ 10meg 5n ]
tran 5p @TSTOP@ 0 @MAXSTEP@
let vd = v(op) - v(on)
wrdata ripple_@LABEL@.dat vd
.endc
.end
