* CML 4/5 prescaler

.subckt prescaler VDDA VDDD VSS ap an mc rst_n ib_pre pclk

* tail bias
XMb ib_pre ib_pre VSS VSS sg13_lv_nmos w=0.5u l=1u m=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u $ 20 uA a unit keeps the pin above 0.6 V

* first stage master, NOR of q2 and q3 against the reference
XQ1a m1p q2 t1m VSS npn13G2 Nx=1 $ smallest device, 140 uA still toggles at 6.25 GHz at the fast corner
XQ1b m1p q3 t1m VSS npn13G2 Nx=1
XQ1c m1n vref t1m VSS npn13G2 Nx=1
XQ1d m1n m1p h1m VSS npn13G2 Nx=1
XQ1e m1p m1n h1m VSS npn13G2 Nx=1
XQ1f t1m an c1m VSS npn13G2 Nx=1 $ six clock pairs keep the input under 40 fF a side
XQ1g h1m ap c1m VSS npn13G2 Nx=1
XM1m c1m ib_pre VSS VSS sg13_lv_nmos w=0.5u l=1u m=7 as=0.24p ad=0.24p ps=1.96u pd=1.96u $ 140 uA tail
XR1a VDDA m1p VSS rppd w=1u l=6.2u $ 1.66 kOhm, 0.23 V swing at 140 uA
XR1b VDDA m1n VSS rppd w=1u l=6.2u

* first stage slave
XQ2a q1n m1p t1s VSS npn13G2 Nx=1
XQ2b q1p m1n t1s VSS npn13G2 Nx=1
XQ2c q1n q1p h1s VSS npn13G2 Nx=1
XQ2d q1p q1n h1s VSS npn13G2 Nx=1
XQ2e t1s ap c1s VSS npn13G2 Nx=1
XQ2f h1s an c1s VSS npn13G2 Nx=1
XM2m c1s ib_pre VSS VSS sg13_lv_nmos w=0.5u l=1u m=7 as=0.24p ad=0.24p ps=1.96u pd=1.96u
XR2a VDDA q1p VSS rppd w=1u l=6.2u
XR2b VDDA q1n VSS rppd w=1u l=6.2u

* reset, pulls q1n well below the latch swing
* A static clock leaves the divider loop with no state of its own, so this sets slave 1 while rst_n is low.
* The emitter returns to a local copy of rst_n, so out of reset it sits at VDDD and the collector stays within 1.6 V.
* The base is gated by that copy, so the emitter is high before the device turns off and until it turns on.
Xrl rsl rst_n VDDD VSS sg13g2_buf_2 $ sinks the reset current off the shared rst_n line
Xri rst rst_n rsl VDDD VSS sg13g2_nand2_1
XRrc q1n crs VSS rppd w=1u l=9.3u $ 2.5 kOhm, drops 0.75 V in reset
XQrs crs rst ers VSS npn13G2 Nx=1 $ about 0.3 mA, twice the tail, at every corner
XRrs ers rsl VSS rppd w=1u l=3.5u

* second stage master
XQ3a m2n q1p t2m VSS npn13G2 Nx=1
XQ3b m2p q1n t2m VSS npn13G2 Nx=1
XQ3c m2n m2p h2m VSS npn13G2 Nx=1
XQ3d m2p m2n h2m VSS npn13G2 Nx=1
XQ3e t2m an c2m VSS npn13G2 Nx=1
XQ3f h2m ap c2m VSS npn13G2 Nx=1
XM3m c2m ib_pre VSS VSS sg13_lv_nmos w=0.5u l=1u m=7 as=0.24p ad=0.24p ps=1.96u pd=1.96u
XR3a VDDA m2p VSS rppd w=1u l=6.2u
XR3b VDDA m2n VSS rppd w=1u l=6.2u

