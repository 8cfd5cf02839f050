* DTC stand-in
.subckt dtc_behav VDDA VDDD VSS rp rn ib_dtc c0 c1 c2 c3 c4 c5 c6 c7 s0 s1 sclk offset=0.3 lsb=2e-3

* ramp from REF's rising edge at 1 V/ns
Cr ramp VSS 1p
Rr ramp VSS 1G
Br VSS ramp I = v(rp, rn) > 0 ? 1e-3 : -1e-2*v(ramp, VSS)

* threshold set by the code
Bth th VSS V = offset + lsb*((v(c0,VSS)>0.6) + 2*(v(c1,VSS)>0.6) + 4*(v(c2,VSS)>0.6) + 8*(v(c3,VSS)>0.6) + 16*(v(c4,VSS)>0.6) + 32*(v(c5,VSS)>0.6) + 64*(v(c6,VSS)>0.6) + 128*(v(c7,VSS)>0.6))

* inverted CMOS output
Bs sclki VSS V = 0.5*v(VDDD, VSS)*(1 - tanh(100*(v(ramp, th))))
Rs sclki sclk 100
.ends
