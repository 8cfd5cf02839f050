* Output CML buffer
.subckt outbuf VDDA VSS ap an ib_out OUTP OUTN

* Tail mirror, scales with rppd through ib_out
XMB ib_out ib_out VSS VSS sg13_lv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ long L keeps the pin above 0.6 V
XMT tail ib_out VSS VSS sg13_lv_nmos w=1u l=2u m=318 as=0.48p ad=0.48p ps=2.96u pd=2.96u $ 6.5 mA in switching, 318 rather than 325 because the tail node ripple raises the mean current

* Switching pair
XQ1 OUTN ap tail VSS npn13G2 Nx=4 $ about 1.6 mA per Nx at full switch
XQ2 OUTP an tail VSS npn13G2 Nx=4

* Collector loads
XRL1 VDDA OUTN VSS rppd w=4u l=2.8u $ 200 Ohm
XRL2 VDDA OUTP VSS rppd w=4u l=2.8u

* Wire loads
Cw1 OUTP VSS 30f
Cw2 OUTN VSS 30f
Cw3 ap VSS 10f
Cw4 an VSS 10f
Cw5 tail VSS 10f
.ends outbuf
