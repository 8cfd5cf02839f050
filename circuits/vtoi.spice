* Control voltage to tail current

.subckt vtoi VDDA VSS vctrl ib_vtoi itune

* Bias from ib_vtoi
XMN0 ib_vtoi ib_vtoi VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XMN1 nf ib_vtoi VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u $ 5 uA for the follower
XMP0 nf nf VDDA VDDA sg13_hv_pmos w=40u l=1u ng=8 as=19.2p ad=19.2p ps=81u pd=81u
XMP1 s nf VDDA VDDA sg13_hv_pmos w=40u l=1u ng=8 as=19.2p ad=19.2p ps=81u pd=81u $ wide so it holds 5 uA with 0.2 V across it

* PMOS level shift
XMPF VSS vctrl s s sg13_hv_pmos w=80u l=0.6u ng=16 as=38.4p ad=38.4p ps=161u pd=161u $ lifts vctrl by one VSG so the span reaches 0.4 V

* Degenerated transconductor
XMNG d s e VSS sg13_hv_nmos w=20u l=1u ng=4 as=9.6p ad=9.6p ps=41u pd=41u $ VGS close to the follower VSG
XRE e VSS VSS rppd w=0.5u l=87u $ 45 kOhm, about 17 uA/V after body effect
XMN2 d ib_vtoi VSS VSS sg13_hv_nmos w=1.7u l=2u ng=1 as=0.816p ad=0.816p ps=4.36u pd=4.36u $ offset current

* Output mirror
XMP3 d d VDDA VDDA sg13_hv_pmos w=40u l=1u ng=8 as=19.2p ad=19.2p ps=81u pd=81u $ low VSG keeps the transconductor out of triode at the top of the span
XMP4 itune d VDDA VDDA sg13_hv_pmos w=80u l=1u ng=16 as=38.4p ad=38.4p ps=161u pd=161u $ x2 into the ring

* Wire loads
Cw1 itune VSS 20f
Cw2 s VSS 5f
.ends vtoi
