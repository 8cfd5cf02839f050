* DTC delay over a code sequence

* Supplies
Vbias vddb 0 {vdd}
Vrefbuf vddf 0 {vdd}
Vdtcrail vddt 0 {vdd}
VDDD vddd 0 {vddd}
VL vddl 0 {vddd}

* Bias
Xbias vddb 0 vbg vpre ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_pre ib_cp ib_out bias
XRpre vpre 0 0 rppd w=1u l=48.3u
@DIODES@

* REF through 50 Ohm
VREF refsrc 0 PULSE(0 1.2 4n 0.3n 0.3n 3.7n 8n)
RREF refsrc REF 50

* Reference buffer and DTC
xref vddf vddd 0 REF ib_ref rp rn clk refbuf
xdtc vddt vddd 0 rp rn ib_dtc c0 c1 c2 c3 c4 c5 c6 c7 s0 s1 sclk dtc

* Code and range bits through 1 kOhm, changed while the DTC is quiet
@CODES@

* Loads of clk and sclk: flip-flop clocks, sampler and dummy gates, comparator clock, logic buffer
XCK clk 0 cap_cmim w=4.5u l=4.5u
XCS sclk 0 cap_cmim w=4.47u l=4.47u
XLC cmpclk sclk vddl 0 sg13g2_inv_2
XLR regclk sclk vddl 0 sg13g2_buf_1

.option noopiter
.control
set num_threads=1
save v(REF) v(sclk)
tran 5p @TSTOP@ 0 5p
wrdata dtc_quiet.dat v(REF) v(sclk)
.endc
.end
