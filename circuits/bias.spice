* Bandgap bias
.subckt bias VDDA VSS vbg vpre ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_pre ib_cp ib_out

* Current-mode bandgap core
XQ1 na na VSS VSS npn13G2 Nx=1 $ unit diode
XR1 nb nb2 VSS rppd w=1u l=33u $ sets the PTAT share, about 6.4 uA
XQ2 nb2 nb2 VSS VSS npn13G2 Nx=8 $ 8:1 area ratio
XR3A na VSS VSS rppd w=1u l=202u $ VBE/R3 share, about 13.7 uA
XR3B nb VSS VSS rppd w=1u l=202u

* Core mirror and its cascodes
XMPM pm pg VDDA VDDA sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=16.96u pd=16.96u $ master, L=2u for matching
XMPMC pg pc pm VDDA sg13_hv_pmos w=8u l=1u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMPA pa pg VDDA VDDA sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMPAC na pc pa VDDA sg13_hv_pmos w=8u l=1u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMPB pb pg VDDA VDDA sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMPBC nb pc pb VDDA sg13_hv_pmos w=8u l=1u as=3.84p ad=3.84p ps=16.96u pd=16.96u

* Master driver and cascode bias
XMND pg amp VSS VSS sg13_hv_nmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ keeps the amplifier output near 1 V
XMND2 pc amp VSS VSS sg13_hv_nmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XMPCB pc pc VDDA VDDA sg13_hv_pmos w=3u l=2u as=1.44p ad=1.44p ps=6.96u pd=6.96u $ low W/L so the mirror keeps 0.3 V of VDS

* Error amplifier
XMPT ot pg VDDA VDDA sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMI1 od na ot VDDA sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u $ wide pair, weak inversion at 10 uA for low offset
XMI2 amp nb ot VDDA sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XMN1 od od VSS VSS sg13_hv_nmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XMN2 amp od VSS VSS sg13_hv_nmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XCC amp VSS cap_cmim w=36.5u l=36.5u $ 2 pF dominant pole

* Start-up
XMSS su ptg VDDA VDDA sg13_hv_pmos w=8u l=2u m=3 as=3.84p ad=3.84p ps=16.96u pd=16.96u $ senses the PTAT branch, which is dead in the false state
XRSU su VSS VSS rhigh w=0.5u l=147u $ 400 kOhm
XMST amp su VDDA VDDA sg13_hv_pmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ lifts the driver gate until Q2 conducts, 8 times the first size; 16 times overshot into the false state at the fast corner
XCSU su VSS cap_cmim w=11.5u l=11.5u $ 200 fF softens the release edge

* Gate line filters
* Every output hangs on these lines, so VDDA ripple above 1 MHz leaves its gate-source voltage alone. The ladders settle to 1% in about 1.2 us.
XRF1 pg pgm VSS rhigh w=0.5u l=37u $ 100 kOhm
XCF1 pgm VDDA cap_cmim w=25.8u l=25.8u $ 1 pF
XRF2 pgm pgf VSS rhigh w=0.5u l=37u
XCF2 pgf VDDA cap_cmim w=25.8u l=25.8u
XRF3 ptg ptm1 VSS rhigh w=0.5u l=37u
XCF3 ptm1 VDDA cap_cmim w=25.8u l=25.8u
XRF4 ptm1 ptgf VSS rhigh w=0.5u l=37u
XCF4 ptgf VDDA cap_cmim w=25.8u l=25.8u
XRF5 pc pcf VSS rhigh w=0.5u l=37u
XCF5 pcf VDDA cap_cmim w=25.8u l=25.8u

