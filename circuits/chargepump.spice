* Binary-weighted charge pump

.subckt chargepump VDDA VDDD VSS up dn en ib_cp k0 k1 k2 k3 k4 vctrl

* reference diode
XMb ib_cp ib_cp VSS VSS sg13_hv_nmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u $ wide for a low saturation voltage in the legs

* current DAC, 9 uA a unit
XMk0 s0 ib_cp VSS VSS sg13_hv_nmos w=9.5u l=0.5u m=1 as=4.56p ad=4.56p ps=19.96u pd=19.96u $ 0.475 of the diode, a little above 0.45 for the lower drain voltage
XMk1 s1 ib_cp VSS VSS sg13_hv_nmos w=9.5u l=0.5u m=2 as=4.56p ad=4.56p ps=19.96u pd=19.96u
XMk2 s2 ib_cp VSS VSS sg13_hv_nmos w=9.5u l=0.5u m=4 as=4.56p ad=4.56p ps=19.96u pd=19.96u
XMk3 s3 ib_cp VSS VSS sg13_hv_nmos w=9.5u l=0.5u m=8 as=4.56p ad=4.56p ps=19.96u pd=19.96u
XMk4 s4 ib_cp VSS VSS sg13_hv_nmos w=9.5u l=0.5u m=16 as=4.56p ad=4.56p ps=19.96u pd=19.96u
XMs0 sum k0 s0 VSS sg13_lv_nmos w=1u l=0.13u m=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u $ scaled with the leg, about 10 mV drop
XMs1 sum k1 s1 VSS sg13_lv_nmos w=1u l=0.13u m=2 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMs2 sum k2 s2 VSS sg13_lv_nmos w=1u l=0.13u m=4 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMs3 sum k3 s3 VSS sg13_lv_nmos w=1u l=0.13u m=8 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMs4 sum k4 s4 VSS sg13_lv_nmos w=1u l=0.13u m=16 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* enable, also a cascode for the DAC
XMen pd en sum VSS sg13_hv_nmos w=10u l=0.5u m=8 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ sets the DAC drains near 0.4 V

* PMOS mirror to the up source and the dn copy
XP0 pd pd VDDA VDDA sg13_hv_pmos w=8u l=1u m=8 as=3.84p ad=3.84p ps=16.96u pd=16.96u $ L of 1 um for matching, 0.9 V of room at vctrl 1.6 V
XP1 su pd VDDA VDDA sg13_hv_pmos w=8u l=1u m=8 as=3.84p ad=3.84p ps=16.96u pd=16.96u
XP2 nd pd VDDA VDDA sg13_hv_pmos w=8u l=1u m=8 as=3.84p ad=3.84p ps=16.96u pd=16.96u

* NMOS mirror to the dn sink
XN1 nd nd VSS VSS sg13_lv_nmos w=10u l=1u m=4 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ wide, the sink has only 0.3 V
XN2 sd nd VSS VSS sg13_lv_nmos w=10u l=1u m=4 as=4.8p ad=4.8p ps=20.96u pd=20.96u

* switch gating
XGu1 upb up gx VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XGu2 gx en VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XGu3 upb up VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XGu4 upb en VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XGu5 upi upb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XGu6 upi upb VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XGd1 dnb dn gy VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XGd2 gy en VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XGd3 dnb dn VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XGd4 dnb en VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XGd5 dni dnb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ drives the 40 um switch gate
XGd6 dni dnb VDDD VDDD sg13_lv_pmos w=4u l=0.13u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* up level shifter
XMl1 la upi VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ four times the cross-coupled PMOS
XMl2 lb upb VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XPl1 la lb VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XPl2 lb la VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XPg gu lb VDDA VDDA sg13_hv_pmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ drives the 20 um switch gate
XNg gu lb VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* output switches
XPsw vctrl gu su VDDA sg13_hv_pmos w=10u l=0.5u m=2 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ wide for a low drop with vctrl at 1.6 V
XNsw vctrl dni sd VSS sg13_hv_nmos w=10u l=0.5u m=4 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ gate at VDDD keeps sd below 0.4 V

* wire loads
Cw1 vctrl VSS 10f
Cw2 pd VSS 5f
Cw3 gu VSS 3f

.ends chargepump
