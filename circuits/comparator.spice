* Clocked comparator

.subckt comparator VDDD VSS hp hn sclk sign

* Firing delay from the hold edge
Xd1 s1 sclk VDDD VSS sg13g2_dlygate4sd3_1
Xd2 s2 s1 VDDD VSS sg13g2_dlygate4sd3_1
Xd3 s3 s2 VDDD VSS sg13g2_dlygate4sd3_1
Xd4 s4 s3 VDDD VSS sg13g2_dlygate4sd3_1
Xd5 s5 s4 VDDD VSS sg13g2_dlygate4sd1_1

* Reset shortly after tracking starts, so that hp and hn see the small reset load
Xd6 track sclk VDDD VSS sg13g2_dlygate4sd1_1
Xf1 fire track s5 VDDD VSS sg13g2_or2_1

* PMOS input latch, reset while fire is high
XMt t fire VDDD VDDD sg13_lv_pmos w=8u l=0.13u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XM1 a1 hp t VDDD sg13_lv_pmos w=10u l=1.25u as=4.8p ad=4.8p ps=20.96u pd=20.96u $ 12.5 um2 for 0.9 mV sigma
XM2 a2 hn t VDDD sg13_lv_pmos w=10u l=1.25u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XM3 o1 o2 a1 VDDD sg13_lv_pmos w=4u l=0.13u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XM4 o2 o1 a2 VDDD sg13_lv_pmos w=4u l=0.13u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XM5 o1 o2 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XM6 o2 o1 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* Reset switches
XR1 o1 fire VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XR2 o2 fire VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XR3 a1 fire VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XR4 a2 fire VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XR5 t fire VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ empties the input channels so that hp and hn see little gate charge while tracking

* Hold latch behind equal inverter loads
Xi1 o1b o1 VDDD VSS sg13g2_inv_1
Xi2 o2b o2 VDDD VSS sg13g2_inv_1
Xs q o2b qb VDDD VSS sg13g2_nand2_1
Xr qb o1b q VDDD VSS sg13g2_nand2_1
Xo sign q VDDD VSS sg13g2_buf_1

* Wire loads
Cw1 fire VSS 3f
Cw2 o1 VSS 1f
Cw3 o2 VSS 1f

.ends comparator
