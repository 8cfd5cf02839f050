* Dead-zone phase-frequency detector

.subckt pfd VDDD VSS clk div en clr up dn esc

* edge flip-flops
Xfu qu qun clk VDDD rstb VDDD VSS sg13g2_dfrbp_1
Xfd qd qdn div VDDD rstb VDDD VSS sg13g2_dfrbp_1

* delayed reset, also held while clr is high and en low so that the flip-flops have a defined state
* With en high, clr clears only the flag, so the escapes of the frequency lock leave the pairing of
* the edges alone.
XMr1 rsta qu ra VSS sg13_lv_nmos w=0.74u l=0.13u as=0.36p ad=0.36p ps=2.46u pd=2.46u
XMr2 ra qd VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.36p ad=0.36p ps=2.46u pd=2.46u
XMr3 rsta clr rc VSS sg13_lv_nmos w=0.74u l=0.13u as=0.36p ad=0.36p ps=2.46u pd=2.46u
XMr11 rc enb VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.36p ad=0.36p ps=2.46u pd=2.46u $ static hold, no speed needed
XMr4 rsta qu rb VDDD sg13_lv_pmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMr5 rsta qd rb VDDD sg13_lv_pmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMr6 rb clr VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMr12 rb enb VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMr13 enb en VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMr14 enb en VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMr7 rstc rsta VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMr8 rstc rsta VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XRr rstc rstd VSS rppd w=0.5u l=20u $ about 11 kOhm, widens the reset pulse, the kit flip-flops need it
XCr rstd VSS cap_cmim w=3.5u l=3.5u $ about 18 fF
XMr9 rstb rstd VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMr10 rstb rstd VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* dead-zone delay of up
XMu1 ua qu VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMu2 ua qu VDDD VDDD sg13_lv_pmos w=2.2u l=0.13u as=1.06p ad=1.06p ps=5.36u pd=5.36u
XRu1 ua ub VSS rppd w=0.5u l=38u $ 20 kOhm
XCu1 ub VSS cap_cmim w=3u l=3u $ sets the dead zone near 0.44 ns at typical
XMu3 qud ub VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.36p ad=0.36p ps=2.46u pd=2.46u
XMu4 qud ub VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u as=0.54p ad=0.54p ps=3.2u pd=3.2u

* dead-zone delay of dn
XMd1 da qd VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMd2 da qd VDDD VDDD sg13_lv_pmos w=2.2u l=0.13u as=1.06p ad=1.06p ps=5.36u pd=5.36u
XRd1 da db VSS rppd w=0.5u l=38u
XCd1 db VSS cap_cmim w=3u l=3u
XMd3 qdd db VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.36p ad=0.36p ps=2.46u pd=2.46u
XMd4 qdd db VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u as=0.54p ad=0.54p ps=3.2u pd=3.2u

* gated pump outputs, up = en and qu and qdn and qud
XMg1 upn en g1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMg2 g1 qu g2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMg3 g2 qdn g3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMg4 g3 qud VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMg5 upn en VDDD VDDD sg13_lv_pmos w=0.7u l=0.13u as=0.34p ad=0.34p ps=2.36u pd=2.36u
XMg6 upn qu VDDD VDDD sg13_lv_pmos w=0.7u l=0.13u as=0.34p ad=0.34p ps=2.36u pd=2.36u
XMg7 upn qdn VDDD VDDD sg13_lv_pmos w=0.7u l=0.13u as=0.34p ad=0.34p ps=2.36u pd=2.36u
XMg8 upn qud VDDD VDDD sg13_lv_pmos w=0.7u l=0.13u as=0.34p ad=0.34p ps=2.36u pd=2.36u
XMg9 up upn VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.36p ad=0.36p ps=2.46u pd=2.46u
XMg10 up upn VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u as=0.54p ad=0.54p ps=3.2u pd=3.2u
XMh1 dnn en h1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMh2 h1 qd h2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMh3 h2 qun h3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMh4 h3 qdd VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMh5 dnn en VDDD VDDD sg13_lv_pmos w=0.7u l=0.13u as=0.34p ad=0.34p ps=2.36u pd=2.36u
XMh6 dnn qd VDDD VDDD sg13_lv_pmos w=0.7u l=0.13u as=0.34p ad=0.34p ps=2.36u pd=2.36u
XMh7 dnn qun VDDD VDDD sg13_lv_pmos w=0.7u l=0.13u as=0.34p ad=0.34p ps=2.36u pd=2.36u
XMh8 dnn qdd VDDD VDDD sg13_lv_pmos w=0.7u l=0.13u as=0.34p ad=0.34p ps=2.36u pd=2.36u
XMh9 dn dnn VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.36p ad=0.36p ps=2.46u pd=2.46u
XMh10 dn dnn VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u as=0.54p ad=0.54p ps=3.2u pd=3.2u

