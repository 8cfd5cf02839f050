* Clocked comparator

.subckt comparator VDDD VSS hp hn sclk sign

* delay the falling edge of sclk
XMa1 sa sclk VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMa2 sa sclk VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XRa sa sb VSS rppd w=0.5u l=20u $ about 11 kOhm
XCa sb VSS cap_cmim w=11.2u l=11.2u $ about 190 fF, fires at least 0.25 ns after the Gm steering ends
XMb1 late sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMb2 late sb VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* end the evaluation about 1.5 ns later
XMc1 ea late VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMc2 ea late VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XRe ea eb VSS rppd w=0.5u l=20u
XCe eb VSS cap_cmim w=8.5u l=8.5u

* reset unless late is low and eb is still low
XMo1 fire late VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMo2 fire eb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMo3 fire late om VDDD sg13_lv_pmos w=3u l=0.13u as=1.44p ad=1.44p ps=6.96u pd=6.96u
XMo4 om eb VDDD VDDD sg13_lv_pmos w=3u l=0.13u as=1.44p ad=1.44p ps=6.96u pd=6.96u
XMo5 rst fire VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.44p ad=1.44p ps=6.96u pd=6.96u
XMo6 rst fire VDDD VDDD sg13_lv_pmos w=4u l=0.13u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* PMOS input latch, reset while rst is high
XMt t rst VDDD VDDD sg13_lv_pmos w=32u l=0.13u as=15.36p ad=15.36p ps=64.96u pd=64.96u
XM1 a1 hp t VDDD sg13_lv_pmos w=24u l=0.25u as=11.52p ad=11.52p ps=48.96u pd=48.96u $ 6 um2, about 70 fF of gate in evaluation, which the sampler's hold capacitor must exceed
XM2 a2 hn t VDDD sg13_lv_pmos w=24u l=0.25u as=11.52p ad=11.52p ps=48.96u pd=48.96u
XM3 o1 o2 a1 VDDD sg13_lv_pmos w=12u l=0.13u as=5.76p ad=5.76p ps=24.96u pd=24.96u
XM4 o2 o1 a2 VDDD sg13_lv_pmos w=12u l=0.13u as=5.76p ad=5.76p ps=24.96u pd=24.96u
XM5 o1 o2 VSS VSS sg13_lv_nmos w=8u l=0.13u as=3.84p ad=3.84p ps=16.96u pd=16.96u
XM6 o2 o1 VSS VSS sg13_lv_nmos w=8u l=0.13u as=3.84p ad=3.84p ps=16.96u pd=16.96u

* reset switches
XR1 o1 rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XR2 o2 rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XR3 a1 rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XR4 a2 rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XR5 t rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ empties the input channels so that hp and hn see little gate charge while tracking

* equal inverter loads
XMi1 o1b o1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMi2 o1b o1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ low threshold, switches early in the regeneration
XMi3 o2b o2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMi4 o2b o2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* clock presence, refreshed by every evaluation pulse
* The leak discharges alive within a few tens of ns once sclk stops, so the hold latch has exactly one DC state.
XMk1 alive rst VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ charges alive early in the pulse
XCk alive VSS cap_cmim w=7u l=7u $ about 75 fF, droops about 0.2 V between pulses at fast
XMk2 alive VDDD kx VSS sg13_lv_nmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u $ 1 uA to 2 uA with XMk3
XMk3 kx VDDD VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u

* hold latch, sign = nand(o2b, qb, alive) and qb = nand(o1b, sign)
XMs1 sign o2b sx VSS sg13_lv_nmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u $ three in series
XMs2 sx qb sy VSS sg13_lv_nmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMs5 sy alive VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMs3 sign o2b VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMs4 sign qb VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMs6 sign alive VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ sign = 1 without a clock
XMq1 qb o1b qx VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMq2 qx sign VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMq3 qb o1b VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMq4 qb sign VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* wire loads
Cw1 rst VSS 5f
Cw2 o1 VSS 1f
Cw3 o2 VSS 1f
Cw4 sign VSS 3f

.ends comparator
