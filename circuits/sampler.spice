* Sub-sampling phase detector

.subckt sampler VDDA VDDD VSS sp sn sclk gmen ib_gm vctrl hp hn

* Input coupling and bias
XCcp xp sp cap_cmim w=45u l=45u $ 3.0 pF, divider onto xp at least 0.85 in both phases with cap_cmim at bcs
XCcn xn sn cap_cmim w=45u l=45u
XRt VDDD vb VSS rppd w=0.5u l=110u $ 62 kOhm divider, 19 uA
XRb vb VSS VSS rppd w=0.5u l=10u $ vb at 0.1 V so that the switch opens near the 50% point of sclk
XCb vb VSS cap_cmim w=10u l=10u
XRp vb xp VSS rppd w=1u l=3.6u $ about 1 kOhm, a 3.5 ns time constant with the coupling capacitor, so the bias settles within one reference cycle
XRn vb xn VSS rppd w=1u l=3.6u

* Track and hold switches
XMsp xp sclk hp VSS sg13_lv_nmos w=50u l=0.13u as=24p ad=24p ps=100.96u pd=100.96u $ Ron times the hold node below 5 ps at the slow corner
XMsn xn sclk hn VSS sg13_lv_nmos w=50u l=0.13u as=24p ad=24p ps=100.96u pd=100.96u

* Hold capacitors
XChp hp VSS cap_cmim w=7.6u l=7.6u $ 88 fF, above the 78 fF of Gm and comparator gate in evaluation even with cap_cmim at bcs
XChn hn VSS cap_cmim w=7.6u l=7.6u

* Charge cancellation on the hold nodes
XMkp hp sclkb hp VSS sg13_lv_nmos w=25u l=0.13u as=12p ad=12p ps=50.96u pd=50.96u $ half the switch takes back its channel charge
XMkn hn sclkb hn VSS sg13_lv_nmos w=25u l=0.13u as=12p ad=12p ps=50.96u pd=50.96u

* Dummy sampler in antiphase
XMib sclkb sclk VSS VSS sg13_lv_nmos w=4.6u l=0.13u ng=2 as=1.55p ad=0.87p ps=11.8u pd=5.38u
XMip sclkb sclk VDDD VDDD sg13_lv_pmos w=7.1u l=0.13u ng=2 as=2.4p ad=1.36p ps=16.8u pd=8.36u
XMdp xp sclkb hold_dp VSS sg13_lv_nmos w=50u l=0.13u as=24p ad=24p ps=100.96u pd=100.96u
XMdn xn sclkb hold_dn VSS sg13_lv_nmos w=50u l=0.13u as=24p ad=24p ps=100.96u pd=100.96u
XCdp hold_dp VSS cap_cmim w=11u l=11u $ 180 fF stands in for the hold capacitor, the gates and the cancelling device
XCdn hold_dn VSS cap_cmim w=11u l=11u

* Bias mirrors
XMb0 ib_gm ib_gm VSS VSS sg13_hv_nmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XMb1 pb ib_gm VSS VSS sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ 10 uA into the Gm tail reference
XMb2 pb pb VDDD VDDD sg13_lv_pmos w=5u l=1u as=2.4p ad=2.4p ps=10.96u pd=10.96u
XMb3 fb ib_gm VSS VSS sg13_hv_nmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XMb4 fb fb VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* Gm input pair
XMt t pb VDDD VDDD sg13_lv_pmos w=11u l=1u as=5.28p ad=5.28p ps=22.96u pd=22.96u $ 22 uA tail at 27 C, PTAT through ib_gm so that Kd holds up at 125 C
XM1 d1 hp t VDDD sg13_lv_pmos w=5u l=0.2u as=2.4p ad=2.4p ps=10.96u pd=10.96u $ wide and short for gm at 8 uA a side
XM2 d2 hn t VDDD sg13_lv_pmos w=5u l=0.2u as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM3 d1 d1 VSS VSS sg13_lv_nmos w=3u l=0.5u as=1.44p ad=1.44p ps=6.96u pd=6.96u $ low VGS leaves the input pair in saturation
XM4 d2 d2 VSS VSS sg13_lv_nmos w=3u l=0.5u as=1.44p ad=1.44p ps=6.96u pd=6.96u