* second stage slave
XQ4a q2n m2p t2s VSS npn13G2 Nx=1
XQ4b q2 m2n t2s VSS npn13G2 Nx=1
XQ4c q2n q2 h2s VSS npn13G2 Nx=1
XQ4d q2 q2n h2s VSS npn13G2 Nx=1
XQ4e t2s ap c2s VSS npn13G2 Nx=1
XQ4f h2s an c2s VSS npn13G2 Nx=1
XM4m c2s ib_pre VSS VSS sg13_lv_nmos w=0.5u l=1u m=7 as=0.24p ad=0.24p ps=1.96u pd=1.96u
XR4a VDDA q2 VSS rppd w=1u l=6.2u
XR4b VDDA q2n VSS rppd w=1u l=6.2u

* third stage master, NOR of q2n and mcn against the reference
XQ5a m3p q2n t3m VSS npn13G2 Nx=1
XQ5b m3p mcn t3m VSS npn13G2 Nx=1
XQ5c m3n vref t3m VSS npn13G2 Nx=1
XQ5d m3n m3p h3m VSS npn13G2 Nx=1
XQ5e m3p m3n h3m VSS npn13G2 Nx=1
XQ5f t3m an c3m VSS npn13G2 Nx=1
XQ5g h3m ap c3m VSS npn13G2 Nx=1
XM5m c3m ib_pre VSS VSS sg13_lv_nmos w=0.5u l=1u m=7 as=0.24p ad=0.24p ps=1.96u pd=1.96u
XR5a VDDA m3p VSS rppd w=1u l=6.2u
XR5b VDDA m3n VSS rppd w=1u l=6.2u

* third stage slave
XQ6a q3n m3p t3s VSS npn13G2 Nx=1
XQ6b q3 m3n t3s VSS npn13G2 Nx=1
XQ6c q3n q3 h3s VSS npn13G2 Nx=1
XQ6d q3 q3n h3s VSS npn13G2 Nx=1
XQ6e t3s ap c3s VSS npn13G2 Nx=1
XQ6f h3s an c3s VSS npn13G2 Nx=1
XM6m c3s ib_pre VSS VSS sg13_lv_nmos w=0.5u l=1u m=7 as=0.24p ad=0.24p ps=1.96u pd=1.96u
XR6a VDDA q3 VSS rppd w=1u l=6.2u
XR6b VDDA q3n VSS rppd w=1u l=6.2u

* tail hold-up
* While the bias is off, the clock inputs sit at 0 V and the emitters above them near VDDA. Each divider holds
* its tail near 0.4 VDDA, so the clock pairs stay within 1.6 V, also through a 1 ns ramp of VDDA. The 20 kOhm
* in series with each ramp capacitor keeps the tail's switching current out of it at the clock frequency.
XRu1 VDDA c1m VSS rhigh w=0.5u l=165u $ 535 kOhm over 357 kOhm, 2.8 uA
XRd1 c1m VSS VSS rhigh w=0.5u l=110u
XCu1 VDDA u1 cap_cmim w=3u l=3u $ 14 fF, about two thirds of the tail node
XRs1 u1 c1m VSS rhigh w=0.5u l=6u $ 20 kOhm, 0.3 ns with the capacitor
XRu2 VDDA c1s VSS rhigh w=0.5u l=165u
XRd2 c1s VSS VSS rhigh w=0.5u l=110u
XCu2 VDDA u2 cap_cmim w=3u l=3u
XRs2 u2 c1s VSS rhigh w=0.5u l=6u
XRu3 VDDA c2m VSS rhigh w=0.5u l=165u
XRd3 c2m VSS VSS rhigh w=0.5u l=110u
XCu3 VDDA u3 cap_cmim w=3u l=3u
XRs3 u3 c2m VSS rhigh w=0.5u l=6u
XRu4 VDDA c2s VSS rhigh w=0.5u l=165u
XRd4 c2s VSS VSS rhigh w=0.5u l=110u
XCu4 VDDA u4 cap_cmim w=3u l=3u
XRs4 u4 c2s VSS rhigh w=0.5u l=6u
XRu5 VDDA c3m VSS rhigh w=0.5u l=165u
XRd5 c3m VSS VSS rhigh w=0.5u l=110u
XCu5 VDDA u5 cap_cmim w=3u l=3u
XRs5 u5 c3m VSS rhigh w=0.5u l=6u
XRu6 VDDA c3s VSS rhigh w=0.5u l=165u
XRd6 c3s VSS VSS rhigh w=0.5u l=110u
XCu6 VDDA u6 cap_cmim w=3u l=3u
XRs6 u6 c3s VSS rhigh w=0.5u l=6u

