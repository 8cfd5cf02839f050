* Sub-sampling phase detector

.subckt sampler VDDA VDDD VSS sp sn sclk gmen ib_gm vctrl hp hn

* Input coupling and bias
XCcp xp sp cap_cmim w=12u l=12u $ 216 fF, ten times the hold node
XCcn xn sn cap_cmim w=12u l=12u
XRt VDDD vb VSS rppd w=0.5u l=55u $ divider of 40 kOhm, 30 uA
XRb vb VSS VSS rppd w=0.5u l=22u $ sets vb to 0.35 V
XCb vb VSS cap_cmim w=10u l=10u
XRp vb xp VSS rppd w=0.5u l=38u $ 20 kOhm, corner far below the ring
XRn vb xn VSS rppd w=0.5u l=38u

* Track and hold switches
XMsp xp sclk hp VSS sg13_lv_nmos w=10u l=0.13u as=4.8p ad=4.8p ps=20.96u pd=20.96u $ about 140 Ohm at 0.35 V
XMsn xn sclk hn VSS sg13_lv_nmos w=10u l=0.13u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XChp hp VSS cap_cmim w=3u l=3u
XChn hn VSS cap_cmim w=3u l=3u

* Dummy sampler in antiphase
Xib sclkb sclk VDDD VSS sg13g2_inv_2
XMdp xp sclkb dp VSS sg13_lv_nmos w=10u l=0.13u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMdn xn sclkb dn VSS sg13_lv_nmos w=10u l=0.13u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XCdp dp VSS cap_cmim w=4.5u l=4.5u $ stands in for hold cap, Gm and comparator gates
XCdn dn VSS cap_cmim w=4.5u l=4.5u

* Bias mirrors
XMb0 ib_gm ib_gm VSS VSS sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMb1 pb ib_gm VSS VSS sg13_hv_nmos w=2u l=2u m=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u $ 20 uA into the Gm tail reference
XMb2 pb pb VDDD VDDD sg13_lv_pmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMb3 fb ib_gm VSS VSS sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMb4 fb fb VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* Gm input pair
XMt t pb VDDD VDDD sg13_lv_pmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ 4 uA tail, one fifth of the reference
XM1 d1 hp t VDDD sg13_lv_pmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XM2 d2 hn t VDDD sg13_lv_pmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XM3 d1 d1 VSS VSS sg13_lv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM4 d2 d2 VSS VSS sg13_lv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* Output mirrors
XM5 x d2 VSS VSS sg13_lv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM6 c d1 VSS VSS sg13_lv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM6c m VDDD c VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM7 m m VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XM8 y m VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* Output steering
XMs1 x en vctrl VSS sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMs2 x enb dummy VSS sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMs3 y enb vctrl VDDA sg13_hv_pmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMs4 y en dummy VDDA sg13_hv_pmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* Dummy node follower
XMf0 ft fb VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ 20 uA
XMf1 f1 vctrl ft VDDA sg13_hv_pmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMf2 dummy dummy ft VDDA sg13_hv_pmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMf3 f1 f1 VSS VSS sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMf4 dummy f1 VSS VSS sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* Gm window
Xw1 w1 sclk VDDD VSS sg13g2_dlygate4sd3_1
Xw2 w2 w1 VDDD VSS sg13g2_dlygate4sd3_1
Xw3 w2b w2 VDDD VSS sg13g2_inv_1
Xw4 gmenb gmen VDDD VSS sg13g2_inv_1
Xw5 enx sclk w2b gmenb VDDD VSS sg13g2_nor3_1
Xw6 enb enx VDDD VSS sg13g2_inv_1
Xw7 en enb VDDD VSS sg13g2_inv_1

* Wire loads
Cw1 xp VSS 5f
Cw2 xn VSS 5f
Cw3 hp VSS 3f
Cw4 hn VSS 3f
Cw5 sclk VSS 10f
Cw6 vctrl VSS 5f
Cw7 dummy VSS 5f

.ends sampler
