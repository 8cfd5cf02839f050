Settling run, behavioural ring, V-to-I and dividers
@PLL@
.include @TOPFILE@
.include @OSCILLATOR@
Rtdivrst_n divrst_n vddl 1k

* accumulator and divider co-simulated from the RTL
aadc [rstl sclkl clkl %vd(xpll.ap xpll.an)] [drst dsclk dclk dring] tologic
alogic [dring drst dsclk dclk] [ddiv dn4 dn3 dn2 dn1 dn0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] logic
.model logic d_cosim simulation="ivlng" sim_args=["@LOGIC@"]
adac [ddiv dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] [ldiv lc7 lc6 lc5 lc4 lc3 lc2 lc1 lc0] fromlogic
xbdiv div ldiv vddl 0 sg13g2_buf_1
@CODEBUFFERS@

* filter at its start voltage
.ic v(xpll.vctrl)=@VSTART@ v(xpll.xlf.mid)=@VSTART@

.option @OPTIONS@

.control
set num_threads=1
save sclk v(xpll.xsmp.xp) v(xpll.xsmp.xn) v(OUTP) v(OUTN) v(xpll.vctrl) i(VA) i(VD)
tran 5p @TSTOP@ 0 @MAXSTEP@
let vring = v(xpll.xsmp.xp) - v(xpll.xsmp.xn)
let vout = v(OUTP) - v(OUTN)
let ivdda = -i(VA)
let ivddd = -i(VD)
wrdata @NAME@.dat sclk vring vout v(xpll.vctrl) ivdda ivddd
echo @NAME@_done
.endc
.end
