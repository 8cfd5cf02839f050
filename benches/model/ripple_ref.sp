* Supply ripple on the analog rail of every block of the reference side, edges at sclk

* Analog rail split by block
* Each rail carries 10 MHz of ripple from 5 ns only when its amplitude is altered from zero.
.csparam vddc={vdd}
Vbias vddb 0 dc {vdd} sin({vdd} 0 10meg 5n)
Vrefbuf vddf 0 dc {vdd} sin({vdd} 0 10meg 5n)
Vdtcrail vddt 0 dc {vdd} sin({vdd} 0 10meg 5n)
Vsampler vdds 0 dc {vdd} sin({vdd} 0 10meg 5n)
VDDD vddd 0 {vddd}
VL vddl 0 {vddd}

* Bias
Xbias vddb 0 vbg vpre ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_pre ib_cp ib_out bias
XRpre vpre 0 0 rppd w=1u l=48.3u
@DIODES@

* REF through 50 Ohm into the reference buffer and DTC
VREF refsrc 0 PULSE(0 1.2 4n 0.3n 0.3n 3.7n 8n)
RREF refsrc REF 50
Xref vddf vddd 0 REF ib_ref rp rn clk refbuf
Xdtc vddt vddd 0 rp rn ib_dtc c0 c1 c2 c3 c4 c5 c6 c7 s0 s1 sclk dtc

* Code and range bits through 1 kOhm, changed while the DTC is quiet
@CODES@

* Loads of clk and sclk besides the sampler and comparator: flip-flop clocks and a logic buffer
XCK clk 0 cap_cmim w=4.5u l=4.5u
XLR regclk sclk vddl 0 sg13g2_buf_1

* Sampler and comparator on sclk, inputs held at the ring buffer's level through its output resistance
Vbranch branch 0 1.55
Rsp branch sp 330
Rsn branch sn 330
Vgm gmsrc 0 {vddd}
Xgmb gmen gmsrc vddl 0 sg13g2_buf_1
Xs vdds vddd 0 sp sn sclk gmen ib_gm gmout hp hn sampler
Xc vddd 0 hp hn sclk sign comparator
Vam gmout vheld 0
Vheld vheld 0 @VCTRL@

.option noopiter
.control
set num_threads=1
save v(REF) v(sclk)
@ALTERS@
tran 5p @TSTOP@ 0 5p
wrdata ripple_ref_@LABEL@.dat v(REF) v(sclk)
.endc
.end
