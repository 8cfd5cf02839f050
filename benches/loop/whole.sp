Whole PLL on transistors
@PLL@
.include @TOPFILE@
Vdivrst divrstsrc 0 PWL(0 0 @DIVRSTLOW@ 0 @DIVRSTHIGH@ @VDDD@)
Rdivrst divrstsrc divrst_n 1k

* accumulator co-simulated from the RTL
aadc [rstl sclkl clkl] [drst dsclk dclk] tologic
alogic [drst dsclk dclk] [dn4 dn3 dn2 dn1 dn0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] logic
.model logic d_cosim simulation="ivlng" sim_args=["@LOGIC@"]
adac [dn4 dn3 dn2 dn1 dn0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] [ln4 ln3 ln2 ln1 ln0 lc7 lc6 lc5 lc4 lc3 lc2 lc1 lc0] fromlogic
xbn0 n0 ln0 vddl 0 sg13g2_buf_1
xbn1 n1 ln1 vddl 0 sg13g2_buf_1
xbn2 n2 ln2 vddl 0 sg13g2_buf_1
xbn3 n3 ln3 vddl 0 sg13g2_buf_1
xbn4 n4 ln4 vddl 0 sg13g2_buf_1
@CODEBUFFERS@

* start-up kick of the ring
Ikick xpll.rop 0 pulse(0 300u 20p 10p 10p 60p)

* operating point seeds and filter start voltage
@NODESETS@
@START@

.option @OPTIONS@

.control
set num_threads=1
@CONTROL@
echo @NAME@_done
.endc
.end