* Output mirrors, cascodes hold b and c at one voltage
XM5 b d2 VSS VSS sg13_lv_nmos w=3u l=0.5u as=1.44p ad=1.44p ps=6.96u pd=6.96u
XM5c x VDDD b VSS sg13_hv_nmos w=1.5u l=0.45u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XM6 c d1 VSS VSS sg13_lv_nmos w=3u l=0.5u as=1.44p ad=1.44p ps=6.96u pd=6.96u
XM6c m VDDD c VSS sg13_hv_nmos w=1.5u l=0.45u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XM7 m m VDDA VDDA sg13_hv_pmos w=6u l=1u as=2.88p ad=2.88p ps=12.96u pd=12.96u
XM8 y m VDDA VDDA sg13_hv_pmos w=6u l=1u as=2.88p ad=2.88p ps=12.96u pd=12.96u

* Output steering
* The sink and the source are steered onto vctrl for the same time
XMs1 x gate_n vctrl VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMs2 x gate_p dummy VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMs3 y gate_p vctrl VDDA sg13_hv_pmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMs4 y gate_q dummy VDDA sg13_hv_pmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* Level shift of the window to VDDA
XMl1 shift_a en VSS VSS sg13_hv_nmos w=10u l=0.45u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMl2 shift_b enb VSS VSS sg13_hv_nmos w=10u l=0.45u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMl3 shift_a shift_b VDDA VDDA sg13_hv_pmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMl4 shift_b shift_a VDDA VDDA sg13_hv_pmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* Complementary steering gates
* The source's pair takes gate_p and its own inverse gate_q, so that it turns on and off exactly when the sink's pair does, one inverter later. Each pair then breaks before it makes only when it leaves vctrl.
XMi1 gate_n shift_a VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMi2 gate_n shift_a VDDA VDDA sg13_hv_pmos w=4u l=0.45u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XMi3 gate_p gate_n VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMi4 gate_p gate_n VDDA VDDA sg13_hv_pmos w=4u l=0.45u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XMi5 gate_q gate_p VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMi6 gate_q gate_p VDDA VDDA sg13_hv_pmos w=4u l=0.45u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* Dummy node follower
XCdm dummy VSS cap_cmim w=18u l=18u $ 0.5 pF soaks up Gm transients while steered off
XMf0 ft fb VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ 20 uA, twice the Gm output swing
XMf1 f1 vctrl ft VDDA sg13_hv_pmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMf2 dummy dummy ft VDDA sg13_hv_pmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMf3 f1 f1 VSS VSS sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMf4 dummy f1 VSS VSS sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* Gm window
* An RC delay sets the window, so its length follows rppd and cap_cmim rather than the gate speed of the corner
XRw sclk late VSS rppd w=0.5u l=38u $ 20 kOhm
XCw late VSS cap_cmim w=4.3u l=4.3u $ 30 fF, window about 0.75 ns

* gmen low holds late_n high and the window closed
XMwn late_n late mid_n VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMgn mid_n gmen VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMwp late_n late VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMgp late_n gmen VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* Window while sclk is low and late still high
XMon1 en sclk VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMon2 en late_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMop1 window_p sclk VDDD VDDD sg13_lv_pmos w=4u l=0.13u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XMop2 en late_n window_p VDDD sg13_lv_pmos w=4u l=0.13u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XMen enb en VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMep enb en VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* Wire loads
Cw1 xp VSS 5f
Cw2 xn VSS 5f
Cw10 sp VSS 20f $ bottom plate of the coupling capacitor
Cw11 sn VSS 20f
Cw3 hp VSS 3f
Cw4 hn VSS 3f
Cw5 sclk VSS 10f
Cw6 vctrl VSS 5f
Cw7 dummy VSS 5f
Cw8 late VSS 2f
Cw9 en VSS 3f

.ends sampler
