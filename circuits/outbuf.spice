* Output CML buffer
.subckt outbuf VDDA VSS ap an ib_out OUTP OUTN

* Tail mirror, scales with rppd through ib_out
XMB ib_out ib_out VSS VSS sg13_lv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ long L keeps the pin above 0.6 V
XMT tail ib_out VSS VSS sg13_lv_nmos w=1u l=2u m=318 as=0.48p ad=0.48p ps=2.96u pd=2.96u $ 6.5 mA in switching, 318 rather than 325 because the tail node ripple raises the mean current

* Switching pair
XQ1 OUTN ap tail VSS npn13G2 Nx=4 $ about 1.6 mA per Nx at full switch
XQ2 OUTP an tail VSS npn13G2 Nx=4

* Tail hold-up
* While the ring buffer is off, ap and an sit at 0 V and the outputs at VDDA. The divider holds the tail at
* half of VDDA, so the pair stays within 1.6 V, and the capacitor makes it follow a 1 ns ramp of VDDA. The
* 250 Ohm keeps the tail's switching current out of the capacitor.
XRU VDDA tail VSS rhigh w=0.5u l=110u $ 357 kOhm each, 3.7 uA
XRD tail VSS VSS rhigh w=0.5u l=110u
XCU VDDA hu cap_cmim w=17.4u l=17.4u $ 0.45 pF, 0.9 pF lifted the tail over 1.6 V and 0.3 pF left the pair over 1.6 V
XRS hu tail VSS rppd w=2u l=1.7u $ 250 Ohm, 0.11 ns with the capacitor

* Collector loads
* The common 20 Ohm lowers both outputs by about 0.14 V, which keeps the off side within 1.6 V of the tail
* at the fast corner (1.64 V without it).
XRCM VDDA vt VSS rppd w=20u l=1.3u $ 20 Ohm, 6.5 mA
XRL1 vt OUTN VSS rppd w=4u l=2.8u $ 200 Ohm
XRL2 vt OUTP VSS rppd w=4u l=2.8u

* Wire loads
Cw1 OUTP VSS 30f
Cw2 OUTN VSS 30f
Cw3 ap VSS 10f
Cw4 an VSS 10f
Cw5 tail VSS 10f
.ends outbuf
