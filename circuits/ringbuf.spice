* Ring buffer, two CML branches

.subckt ringbuf VREG VSS ip in ib_rbuf ap an sp sn

* Tail mirror input
XQD ib_rbuf hb ed VSS npn13G2 Nx=1
XMH dh ib_rbuf hb VSS sg13_lv_nmos w=16u l=0.26u ng=4 as=7.68p ad=7.68p ps=33u pd=33u $ supplies the tail base current, wide for a low VGS at slow_cold
XRDH VREG dh VSS rppd w=0.5u l=14u $ keeps the follower drain below 1.6 V, with room for the kick at fast_hot
XCDH dh VSS cap_cmim w=8u l=8u $ about 100 fF, holds the drain at its DC level against the tails' kick at twice the ring frequency
XRH hb VSS VSS rppd w=0.5u l=40u
XRD ed VSS VSS rppd w=0.5u l=14.5u $ 7.5 kOhm, low drop keeps the ib_rbuf pin under 1.6 V

* Pin clamp
* Sink ib_rbuf while VREG is still low. The bias can be up before VREG, and the pin would then rise to VDDA
* with nothing to draw its current. The gate follows the follower drain, so the clamp is off in operation.
XMK ib_rbuf dh VSS ib_rbuf sg13_lv_pmos w=4u l=0.26u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u

* Branch A, prescaler and output buffer
XRAp VREG an VSS rppd w=2u l=4.3u $ about 600 Ohm, the drop sets the common mode near 1.5 V
XRAn VREG ap VSS rppd w=2u l=4.3u
XQAp an ip ta VSS npn13G2 Nx=1
XQAn ap in ta VSS npn13G2 Nx=1
XQTA ta hb eta VSS npn13G2 Nx=7 $ 1.0 mA, area makes up for the halved degeneration
XRTA eta VSS VSS rppd w=4u l=1.2u

* Branch B, sampler
XRBp VREG sn VSS rppd w=2u l=3.6u $ about 500 Ohm, no level shift because the sampler is AC-coupled
XRBn VREG sp VSS rppd w=2u l=3.6u
XQBp sn ip tb VSS npn13G2 Nx=1
XQBn sp in tb VSS npn13G2 Nx=1
XQTB tb hb etb VSS npn13G2 Nx=7 $ 1.0 mA
XRTB etb VSS VSS rppd w=4u l=1.2u

* Wire loads
Cw1 ap VSS 10f
Cw2 an VSS 10f
Cw3 sp VSS 10f
Cw4 sn VSS 10f
Cw5 ta VSS 3f
Cw6 tb VSS 3f
.ends ringbuf
