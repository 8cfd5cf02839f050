* Impulse sensitivity of the ring from small charge kicks

@OSCILLATOR@
@DIODES@

* Sampler coupling on branch B
XCsp sp 0 cap_cmim w=8.16u l=8.16u
XCsn sn 0 cap_cmim w=8.16u l=8.16u

* Start-up kick, then the small kicks into op
Ikick op 0 pulse(0 300u 20p 10p 10p 60p)
Ikicks 0 op pwl(@KICKS@)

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

* Kicked run and quiet run
tran 2p @TSTOP@ 0 @MAXSTEP@
let vd = v(op) - v(on)
wrdata isf_kicked.dat vd v(op)
destroy all
alter @Ikicks[pwl] = [ 0 0 1 0 ]
tran 2p @TSTOP@ 0 @MAXSTEP@
let vd = v(op) - v(on)
wrdata isf_quiet.dat vd v(op)

.endc
.end
