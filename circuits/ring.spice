* Three-stage CML ring oscillator

.subckt ring VREG VSS itune ib_ptat b0 b1 b2 b3 b4 op on

* Tune and PTAT mirror inputs
XQD itune hb ed VSS npn13G2 Nx=1
XMH dh itune hb VSS sg13_lv_nmos w=32u l=0.26u ng=8 as=15.4p ad=15.4p ps=65u pd=65u $ feeds the tail bases, wide so the itune pin stays under 1.6 V at slow_cold
XRDH VREG dh VSS rppd w=0.5u l=7u $ keeps the follower drains below 1.6 V
XRH hb VSS VSS rppd w=0.5u l=40u
XRD ed VSS VSS rppd w=0.5u l=4u $ 2.1 kOhm, low drop keeps the itune pin under 1.6 V
XQPD ib_ptat hp epd VSS npn13G2 Nx=1
XMHP dh ib_ptat hp VSS sg13_lv_nmos w=16u l=0.26u ng=4 as=7.68p ad=7.68p ps=33u pd=33u
XRHP hp VSS VSS rppd w=0.5u l=40u
XRPD epd VSS VSS rppd w=0.5u l=15u $ 7.8 kOhm

* Pin clamps
* Sink itune and ib_ptat while VREG is still low, because their sources on VDDA can be up first and would
* lift both pins to VDDA. Each gate follows the follower drain, so the clamps are off in operation.
XMK itune dh VSS itune sg13_lv_pmos w=8u l=0.26u ng=2 as=3.84p ad=3.84p ps=17u pd=17u $ up to 90 uA
XMKP ib_ptat dh VSS ib_ptat sg13_lv_pmos w=4u l=0.26u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u

* Stage 1
XRH1p VREG h1p VSS rhigh w=10u l=0.47u $ negative TC share of the load holds the drift down
XRL1p h1p o1p VSS rppd w=2u l=1.68u
XRH1n VREG h1n VSS rhigh w=10u l=0.47u
XRL1n h1n o1n VSS rppd w=2u l=1.68u
XQ1p o1p op t1 VSS npn13G2 Nx=1 $ smallest device, the load sets the speed
XQ1n o1n on t1 VSS npn13G2 Nx=1
XQT1 t1 hb et1 VSS npn13G2 Nx=6 $ tune share of the tail, area above the ratio lifts the bottom of the span
XRT1 et1 VSS VSS rppd w=4u l=0.9u
XQP1 t1 hp ep1 VSS npn13G2 Nx=4 $ PTAT share of the tail
XRP1 ep1 VSS VSS rppd w=2.8u l=2.4u $ 0.43 mA at typical holds 0.2 V of swing at 0.4 V when hot
Cw1t t1 VSS 3f

* Stage 2
XRH2p VREG h2p VSS rhigh w=10u l=0.47u
XRL2p h2p o2p VSS rppd w=2u l=1.68u
XRH2n VREG h2n VSS rhigh w=10u l=0.47u
XRL2n h2n o2n VSS rppd w=2u l=1.68u
XQ2p o2p o1p t2 VSS npn13G2 Nx=1
XQ2n o2n o1n t2 VSS npn13G2 Nx=1
XQT2 t2 hb et2 VSS npn13G2 Nx=6
XRT2 et2 VSS VSS rppd w=4u l=0.9u
XQP2 t2 hp ep2 VSS npn13G2 Nx=4
XRP2 ep2 VSS VSS rppd w=2.8u l=2.4u
Cw2t t2 VSS 3f

* Stage 3
XRH3p VREG h3p VSS rhigh w=10u l=0.47u
XRL3p h3p op VSS rppd w=2u l=1.68u
XRH3n VREG h3n VSS rhigh w=10u l=0.47u
XRL3n h3n on VSS rppd w=2u l=1.68u
XQ3p op o2p t3 VSS npn13G2 Nx=1
XQ3n on o2n t3 VSS npn13G2 Nx=1
XQT3 t3 hb et3 VSS npn13G2 Nx=6
XRT3 et3 VSS VSS rppd w=4u l=0.9u
XQP3 t3 hp ep3 VSS npn13G2 Nx=4
XRP3 ep3 VSS VSS rppd w=2.8u l=2.4u
Cw3t t3 VSS 3f

* Fixed load and wires
XCFo1p o1p VSS cap_cmim w=9.2u l=9.2u $ 127 fF sets the top band
Cwo1p o1p VSS 6f
XCFo1n o1n VSS cap_cmim w=9.2u l=9.2u
Cwo1n o1n VSS 6f
XCFo2p o2p VSS cap_cmim w=9.2u l=9.2u
Cwo2p o2p VSS 6f
XCFo2n o2n VSS cap_cmim w=9.2u l=9.2u
Cwo2n o2n VSS 6f
XCFop op VSS cap_cmim w=9.2u l=9.2u
Cwop op VSS 6f
XCFon on VSS cap_cmim w=9.2u l=9.2u
Cwon on VSS 6f

