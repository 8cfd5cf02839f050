* Ring supply regulator
.subckt regulator VDDA VSS vbg ib_reg VREG

* Bias from ib_reg
XMB ib_reg ib_reg VSS VSS sg13_hv_nmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XMB2 pbd ib_reg VSS VSS sg13_hv_nmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XPB pbd pbd VDDA VDDA sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=16.96u pd=16.96u

* Error amplifier
XPT ot pbd VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ 2.5 uA tail keeps gm near 30 uS
XPI1 od vbg ot ot sg13_hv_pmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XPI2 eo fb ot ot sg13_hv_pmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XNL1 od od VSS VSS sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XNL2 eo od VSS VSS sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* Integrating compensation
XRZ eo ez VSS rppd w=0.5u l=33u $ 17 kOhm sets the gain above the zero
XCC ez VSS cap_cmim w=68u l=68u $ 7 pF, zero near 1.3 MHz

* Transconductor and pass mirror
XMN pg eo ns VSS sg13_hv_nmos w=10u l=1u m=4 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ sized for 7.5 mA at the slow corner
XRS ns VSS VSS rppd w=1u l=3.6u $ 1 kOhm degeneration

* Ripple feedforward
* Cancel the gate error that the pass Cgd injects by lowering the mirror current as VDDA rises
XCX VDDA ns cap_cmim w=25.8u l=25.8u $ 1 pF, tuned on the bench
XMD pg pg VDDA VDDA sg13_hv_pmos w=10u l=1u m=4 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMP VREG pg VDDA VDDA sg13_hv_pmos w=10u l=1u m=160 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ 40:1 mirror, L=1u for output resistance

* Feedback divider
XRT VREG fb VSS rppd w=1u l=115u $ 30 kOhm
XRB fb VSS VSS rppd w=1u l=230u $ 60 kOhm

* Output capacitor
XCO VREG VSS cap_cmim w=258u l=258u $ 100 pF

* Wire loads
Cw1 pg VSS 100f
Cw2 VREG VSS 200f
.ends regulator
