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
XMi presetb preset VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMj presetb preset VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMn vctrl preset vpre VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ hv because vctrl can be pumped above 1.6 V while the gate is low
XMp vctrl presetb vpre VDDD sg13_hv_pmos w=4u l=0.45u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ carries the preset near 1.0 V, where the NMOS is weak

* Wire loads
Cw1 vctrl VSS 20f
Cw2 mid VSS 20f

.ends loopfilter
