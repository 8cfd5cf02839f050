* yardsynth top level
.subckt yardsynth VDDA VDDD VSS REF OUTP OUTN clk sclk sign div esc c0 c1 c2 c3 c4 c5 c6 c7 s0 s1
+ n0 n1 n2 n3 n4 k0 k1 k2 k3 k4 b0 b1 b2 b3 b4 gmen cpen preset clr divrst_n

* bias and supply
xbias VDDA VSS vbg vpre ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_pre ib_cp ib_out bias
xreg VDDA VSS vbg ib_reg VREG regulator

* oscillator
xvtoi VDDA VSS vctrl ib_vtoi itune vtoi
xring VREG VSS itune ib_ptat b0 b1 b2 b3 b4 rop ron ring
xrbuf VREG VSS rop ron ib_rbuf ap an sp sn ringbuf
xout VDDA VSS ap an ib_out OUTP OUTN outbuf

* reference path
xref VDDA VDDD VSS REF ib_ref rp rn clk refbuf
xdtc VDDA VDDD VSS rp rn ib_dtc c0 c1 c2 c3 c4 c5 c6 c7 s0 s1 sclk dtc

* sub-sampling phase detector
xsmp VDDA VDDD VSS sp sn sclk gmen ib_gm vctrl hp hn sampler
xcmp VDDD VSS hp hn sclk sign comparator
xlf VDDD VSS vctrl vpre preset loopfilter

* frequency-locked helper
xpre VDDA VDDD VSS ap an mc divrst_n ib_pre pclk prescaler
xcnt VDDD VSS pclk n0 n1 n2 n3 n4 divrst_n div mc counters
xpfd VDDD VSS clk div cpen clr up dn esc pfd
xcp VDDA VDDD VSS up dn cpen ib_cp k0 k1 k2 k3 k4 vctrl chargepump
.ends