* Dummy ring buffer inputs on stages 1 and 2
XQY1ap VREG o1p y1a VSS npn13G2 Nx=1
XQY1an VREG o1n y1a VSS npn13G2 Nx=1
XQYT1a y1a hp ey1a VSS npn13G2 Nx=1
XRYT1a ey1a VSS VSS rppd w=0.5u l=6u
XQY1bp VREG o1p y1b VSS npn13G2 Nx=1
XQY1bn VREG o1n y1b VSS npn13G2 Nx=1
XQYT1b y1b hp ey1b VSS npn13G2 Nx=1
XRYT1b ey1b VSS VSS rppd w=0.5u l=6u
XQY2ap VREG o2p y2a VSS npn13G2 Nx=1
XQY2an VREG o2n y2a VSS npn13G2 Nx=1
XQYT2a y2a hp ey2a VSS npn13G2 Nx=1
XRYT2a ey2a VSS VSS rppd w=0.5u l=6u
XQY2bp VREG o2p y2b VSS npn13G2 Nx=1
XQY2bn VREG o2n y2b VSS npn13G2 Nx=1
XQYT2b y2b hp ey2b VSS npn13G2 Nx=1
XRYT2b ey2b VSS VSS rppd w=0.5u l=6u

* Capacitor bands, bottom plates switched to VSS
XCBo1p0 o1p xo1p0 cap_cmim w=2.57u l=2.57u $ 9.9 fF band unit
XMBo1p0 xo1p0 b0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XCBo1p1 o1p xo1p1 cap_cmim w=2.57u l=5.14u
XMBo1p1 xo1p1 b1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XCBo1p2 o1p xo1p2 cap_cmim w=5.14u l=5.14u
XMBo1p2 xo1p2 b2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=3.84p ad=3.84p ps=17u pd=17u
XCBo1p3 o1p xo1p3 cap_cmim w=5.14u l=10.28u
XMBo1p3 xo1p3 b3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=7.68p ad=7.68p ps=33u pd=33u
XCBo1p4 o1p xo1p4 cap_cmim w=10.28u l=10.28u
XMBo1p4 xo1p4 b4 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=15.4p ad=15.4p ps=65u pd=65u $ switch width follows the capacitor
XCBo1n0 o1n xo1n0 cap_cmim w=2.57u l=2.57u
XMBo1n0 xo1n0 b0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XCBo1n1 o1n xo1n1 cap_cmim w=2.57u l=5.14u
XMBo1n1 xo1n1 b1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XCBo1n2 o1n xo1n2 cap_cmim w=5.14u l=5.14u
XMBo1n2 xo1n2 b2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=3.84p ad=3.84p ps=17u pd=17u
XCBo1n3 o1n xo1n3 cap_cmim w=5.14u l=10.28u
XMBo1n3 xo1n3 b3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=7.68p ad=7.68p ps=33u pd=33u
XCBo1n4 o1n xo1n4 cap_cmim w=10.28u l=10.28u
XMBo1n4 xo1n4 b4 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=15.4p ad=15.4p ps=65u pd=65u
XCBo2p0 o2p xo2p0 cap_cmim w=2.57u l=2.57u
XMBo2p0 xo2p0 b0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XCBo2p1 o2p xo2p1 cap_cmim w=2.57u l=5.14u
XMBo2p1 xo2p1 b1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XCBo2p2 o2p xo2p2 cap_cmim w=5.14u l=5.14u
XMBo2p2 xo2p2 b2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=3.84p ad=3.84p ps=17u pd=17u
XCBo2p3 o2p xo2p3 cap_cmim w=5.14u l=10.28u
XMBo2p3 xo2p3 b3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=7.68p ad=7.68p ps=33u pd=33u
XCBo2p4 o2p xo2p4 cap_cmim w=10.28u l=10.28u
XMBo2p4 xo2p4 b4 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=15.4p ad=15.4p ps=65u pd=65u
XCBo2n0 o2n xo2n0 cap_cmim w=2.57u l=2.57u
XMBo2n0 xo2n0 b0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XCBo2n1 o2n xo2n1 cap_cmim w=2.57u l=5.14u
XMBo2n1 xo2n1 b1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XCBo2n2 o2n xo2n2 cap_cmim w=5.14u l=5.14u
XMBo2n2 xo2n2 b2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=3.84p ad=3.84p ps=17u pd=17u
XCBo2n3 o2n xo2n3 cap_cmim w=5.14u l=10.28u
XMBo2n3 xo2n3 b3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=7.68p ad=7.68p ps=33u pd=33u
XCBo2n4 o2n xo2n4 cap_cmim w=10.28u l=10.28u
XMBo2n4 xo2n4 b4 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=15.4p ad=15.4p ps=65u pd=65u
XCBop0 op xop0 cap_cmim w=2.57u l=2.57u
XMBop0 xop0 b0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XCBop1 op xop1 cap_cmim w=2.57u l=5.14u
XMBop1 xop1 b1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XCBop2 op xop2 cap_cmim w=5.14u l=5.14u
XMBop2 xop2 b2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=3.84p ad=3.84p ps=17u pd=17u
XCBop3 op xop3 cap_cmim w=5.14u l=10.28u
XMBop3 xop3 b3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=7.68p ad=7.68p ps=33u pd=33u
XCBop4 op xop4 cap_cmim w=10.28u l=10.28u
XMBop4 xop4 b4 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=15.4p ad=15.4p ps=65u pd=65u
XCBon0 on xon0 cap_cmim w=2.57u l=2.57u
XMBon0 xon0 b0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XCBon1 on xon1 cap_cmim w=2.57u l=5.14u
XMBon1 xon1 b1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XCBon2 on xon2 cap_cmim w=5.14u l=5.14u
XMBon2 xon2 b2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=3.84p ad=3.84p ps=17u pd=17u
XCBon3 on xon3 cap_cmim w=5.14u l=10.28u
XMBon3 xon3 b3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=7.68p ad=7.68p ps=33u pd=33u
XCBon4 on xon4 cap_cmim w=10.28u l=10.28u
XMBon4 xon4 b4 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=15.4p ad=15.4p ps=65u pd=65u

