* Control voltage to tail current

.subckt vtoi VDDA VSS vctrl ib_vtoi itune

* Bias from ib_vtoi
XMN0 ib_vtoi ib_vtoi VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XMN1 nf ib_vtoi VSS VSS sg13_hv_nmos w=1u l=1.2u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u $ about 11 uA for the follower at typical
XMP0 nf nf VDDA VDDA sg13_hv_pmos w=80u l=4u ng=16 as=38.4p ad=38.4p ps=161u pd=161u
XMP1 s nf VDDA VDDA sg13_hv_pmos w=80u l=4u ng=16 as=38.4p ad=38.4p ps=161u pd=161u $ weak inversion, saturated with 0.1 V across it

* Cascode bias
XMN3 vcp ib_vtoi VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMPB vcp vcp VDDA VDDA sg13_hv_pmos w=2u l=3u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u $ one overdrive above the cascodes, so the mirror keeps about 0.45 V
Cw3 vcp VDDA 20f

* PMOS level shift
* Run the follower wide and short in weak inversion, because its VSG sets the room left to XMP1 at the top of
* the span at slow_cold. Its n-well sits on s, so the current is kept high enough to hold that node's pole.
XMPF VSS vctrl s s sg13_hv_pmos w=480u l=0.45u ng=96 as=230p ad=230p ps=961u pd=961u $ lifts vctrl by one VSG so the span reaches 0.4 V

* Degenerated transconductor
XMNG y s e VSS sg13_hv_nmos w=10u l=1u ng=2 as=2.4p ad=2.4p ps=12u pd=12u $ half the W/L of its cascode, so the cascode leaves it VDS
XRE e VSS VSS rppd w=0.5u l=77u $ 40 kOhm, about 19 uA/V after body effect
XMN2 d ib_vtoi VSS VSS sg13_hv_nmos w=1.95u l=2u ng=1 as=0.936p ad=0.936p ps=4.86u pd=4.86u $ offset current

* Transconductor cascode
* The gate rides on the follower, so the cascode tracks the span and keeps the rippling mirror input off the transconductor.
XMNC d s y VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=2.4p ad=2.4p ps=12u pd=12u $ small, because every fF on d reaches itune twice

* Low-voltage cascode output mirror
XMP3 x3 d VDDA VDDA sg13_hv_pmos w=40u l=1u ng=8 as=19.2p ad=19.2p ps=81u pd=81u $ low VSG keeps the transconductor in saturation at the top of the span
XMP3C d vcp x3 VDDA sg13_hv_pmos w=20u l=0.5u ng=4 as=4.8p ad=4.8p ps=24u pd=24u
XMP4 x4 d VDDA VDDA sg13_hv_pmos w=80u l=1u ng=16 as=38.4p ad=38.4p ps=161u pd=161u $ x2 into the ring
XMP4C itune vcp x4 VDDA sg13_hv_pmos w=40u l=0.5u ng=8 as=9.6p ad=4.8p ps=48u pd=24u $ shared drains keep the output junction small

* Wire loads
Cw1 itune VSS 20f
Cw2 s VSS 145f $ wire and the follower's n-well, which the model leaves out
.ends vtoi