* Filter bypass during start-up
* The switches short the ladders until about 0.8 us after the start-up lets go, so the outputs come up with the core instead of 3 us later.
XRSB su sb VSS rhigh w=0.5u l=147u $ 400 kOhm
XCSB sb VSS cap_cmim w=36.5u l=36.5u $ 2 pF holds the bypass until the core has settled
XINP sn sb VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XINN sn sb VSS VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XSF1 pg sn pgm VSS sg13_hv_nmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ NMOS, because the lines sit 1.2 V to 1.6 V below VDDA
XSF2 pgm sn pgf VSS sg13_hv_nmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XSF3 ptg sn ptm1 VSS sg13_hv_nmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XSF4 ptm1 sn ptgf VSS sg13_hv_nmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XSF5 pc sn pcf VSS sg13_hv_nmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* PTAT copy of Q2
* ptg sits one VSG below VDDA, 1.75 V at the fast corner and VDDA itself on a fast ramp, so an hv cascode
* takes it. Its gate follows 0.68 VDDA through a divider and, on a ramp, through the capacitors beside it.
XQ4 q4c nb2 VSS VSS npn13G2 Nx=10 $ 1.25 times the Q2 current
XMC4 ptg vc4 q4c VSS sg13_hv_nmos w=4u l=1u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ collector near 1 V in operation
XRC4U VDDA vc4 VSS rhigh w=0.5u l=100u $ 324 kOhm over 690 kOhm, 2.6 uA
XRC4D vc4 VSS VSS rhigh w=0.5u l=213u
XCC4U VDDA vc4 cap_cmim w=5.2u l=5.2u $ 40 fF
XCC4D vc4 VSS cap_cmim w=2.3u l=2.3u $ 8 fF, with the cascode's gate the same ratio as the divider
XMPTM ptm ptg VDDA VDDA sg13_hv_pmos w=8u l=2u m=2 as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMPTMC ptg pc ptm VDDA sg13_hv_pmos w=8u l=1u m=2 as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMPTO pto ptgf VDDA VDDA sg13_hv_pmos w=8u l=2u m=5 as=3.84p ad=3.84p ps=16.96u pd=16.96u $ 5:2 for 20 uA at 27 C
XMPTOC ib_ptat pcf pto VDDA sg13_hv_pmos w=8u l=1u m=5 as=3.84p ad=3.84p ps=16.96u pd=16.96u

* Reference voltage taps
XMPG pgv pgf VDDA VDDA sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMPGC vbr pcf pgv VDDA sg13_hv_pmos w=8u l=1u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XR4 vbr VSS VSS rppd w=1u l=232.2u $ 1.2 V at 20 uA
XR5 vbr vbg VSS rppd w=0.5u l=38.3u $ 20 kOhm, keeps the filter under 0.2 us
XCBG vbg VSS cap_cmim w=36.5u l=36.5u $ 2 pF
XMPP ppv pgf VDDA VDDA sg13_hv_pmos w=8u l=2u m=4 as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMPPC vpre pcf ppv VDDA sg13_hv_pmos w=8u l=1u m=4 as=3.84p ad=3.84p ps=16.96u pd=16.96u
XR6 vpre VSS VSS rppd w=1u l=48.3u $ 80 uA into 12.5 kOhm, so the 37.5 pF filter presets within about 2 us

* Constant current outputs
XMO1 po1 pgf VDDA VDDA sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=16.96u pd=16.96u $ unit copy, 20 uA
XMO1C ib_reg pcf po1 VDDA sg13_hv_pmos w=8u l=1u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMO2 po2 pgf VDDA VDDA sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMO2C ib_vtoi pcf po2 VDDA sg13_hv_pmos w=8u l=1u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMO3 po3 pgf VDDA VDDA sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMO3C ib_rbuf pcf po3 VDDA sg13_hv_pmos w=8u l=1u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMO4 po4 pgf VDDA VDDA sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMO4C ib_ref pcf po4 VDDA sg13_hv_pmos w=8u l=1u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMO5 po5 pgf VDDA VDDA sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMO5C ib_dtc pcf po5 VDDA sg13_hv_pmos w=8u l=1u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMO6 po6 ptgf VDDA VDDA sg13_hv_pmos w=8u l=2u m=5 as=3.84p ad=3.84p ps=16.96u pd=16.96u $ PTAT like ib_ptat, 20 uA at 27 C, so that the Gm's gm holds up at 125 C
XMO6C ib_gm pcf po6 VDDA sg13_hv_pmos w=8u l=1u m=5 as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMO7 po7 pgf VDDA VDDA sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMO7C ib_pre pcf po7 VDDA sg13_hv_pmos w=8u l=1u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMO8 po8 pgf VDDA VDDA sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMO8C ib_cp pcf po8 VDDA sg13_hv_pmos w=8u l=1u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMO9 po9 pgf VDDA VDDA sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMO9C ib_out pcf po9 VDDA sg13_hv_pmos w=8u l=1u as=3.84p ad=3.84p ps=16.96u pd=16.96u

* Wire loads
Cw1 pg VSS 40f
Cw2 pc VSS 40f
Cw3 vbg VSS 20f
Cw4 vpre VSS 30f
Cw5 ib_reg VSS 50f
Cw6 ib_vtoi VSS 50f
Cw7 ib_ptat VSS 50f
Cw8 ib_rbuf VSS 50f
Cw9 ib_ref VSS 50f
Cw10 ib_dtc VSS 50f
Cw11 ib_gm VSS 50f
Cw12 ib_pre VSS 50f
Cw13 ib_cp VSS 50f
Cw14 ib_out VSS 50f
.ends bias