* Band plate resistors
* Tie every bottom plate to VSS through 50 kOhm, because with its switch off a plate has no other DC path and the
* switch's drain junction pumps it up while the ring swings. A larger resistor loads the output less but adds its
* own capacitance to the plate, and the largest plate must settle within about 10 ns after its switch opens.
XRBo1p0 xo1p0 VSS VSS rhigh w=0.5u l=16.8u $ 50 kOhm, 2% of the load conductance with every bit off
XRBo1p1 xo1p1 VSS VSS rhigh w=0.5u l=16.8u
XRBo1p2 xo1p2 VSS VSS rhigh w=0.5u l=16.8u
XRBo1p3 xo1p3 VSS VSS rhigh w=0.5u l=16.8u
XRBo1p4 xo1p4 VSS VSS rhigh w=0.5u l=16.8u
XRBo1n0 xo1n0 VSS VSS rhigh w=0.5u l=16.8u
XRBo1n1 xo1n1 VSS VSS rhigh w=0.5u l=16.8u
XRBo1n2 xo1n2 VSS VSS rhigh w=0.5u l=16.8u
XRBo1n3 xo1n3 VSS VSS rhigh w=0.5u l=16.8u
XRBo1n4 xo1n4 VSS VSS rhigh w=0.5u l=16.8u
XRBo2p0 xo2p0 VSS VSS rhigh w=0.5u l=16.8u
XRBo2p1 xo2p1 VSS VSS rhigh w=0.5u l=16.8u
XRBo2p2 xo2p2 VSS VSS rhigh w=0.5u l=16.8u
XRBo2p3 xo2p3 VSS VSS rhigh w=0.5u l=16.8u
XRBo2p4 xo2p4 VSS VSS rhigh w=0.5u l=16.8u
XRBo2n0 xo2n0 VSS VSS rhigh w=0.5u l=16.8u
XRBo2n1 xo2n1 VSS VSS rhigh w=0.5u l=16.8u
XRBo2n2 xo2n2 VSS VSS rhigh w=0.5u l=16.8u
XRBo2n3 xo2n3 VSS VSS rhigh w=0.5u l=16.8u
XRBo2n4 xo2n4 VSS VSS rhigh w=0.5u l=16.8u
XRBop0 xop0 VSS VSS rhigh w=0.5u l=16.8u
XRBop1 xop1 VSS VSS rhigh w=0.5u l=16.8u
XRBop2 xop2 VSS VSS rhigh w=0.5u l=16.8u
XRBop3 xop3 VSS VSS rhigh w=0.5u l=16.8u
XRBop4 xop4 VSS VSS rhigh w=0.5u l=16.8u
XRBon0 xon0 VSS VSS rhigh w=0.5u l=16.8u
XRBon1 xon1 VSS VSS rhigh w=0.5u l=16.8u
XRBon2 xon2 VSS VSS rhigh w=0.5u l=16.8u
XRBon3 xon3 VSS VSS rhigh w=0.5u l=16.8u
XRBon4 xon4 VSS VSS rhigh w=0.5u l=16.8u

.ends ring
