* Ring supply regulator
.subckt regulator VDDA VSS vbg ib_reg VREG

* Bias from ib_reg
XMB ib_reg ib_reg VSS VSS sg13_hv_nmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XMB2 pbd ib_reg VSS VSS sg13_hv_nmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XPB pbd pbd VDDA VDDA sg13_hv_pmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u $ low overdrive leaves the tail 0.2 V of headroom

* Error amplifier
* The output sits on an NMOS mirror so that it is referred to VSS, not to the rippling VDDA.
XPT ot pbd VDDA VDDA sg13_hv_pmos w=28u l=1u as=13.44p ad=13.44p ps=56.96u pd=56.96u $ 14 uA, so the output slews 2 V/us into XCC
XRD1 ot s1 VSS rppd w=0.5u l=53.6u $ 28 kOhm holds gm near 30 uS at 7 uA a side
XRD2 ot s2 VSS rppd w=0.5u l=53.6u
XPI1 od vbg s1 s1 sg13_hv_pmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XPI2 eo fb s2 s2 sg13_hv_pmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XNL1 od od VSS VSS sg13_hv_nmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ long L for gain
XNL2 eo od VSS VSS sg13_hv_nmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* Integrating compensation
XCC eo ez cap_cmim w=68u l=68u $ 7 pF, zero near 1.3 MHz
XRZ ez VSS VSS rppd w=0.5u l=33u $ 17 kOhm sets the gain above the zero

* Transconductor
XMN pg eo ns VSS sg13_hv_nmos w=10u l=1u m=4 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ sized for 7.5 mA at the slow corner
XRS ns VSS VSS rppd w=1u l=3.6u $ 1 kOhm degeneration

* Ripple feedforward
* XCX lowers the mirror current as VDDA rises. It cancels the gate error that the pass Cgd injects, and must be rescaled with the pass width.
XCX VDDA ns cap_cmim w=36u l=36u $ 1.94 pF, set on the bench for the 10 MHz null

* Pass mirror
XMD pg pg VDDA VDDA sg13_hv_pmos w=10u l=1u m=9 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ holds the gate to VDDA at high frequency
XMP VREG pg VDDA VDDA sg13_hv_pmos w=10u l=1u m=360 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ 40:1, saturated at 0.55 V VDS on the slow corner

* Feedback divider
XRT VREG fb VSS rppd w=1u l=115u $ 30 kOhm
XRB fb VSS VSS rppd w=1u l=230u $ 60 kOhm

* Output capacitor
XCO VREG VSS cap_cmim w=258u l=258u $ 100 pF

* Wire loads
Cw1 pg VSS 100f
Cw2 VREG VSS 200f
.ends regulator
