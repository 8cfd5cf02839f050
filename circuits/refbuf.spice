* Reference input buffer

.subckt refbuf VDDA VDDD VSS REF ib_ref rp rn clk

* bias mirror
XMB ib_ref ib_ref VSS VSS sg13_lv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ long and narrow, pin near 0.72 V
XCB ib_ref VSS cap_cmim w=26u l=26u $ 1 pF, holds the mirror gate against tail kicks
XMT tail ib_ref VSS VSS sg13_lv_nmos w=1u l=2u m=10 as=0.48p ad=0.48p ps=2.96u pd=2.96u $ 0.2 mA pair tail

* input common mode, two VBE
XRCM VDDA vcm VSS rhigh w=0.5u l=13u $ 42 kOhm at typical, about 20 uA into the diode stack
XQD1 vcm vcm vmid VSS npn13G2 Nx=1 $ two VBE, about 1.5 V, keep the tail below 1.3 V and the pair out of saturation
XQD2 vmid vmid VSS VSS npn13G2 Nx=1
XCCM vcm VSS cap_cmim w=20u l=20u $ 0.6 pF decoupling

* AC coupling with a 2:1 capacitive divider
XCIN REF ra cap_cmim w=16u l=16u $ 0.38 pF, REF swing halved against the shunt
XCSH ra VSS cap_cmim w=16u l=16u
XRB1 vcm ra VSS rhigh w=0.5u l=4.5u $ about 15 kOhm, 11 ns with the input capacitors
XRB2 vcm rb VSS rhigh w=0.5u l=4.5u $ matches the base current drop of XRB1
XCRB rb VSS cap_cmim w=16u l=16u

* CML pair
* npn13G2v, because the off side sees up to 2.1 V at 2.625 V and 125 C
XQ1 rn ra tail VSS npn13G2v Nx=1 le=1.0u $ kit cell length, ample fT at 125 MHz
XQ2 rp rb tail VSS npn13G2v Nx=1 le=1.0u
* tail hold-up
* vcm lags a VDDA ramp by about 25 ns and the tail is off until the bias fires. The divider holds the tail near
* 0.4 VDDA meanwhile, so the pair's VCE stays within 2.2 V.
XRHU VDDA tail VSS rhigh w=0.5u l=165u $ 535 kOhm over 357 kOhm, 2.8 uA
XRHD tail VSS VSS rhigh w=0.5u l=110u
XCHU VDDA tail cap_cmim w=3.4u l=3.4u $ 17 fF, about two thirds of the tail node

XRL1 VDDA rn VSS rppd w=1u l=7.5u $ 2 kOhm, 0.4 V swing at 0.2 mA
XRL2 VDDA rp VSS rppd w=1u l=7.5u
Cw1 rp VSS 10f
Cw2 rn VSS 10f

* CMOS clock path
XCCK REF ca cap_cmim w=11.5u l=11.5u $ 0.2 pF
XMP1 cb ca VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ twice the NMOS, threshold near mid-rail
XMN1 cb ca VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XRT VDDD ca VSS rhigh w=0.5u l=110u $ about 300 kOhm
XRU ca VSS VSS rhigh w=0.5u l=68u $ about 185 kOhm, rests ca near 0.46 V, below the inverter threshold, so clk idles low
XI1 cc cb VDDD VSS sg13g2_inv_1
XI2 clk cc VDDD VSS sg13g2_buf_2
Cw3 clk VSS 10f

.ends refbuf
