* Pulse-swallow counters

.subckt counters VDDD VSS pclk n0 n1 n2 n3 n4 rst_n div mc

* P reload code from the ratio
Xpa a1n n3 n2 VDDD VSS sg13g2_nand2_1
Xpb a0n n2 n3 VDDD VSS sg13g2_nand2b_1

* capture ratio while b2 is high
Xl0 la1n a1n b2 rst_n VDDD VSS sg13g2_dlhrq_1
Xl1 la0n a0n b2 rst_n VDDD VSS sg13g2_dlhrq_1
Xl2 s1 n1 b2 rst_n VDDD VSS sg13g2_dlhrq_1
Xl3 s0 n0 b2 rst_n VDDD VSS sg13g2_dlhrq_1

* down counter state
Xf0 b0 pclk d0 rst_n VDDD VSS sg13g2_dfrbpq_1
Xf1 b1 pclk d1 rst_n VDDD VSS sg13g2_dfrbpq_1
Xf2 b2 pclk d2 rst_n VDDD VSS sg13g2_dfrbpq_1

* next state, reload at zero
Xz z b1 b0 VDDD VSS sg13g2_nor2_1
Xtc tc b2 z VDDD VSS sg13g2_nor2b_1
Xd2 d2 b2 z VDDD VSS sg13g2_xor2_1
Xx1 x1 b1 b0 VDDD VSS sg13g2_xor2_1
Xd1 d1 tc la1n x1 VDDD VSS sg13g2_a21oi_1
Xd0 d0 tc la0n b0 VDDD VSS sg13g2_a21oi_1

* swallow in S of the four low states
Xm1 zd d1 d0 VDDD VSS sg13g2_nor2_1
Xm2 yd s1 d1 s0 zd VDDD VSS sg13g2_a22oi_1
Xm3 md d2 yd VDDD VSS sg13g2_nor2_1

* register mc from the next state, the prescaler leaves it less than 1 ns at 3.85 GHz
Xfm mc pclk md rst_n VDDD VSS sg13g2_dfrbpq_1

* output
Xo div b2 VDDD VSS sg13g2_inv_2 $ drives the PFD and the divider-domain logic

* wire loads
Cw1 pclk VSS 5f
Cw2 b2 VSS 4f
Cw3 div VSS 5f
Cw4 mc VSS 5f

.ends counters
