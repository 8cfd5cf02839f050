DTC delay at one code, for the loop's preset gain
* supplies
VA vdda 0 @VDD@
VD vddd 0 @VDDD@

* bias
@BIAS@

* REF as the DTC bench drives it
@REF@

* reference buffer and DTC with the sampling clock's loads
xref vdda vddd 0 REF ib_ref rp rn clk refbuf
xdtc vdda vddd 0 rp rn ib_dtc c0 c1 c2 c3 c4 c5 c6 c7 s0 s1 sclk dtc
xlsclk sclkl sclk vddd 0 sg13g2_buf_1
xlcmp sclkc sclk vddd 0 sg13g2_inv_2
XCsw sclk 0 cap_cmim w=4.5u l=4.5u

* code and range through 1 kOhm
@BITS@

.option noopiter

.control
set num_threads=1
save v(REF) v(sclk)
tran 5p 30n 0 10p
* count edges from 4 ns on, because REF rests at the measuring level at first
meas tran delay trig v(REF) val=0.6 td=4n rise=2 targ v(sclk) val=@HALF@ td=4n fall=2
echo @NAME@_done
.endc
.end