* escape delays, an RC sensed by the base of an npn
* The threshold is one VBE, which falls as the MOS and the RC speed up with temperature, so the window spreads less over the corners than with an inverter threshold.
XMe1 ue qun VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMe2 ue qun VDDD VDDD sg13_lv_pmos w=2.2u l=0.13u as=1.06p ad=1.06p ps=5.36u pd=5.36u
XRe1 ue ub2 VSS rppd w=0.5u l=38u $ 20 kOhm
XCe1 ub2 VSS cap_cmim w=5.3u l=5.3u $ about 43 fF, window near 1.15 ns plus the set time of the flag
XQe1 cu ub2 VSS VSS npn13G2 Nx=1
XRc1 VDDD cu VSS rppd w=0.5u l=96u $ 50 kOhm collector load, 24 uA only while an error is open
XMe3 de qdn VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMe4 de qdn VDDD VDDD sg13_lv_pmos w=2.2u l=0.13u as=1.06p ad=1.06p ps=5.36u pd=5.36u
XRe2 de db2 VSS rppd w=0.5u l=38u
XCe2 db2 VSS cap_cmim w=5.3u l=5.3u
XQe2 cd db2 VSS VSS npn13G2 Nx=1
XRc2 VDDD cd VSS rppd w=0.5u l=96u

* escape events, eu = qu and qdn and not cu
XMk1 eu qun VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMk2 eu qd VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMk3 eu cu VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMk4 eu cu k1 VDDD sg13_lv_pmos w=3u l=0.13u as=1.44p ad=1.44p ps=6.96u pd=6.96u
XMk5 k1 qd k2 VDDD sg13_lv_pmos w=3u l=0.13u as=1.44p ad=1.44p ps=6.96u pd=6.96u
XMk6 k2 qun VDDD VDDD sg13_lv_pmos w=3u l=0.13u as=1.44p ad=1.44p ps=6.96u pd=6.96u
XMl1 ed qdn VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMl2 ed qu VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMl3 ed cd VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMl4 ed cd l1 VDDD sg13_lv_pmos w=3u l=0.13u as=1.44p ad=1.44p ps=6.96u pd=6.96u
XMl5 l1 qu l2 VDDD sg13_lv_pmos w=3u l=0.13u as=1.44p ad=1.44p ps=6.96u pd=6.96u
XMl6 l2 qdn VDDD VDDD sg13_lv_pmos w=3u l=0.13u as=1.44p ad=1.44p ps=6.96u pd=6.96u

* sticky escape flag, a NOR latch set by eu or ed and cleared by clr
* A latch rather than a flip-flop clock catches the short pulse of an error just beyond the window.
XMm1 escb eu VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.36p ad=0.36p ps=2.46u pd=2.46u
XMm2 escb ed VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.36p ad=0.36p ps=2.46u pd=2.46u
XMm3 escb esc VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMm4 escb eu m1 VDDD sg13_lv_pmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMm5 m1 ed m2 VDDD sg13_lv_pmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMm6 m2 esc VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMm7 esc clr VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.36p ad=0.36p ps=2.46u pd=2.46u
XMm8 esc escb VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.36p ad=0.36p ps=2.46u pd=2.46u
XMm9 esc clr m3 VDDD sg13_lv_pmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMm10 m3 escb VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* wire loads
Cw1 up VSS 5f
Cw2 dn VSS 5f
Cw3 esc VSS 5f
Cw4 cu VSS 3f
Cw5 cd VSS 3f

.ends pfd
