* Loop filter

.subckt loopfilter VDDD VSS vctrl vpre preset

* Zero resistor and capacitors
XR1 vctrl mid VSS rppd w=2u l=45.5u $ 6.0 kOhm, zero at 0.76 MHz
XC1a mid VSS cap_cmim w=76.4u l=76.4u $ four 8.75 pF units make C1 = 35 pF
XC1b mid VSS cap_cmim w=76.4u l=76.4u
XC1c mid VSS cap_cmim w=76.4u l=76.4u
XC1d mid VSS cap_cmim w=76.4u l=76.4u
XC2 vctrl VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF, pole at 11 MHz

* Preset switch
Xinv presetb preset VDDD VSS sg13g2_inv_1
XMn vctrl preset vpre VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ about 2 kOhm with the PMOS at 1 V
XMp vctrl presetb vpre VDDD sg13_lv_pmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ keeps the gate conducting above 1 V

* Wire loads
Cw1 vctrl VSS 20f
Cw2 mid VSS 20f

.ends loopfilter
