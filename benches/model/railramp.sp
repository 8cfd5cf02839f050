* Rail ramp of bias and regulator with the DC load of ring and ring buffer

* Rails ramp from 10 ns over @RAMP@
Vdda vdda 0 pwl(0 0 10n 0 @RAMPEND@ {vdd})

* Bias and regulator, the ring's DC current as a resistor
Xbias vdda 0 vbg vpre ib_reg spare spare spare spare spare spare spare spare spare bias
XQspare spare spare 0 0 npn13G2 Nx=10
Xreg vdda 0 vbg ib_reg vreg regulator
XRpre vpre 0 0 rppd w=1u l=48.3u
XRload vreg 0 0 rppd w=10u l=10u $ about 6.5 mA at 1.8 V
Cwload vreg 0 2p

.control
set num_threads=1
tran 10n @TSTOP@ 0 10n
wrdata railramp.dat v(vdda) v(vreg) v(vbg)
.endc
.end