* reference at mid swing
XRr VDDA vref VSS rppd w=1u l=10.9u $ 1.75 times the load at 40 uA gives half the swing
XRrd vref vrd VSS rhigh w=0.5u l=11u $ drops about 1 V while the sink runs
XMrc vrd VDDD vrs VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ holds the lv sink near 0.5 V, also with ib_pre off
XMr vrs ib_pre VSS VSS sg13_lv_nmos w=0.5u l=1u m=2 as=0.24p ad=0.24p ps=1.96u pd=1.96u

* modulus control into the CML domain
Xmci mcb mc VDDD VSS sg13g2_inv_1 $ keeps the counters' flip-flop lightly loaded
Xmcd mcd mcb VDDD VSS sg13g2_inv_1
XMm1 mcn mcd cmc VSS sg13_hv_nmos w=4u l=0.45u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ hv for the drain near VDDA, wide for the tail's headroom at 1.14 V
XMm2 VDDA mcb cmc VSS sg13_hv_nmos w=4u l=0.45u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XMmt cmc ib_pre VSS VSS sg13_lv_nmos w=0.5u l=1u m=3 as=0.24p ad=0.24p ps=1.96u pd=1.96u $ 60 uA
XRm VDDA mcn VSS rppd w=1u l=14.5u $ about 0.23 V swing at 60 uA

* CML to CMOS, AC coupled into an inverter whose two gates are biased apart
* Each gate sits at its own device's VGS at 20 uA. At cold ss MOS the two VGS add up to about 1.6 V, above VDDD, so an inverter biased at its trip point would sit in weak inversion.
* Master 2 leads Q2 by half an input cycle, which the modulus path needs at the slow corner.
XCn m2n gn cap_cmim w=6u l=6u $ 54 fF, about twenty times the nmos gate
XCp m2n gp cap_cmim w=6u l=6u $ 54 fF, about ten times the pmos gate
XRn vbn gn VSS rhigh w=0.5u l=11u $ 30 kOhm, 1.6 ns, long against the 4 and 5 cycle duty change
XRp vbp gp VSS rhigh w=0.5u l=11u

* gate bias, 20 uA a branch at every corner
XMbo vbp ib_pre VSS VSS sg13_lv_nmos w=0.5u l=1u m=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u $ copies ib_pre
XMpb vbp vbp VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u as=0.288p ad=0.288p ps=2.16u pd=2.16u $ a third of Mp1, so the inverter idles at 60 uA
XMpm vbn vbp VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u as=0.288p ad=0.288p ps=2.16u pd=2.16u $ same as Mpb, 20 uA into Mnb
XMnb vbn vbn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.144p ad=0.144p ps=1.56u pd=1.56u $ a third of Mn1

* inverters
XMp1 x1 gp VDDD VDDD sg13_lv_pmos w=1.8u l=0.13u as=0.864p ad=0.864p ps=4.56u pd=4.56u $ 60 uA idle, 35 ps faster than 40 uA at slow_cold
XMn1 x1 gn VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.432p ad=0.432p ps=2.76u pd=2.76u
XMp2 pclk x1 VDDD VDDD sg13_lv_pmos w=2.4u l=0.13u as=1.152p ad=1.152p ps=5.76u pd=5.76u $ drives the four flip-flop clocks of the counters without a buffer
XMn2 pclk x1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.576p ad=0.576p ps=3.36u pd=3.36u

* wire loads
Cw1 ap VSS 5f
Cw2 an VSS 5f
Cw3 q2 VSS 3f
Cw4 m2n VSS 5f $ route to both coupling capacitors
Cw5 q3 VSS 2f
Cw6 mcn VSS 3f
Cw7 pclk VSS 5f
Cw8 gn VSS 1f
Cw9 gp VSS 1f
Cw10 x1 VSS 2f

.ends prescaler
