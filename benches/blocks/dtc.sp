DTC delay, range, INL, device limits, rail ramp and supply ripple

* analog rails of the DTC, refbuf and bias
* Each carries 10 MHz ripple or a ramp only when the control section alters its sources.
.csparam vddc={vdd}
.csparam vdddc={vddd}
VT0 vt0 VSS dc {vdd} sin({vdd} 0 10meg 0)
VTR vt vt0 pwl(0 0 1 0)
VA2 va2 vt 0
VF0 vf0 VSS dc {vdd} sin({vdd} 0 10meg 0)
VFR vf vf0 pwl(0 0 1 0)
VA1 va1 vf 0
VB0 vb0 VSS dc {vdd} sin({vdd} 0 10meg 0)
VBR vb vb0 pwl(0 0 1 0)

* digital rail
VD0 vdr0 VSS {vddd}
VDR vdr vdr0 pwl(0 0 1 0)
VD1 vd1 vdr 0
VD2 vd2 vdr 0
VL vl vdr 0
VSS VSS 0 0

* bias block, unused outputs into npn diodes
XBIAS vb VSS vbg vpre ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_pre ib_cp ib_out bias
XRPRE vpre VSS VSS rppd w=1u l=48.3u
XQB1 ib_reg ib_reg VSS VSS npn13G2 Nx=1
XQB2 ib_vtoi ib_vtoi VSS VSS npn13G2 Nx=1
XQB3 ib_ptat ib_ptat VSS VSS npn13G2 Nx=1
XQB4 ib_rbuf ib_rbuf VSS VSS npn13G2 Nx=1
XQB5 ib_gm ib_gm VSS VSS npn13G2 Nx=1
XQB6 ib_pre ib_pre VSS VSS npn13G2 Nx=1
XQB7 ib_cp ib_cp VSS VSS npn13G2 Nx=1
XQB8 ib_out ib_out VSS VSS npn13G2 Nx=1

* REF through 50 Ohm, starting at mid level so that the AC coupling starts balanced
VREF src VSS PWL(0 0.6 0.5n 0.6 0.65n 1.2 4.35n 1.2 4.65n 0 8.35n 0 8.65n 1.2) r=0.65n
RS src REF 50

* blocks under test
XREF va1 vd1 VSS REF ib_ref rp rn clk refbuf
XDTC va2 vd2 VSS rp rn ib_dtc c0 c1 c2 c3 c4 c5 c6 c7 s0 s1 sclk dtc

* clk load, four flip-flop clock inputs and wire
XCK clk VSS cap_cmim w=4.5u l=4.5u

* sclk load: sampler, comparator clock, code register
* The sampler presents 235 fF (both 48 um switches, the dummy's inverter and cancelling devices, the
* Gm window and the comparator timing). The capacitor takes it less the inverter's input.
XCS sclk VSS cap_cmim w=12.3u l=12.3u
XLC cmpclk sclk vl VSS sg13g2_inv_2
XLR regclk sclk vl VSS sg13g2_buf_1

* replicas of the tail units at fixed drain voltages, for their saturation voltage
* They copy ib_dtc from the DTC's own mirror pin. Set 1 is the large unit (XMT6 behind fpm), set 2
* the small unit of XMT5 and XMT8, on a copy of the DTC's turn-round into a small diode.
XREPC1 repbsp ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XREPC2 repbsp repbsp va2 va2 sg13_hv_pmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XREPC3 repbsn repbsp va2 va2 sg13_hv_pmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XREPC4 repbsn repbsn VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XREP1s2 drep1s2 ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
VREP1s2 drep1s2 VSS 0.10
XREP1s3 drep1s3 ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
VREP1s3 drep1s3 VSS 0.15
XREP1s4 drep1s4 ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
VREP1s4 drep1s4 VSS 0.20
XREP1s5 drep1s5 ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
VREP1s5 drep1s5 VSS 0.25
XREP1s6 drep1s6 ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
VREP1s6 drep1s6 VSS 0.30
XREP1s7 drep1s7 ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
VREP1s7 drep1s7 VSS 0.35
XREP1s8 drep1s8 ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
VREP1s8 drep1s8 VSS 0.40
XREP1s9 drep1s9 ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
VREP1s9 drep1s9 VSS 0.45
XREP1s20 drep1s20 ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
VREP1s20 drep1s20 VSS 1.00
XREP2s2 drep2s2 repbsn VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
VREP2s2 drep2s2 VSS 0.10
XREP2s3 drep2s3 repbsn VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
VREP2s3 drep2s3 VSS 0.15
XREP2s4 drep2s4 repbsn VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
VREP2s4 drep2s4 VSS 0.20
XREP2s5 drep2s5 repbsn VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
VREP2s5 drep2s5 VSS 0.25
XREP2s6 drep2s6 repbsn VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
VREP2s6 drep2s6 VSS 0.30
XREP2s7 drep2s7 repbsn VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
VREP2s7 drep2s7 VSS 0.35
XREP2s8 drep2s8 repbsn VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
VREP2s8 drep2s8 VSS 0.40
XREP2s9 drep2s9 repbsn VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
VREP2s9 drep2s9 VSS 0.45
XREP2s20 drep2s20 repbsn VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
VREP2s20 drep2s20 VSS 1.00

* code and range through 2 kOhm, changed 2.2 ns after each REF rising edge
* hold at 1 V freezes the code at top (c7 only) and the range at 11, for the ramp and ripple cases.
VHOLD hold VSS 0
VTOP top VSS 0
BD0 d0 VSS V = v(d0r) * (1 - v(hold))
BD1 d1 VSS V = v(d1r) * (1 - v(hold))
BD2 d2 VSS V = v(d2r) * (1 - v(hold))
BD3 d3 VSS V = v(d3r) * (1 - v(hold))
BD4 d4 VSS V = v(d4r) * (1 - v(hold))
BD5 d5 VSS V = v(d5r) * (1 - v(hold))
BD6 d6 VSS V = v(d6r) * (1 - v(hold))
BD7 d7 VSS V = v(d7r) * (1 - v(hold)) + v(top)
BE0 e0 VSS V = v(e0r) * (1 - v(hold)) + {vddd} * v(hold)
BE1 e1 VSS V = v(e1r) * (1 - v(hold)) + {vddd} * v(hold)
RB0 d0 c0 2k
RB1 d1 c1 2k
RB2 d2 c2 2k
RB3 d3 c3 2k
RB4 d4 c4 2k
RB5 d5 c5 2k
RB6 d6 c6 2k
RB7 d7 c7 2k
RBS0 e0 s0 2k
RBS1 e1 s1 2k

* Six settling cycles, then 25 codes (every 16th code, 62 to 65, 124 to 131, 184, 192 and 255)
* in the order of a first-order accumulator with fraction 8/25, all at s1 s0 = 11.
* Then codes 0, 0 and 255 at s1 s0 = 00, 01 and 10 in turn.
VC0 d0r VSS PWL(0n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 66.7n 0 66.75n {vddd} 90.7n {vddd} 90.75n 0 114.7n 0 114.75n {vddd} 122.7n {vddd} 122.75n 0 130.7n 0 130.75n {vddd} 138.7n {vddd} 138.75n 0 162.7n 0 162.75n {vddd} 170.7n {vddd} 170.75n 0 218.7n 0 218.75n {vddd} 226.7n {vddd} 226.75n 0 266.7n 0 266.75n {vddd} 274.7n {vddd} 274.75n 0 290.7n 0 290.75n {vddd} 298.7n {vddd} 298.75n 0 314.7n 0 314.75n {vddd})
VC1 d1r VSS PWL(0n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 74.7n 0 74.75n {vddd} 82.7n {vddd} 82.75n 0 114.7n 0 114.75n {vddd} 122.7n {vddd} 122.75n 0 130.7n 0 130.75n {vddd} 146.7n {vddd} 146.75n 0 154.7n 0 154.75n {vddd} 162.7n {vddd} 162.75n 0 218.7n 0 218.75n {vddd} 226.7n {vddd} 226.75n 0 242.7n 0 242.75n {vddd} 250.7n {vddd} 250.75n 0 266.7n 0 266.75n {vddd} 274.7n {vddd} 274.75n 0 290.7n 0 290.75n {vddd} 298.7n {vddd} 298.75n 0 314.7n 0 314.75n {vddd})
VC2 d2r VSS PWL(0n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 74.7n 0 74.75n {vddd} 82.7n {vddd} 82.75n 0 114.7n 0 114.75n {vddd} 122.7n {vddd} 122.75n 0 130.7n 0 130.75n {vddd} 146.7n {vddd} 146.75n 0 154.7n 0 154.75n {vddd} 170.7n {vddd} 170.75n 0 186.7n 0 186.75n {vddd} 194.7n {vddd} 194.75n 0 266.7n 0 266.75n {vddd} 274.7n {vddd} 274.75n 0 290.7n 0 290.75n {vddd} 298.7n {vddd} 298.75n 0 314.7n 0 314.75n {vddd})
VC3 d3r VSS PWL(0n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 34.7n 0 34.75n {vddd} 42.7n {vddd} 42.75n 0 74.7n 0 74.75n {vddd} 82.7n {vddd} 82.75n 0 114.7n 0 114.75n {vddd} 146.7n {vddd} 146.75n 0 154.7n 0 154.75n {vddd} 170.7n {vddd} 170.75n 0 186.7n 0 186.75n {vddd} 194.7n {vddd} 194.75n 0 266.7n 0 266.75n {vddd} 274.7n {vddd} 274.75n 0 290.7n 0 290.75n {vddd} 298.7n {vddd} 298.75n 0 314.7n 0 314.75n {vddd})
VC4 d4r VSS PWL(0n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 34.7n 0 34.75n {vddd} 42.7n {vddd} 42.75n 0 58.7n 0 58.75n {vddd} 66.7n {vddd} 66.75n 0 74.7n 0 74.75n {vddd} 82.7n {vddd} 82.75n 0 114.7n 0 114.75n {vddd} 170.7n {vddd} 170.75n 0 178.7n 0 178.75n {vddd} 202.7n {vddd} 202.75n 0 210.7n 0 210.75n {vddd} 218.7n {vddd} 218.75n 0 226.7n 0 226.75n {vddd} 234.7n {vddd} 234.75n 0 266.7n 0 266.75n {vddd} 274.7n {vddd} 274.75n 0 290.7n 0 290.75n {vddd} 298.7n {vddd} 298.75n 0 314.7n 0 314.75n {vddd})
VC5 d5r VSS PWL(0n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 34.7n 0 34.75n {vddd} 50.7n {vddd} 50.75n 0 74.7n 0 74.75n {vddd} 82.7n {vddd} 82.75n 0 114.7n 0 114.75n {vddd} 194.7n {vddd} 194.75n 0 202.7n 0 202.75n {vddd} 218.7n {vddd} 218.75n 0 234.7n 0 234.75n {vddd} 242.7n {vddd} 242.75n 0 266.7n 0 266.75n {vddd} 274.7n {vddd} 274.75n 0 290.7n 0 290.75n {vddd} 298.7n {vddd} 298.75n 0 314.7n 0 314.75n {vddd})
VC6 d6r VSS PWL(0n 0 18.7n 0 18.75n {vddd} 34.7n {vddd} 34.75n 0 58.7n 0 58.75n {vddd} 66.7n {vddd} 66.75n 0 74.7n 0 74.75n {vddd} 90.7n {vddd} 90.75n 0 98.7n 0 98.75n {vddd} 122.7n {vddd} 122.75n 0 138.7n 0 138.75n {vddd} 146.7n {vddd} 146.75n 0 162.7n 0 162.75n {vddd} 170.7n {vddd} 170.75n 0 186.7n 0 186.75n {vddd} 194.7n {vddd} 194.75n 0 210.7n 0 210.75n {vddd} 218.7n {vddd} 218.75n 0 234.7n 0 234.75n {vddd} 242.7n {vddd} 242.75n 0 266.7n 0 266.75n {vddd} 274.7n {vddd} 274.75n 0 290.7n 0 290.75n {vddd} 298.7n {vddd} 298.75n 0 314.7n 0 314.75n {vddd})
VC7 d7r VSS PWL(0n {vddd} 10.7n {vddd} 10.75n 0 18.7n 0 18.75n {vddd} 26.7n {vddd} 26.75n 0 34.7n 0 34.75n {vddd} 42.7n {vddd} 42.75n 0 66.7n 0 66.75n {vddd} 82.7n {vddd} 82.75n 0 90.7n 0 90.75n {vddd} 106.7n {vddd} 106.75n 0 122.7n 0 122.75n {vddd} 130.7n {vddd} 130.75n 0 146.7n 0 146.75n {vddd} 154.7n {vddd} 154.75n 0 170.7n 0 170.75n {vddd} 178.7n {vddd} 178.75n 0 194.7n 0 194.75n {vddd} 202.7n {vddd} 202.75n 0 218.7n 0 218.75n {vddd} 226.7n {vddd} 226.75n 0 242.7n 0 242.75n {vddd} 250.7n {vddd} 250.75n 0 266.7n 0 266.75n {vddd} 274.7n {vddd} 274.75n 0 290.7n 0 290.75n {vddd} 298.7n {vddd} 298.75n 0 314.7n 0 314.75n {vddd})
VS0 e0r VSS PWL(0n {vddd} 250.7n {vddd} 250.75n 0 274.7n 0 274.75n {vddd} 298.7n {vddd} 298.75n 0)
VS1 e1r VSS PWL(0n {vddd} 250.7n {vddd} 250.75n 0 298.7n 0 298.75n {vddd})

.control
set num_threads=1
save REF sclk vd2 va2 VA2#branch VD2#branch ib_dtc c0 c7 xdtc.refresh xdtc.y1 xdtc.y2 xdtc.t8 xdtc.run xdtc.fpm
save VREP1s2#branch VREP1s3#branch VREP1s4#branch VREP1s5#branch VREP1s6#branch VREP1s7#branch VREP1s8#branch VREP1s9#branch VREP1s20#branch
save VREP2s2#branch VREP2s3#branch VREP2s4#branch VREP2s5#branch VREP2s6#branch VREP2s7#branch VREP2s8#branch VREP2s9#branch VREP2s20#branch
save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(rn) v(rp)
save v(s0) v(s1) v(sclk) v(va2) v(vd2) v(xdtc.a1n) v(xdtc.a1p) v(xdtc.a2n) v(xdtc.a2p) v(xdtc.b0n)
save v(xdtc.b0p) v(xdtc.b1n) v(xdtc.b1p) v(xdtc.b2n) v(xdtc.b2p) v(xdtc.b3n) v(xdtc.b3p) v(xdtc.b4n) v(xdtc.b4p) v(xdtc.b5n)
save v(xdtc.b5p) v(xdtc.b6n) v(xdtc.b6p) v(xdtc.b7n) v(xdtc.b7p) v(xdtc.dn) v(xdtc.dp) v(xdtc.e2n) v(xdtc.e2p) v(xdtc.fn)
save v(xdtc.fp) v(xdtc.idle) v(xdtc.k1) v(xdtc.k2) v(xdtc.l1n) v(xdtc.l1p) v(xdtc.l2n) v(xdtc.l2p) v(xdtc.m1) v(xdtc.m2)
save v(xdtc.ra1) v(xdtc.ra2) v(xdtc.rb1) v(xdtc.rb2) v(xdtc.rc1) v(xdtc.refresh) v(xdtc.rn1) v(xdtc.rn2) v(xdtc.run) v(xdtc.s0b)
save v(xdtc.s1b) v(xdtc.sd2) v(xdtc.sd3) v(xdtc.t1) v(xdtc.t2) v(xdtc.t4) v(xdtc.t6) v(xdtc.t7) v(xdtc.t8) v(xdtc.vbp)
save v(xdtc.y1) v(xdtc.y2) v(xdtc.z0) v(xdtc.z1)
* Tighten the tolerances, because with the defaults the receiver edge moved by up to 1 ps
* with the time-step grid, which showed as INL.
option trtol=1 reltol=1e-4
set vcemax = 0
set vcevmax = 0
set vbemax = 0
set lvmax = 0
set vce_worst = none
set vcev_worst = none
set vbe_worst = none
set lv_worst = none
let vh = vdddc / 2
let ripple_cycles = 15

foreach case 1 2 3 4
  * set up the case
  if $case = 1
    set label = stepped
    echo dtc bench: stepped codes over 40 reference cycles
    tran 20p 322.5n
  end
  if $case = 2
    set label = ramp
    * VDDA and VDDD rise in 1 ns from 2 ns, code 0, and the bias rail follows at 100 ns,
    * so that ib_dtc stays at zero for about 100 ns with VDDA up.
    echo dtc bench: 1 ns rail ramp with the bias held off for 100 ns
    alter VHOLD dc = 1
    alter @VTR[pwl] = [ 0 -$&vddc 2n -$&vddc 3n 0 ]
    alter @VFR[pwl] = [ 0 -$&vddc 2n -$&vddc 3n 0 ]
    alter @VDR[pwl] = [ 0 -$&vdddc 2n -$&vdddc 3n 0 ]
    alter @VBR[pwl] = [ 0 -$&vddc 100n -$&vddc 101n 0 ]
    tran 20p 320n
  end
  if $case = 3
    set label = quiet
    echo dtc bench: code 128 on quiet rails
    alter @VTR[pwl] = [ 0 0 1 0 ]
    alter @VFR[pwl] = [ 0 0 1 0 ]
    alter @VDR[pwl] = [ 0 0 1 0 ]
    alter @VBR[pwl] = [ 0 0 1 0 ]
    alter VTOP dc = $&vdddc
    tran 20p 124n
  end
  if $case = 4
    set label = ripple
    echo dtc bench: code 128 with 10 mV of 10 MHz on every analog rail
    alter @VT0[sin] = [ $&vddc 10m 10meg 0 ]
    alter @VF0[sin] = [ $&vddc 10m 10meg 0 ]
    alter @VB0[sin] = [ $&vddc 10m 10meg 0 ]
    tran 20p 124n
  end

  * device limits over the whole run
  * npn13G2 and npn13G2v, collector to emitter and reverse base-emitter
  let dv = vecmax(v(xdtc.a1n) - v(xdtc.t1))
  if dv > $vcemax
    set vcemax = $&dv
    set vce_worst = "XQ11 in $label"
  end
  let dv = vecmax(v(xdtc.t1) - v(rp))
  if dv > $vbemax
    set vbemax = $&dv
    set vbe_worst = "XQ11 in $label"
  end
  let dv = vecmax(v(xdtc.a1p) - v(xdtc.t1))
  if dv > $vcemax
    set vcemax = $&dv
    set vce_worst = "XQ12 in $label"
  end
  let dv = vecmax(v(xdtc.t1) - v(rn))
  if dv > $vbemax
    set vbemax = $&dv
    set vbe_worst = "XQ12 in $label"
  end
  let dv = vecmax(v(xdtc.a2n) - v(xdtc.t2))
  if dv > $vcemax
    set vcemax = $&dv
    set vce_worst = "XQ21 in $label"
  end
  let dv = vecmax(v(xdtc.t2) - v(xdtc.a1p))
  if dv > $vbemax
    set vbemax = $&dv
    set vbe_worst = "XQ21 in $label"
  end
  let dv = vecmax(v(xdtc.a2p) - v(xdtc.t2))
  if dv > $vcemax
    set vcemax = $&dv
    set vce_worst = "XQ22 in $label"
  end
  let dv = vecmax(v(xdtc.t2) - v(xdtc.a1n))
  if dv > $vbemax
    set vbemax = $&dv
    set vbe_worst = "XQ22 in $label"
  end
  let dv = vecmax(v(va2) - v(xdtc.e2p))
  if dv > $vcemax
    set vcemax = $&dv
    set vce_worst = "XQ31 in $label"
  end
  let dv = vecmax(v(xdtc.e2p) - v(xdtc.a2p))
  if dv > $vbemax
    set vbemax = $&dv
    set vbe_worst = "XQ31 in $label"
  end
  let dv = vecmax(v(va2) - v(xdtc.e2n))
  if dv > $vcemax
    set vcemax = $&dv
    set vce_worst = "XQ32 in $label"
  end
  let dv = vecmax(v(xdtc.e2n) - v(xdtc.a2n))
  if dv > $vbemax
    set vbemax = $&dv
    set vbe_worst = "XQ32 in $label"
  end
  let dv = vecmax(v(xdtc.dn) - v(xdtc.t4))
  if dv > $vcevmax
    set vcevmax = $&dv
    set vcev_worst = "XQ41 in $label"
  end
  let dv = vecmax(v(xdtc.t4) - v(xdtc.e2p))
  if dv > $vbemax
    set vbemax = $&dv
    set vbe_worst = "XQ41 in $label"
  end
  let dv = vecmax(v(xdtc.dp) - v(xdtc.t4))
  if dv > $vcevmax
    set vcevmax = $&dv
    set vcev_worst = "XQ42 in $label"
  end
  let dv = vecmax(v(xdtc.t4) - v(xdtc.e2n))
  if dv > $vbemax
    set vbemax = $&dv
    set vbe_worst = "XQ42 in $label"
  end
  let dv = vecmax(v(va2) - v(xdtc.fp))
  if dv > $vcevmax
    set vcevmax = $&dv
    set vcev_worst = "XQ51 in $label"
  end
  let dv = vecmax(v(xdtc.fp) - v(xdtc.dp))
  if dv > $vbemax
    set vbemax = $&dv
    set vbe_worst = "XQ51 in $label"
  end
  let dv = vecmax(v(va2) - v(xdtc.fn))
  if dv > $vcevmax
    set vcevmax = $&dv
    set vcev_worst = "XQ52 in $label"
  end
  let dv = vecmax(v(xdtc.fn) - v(xdtc.dn))
  if dv > $vbemax
    set vbemax = $&dv
    set vbe_worst = "XQ52 in $label"
  end
  let dv = vecmax(v(xdtc.l1n) - v(xdtc.t6))
  if dv > $vcevmax
    set vcevmax = $&dv
    set vcev_worst = "XQ61 in $label"
  end
  let dv = vecmax(v(xdtc.t6) - v(xdtc.fp))
  if dv > $vbemax
    set vbemax = $&dv
    set vbe_worst = "XQ61 in $label"
  end
  let dv = vecmax(v(xdtc.l1p) - v(xdtc.t6))
  if dv > $vcevmax
    set vcevmax = $&dv
    set vcev_worst = "XQ62 in $label"
  end
  let dv = vecmax(v(xdtc.t6) - v(xdtc.fn))
  if dv > $vbemax
    set vbemax = $&dv
    set vbe_worst = "XQ62 in $label"
  end
  let dv = vecmax(v(xdtc.l2n) - v(xdtc.t7))
  if dv > $vcemax
    set vcemax = $&dv
    set vce_worst = "XQ71 in $label"
  end
  let dv = vecmax(v(xdtc.t7) - v(xdtc.l1p))
  if dv > $vbemax
    set vbemax = $&dv
    set vbe_worst = "XQ71 in $label"
  end
  let dv = vecmax(v(xdtc.l2p) - v(xdtc.t7))
  if dv > $vcemax
    set vcemax = $&dv
    set vce_worst = "XQ72 in $label"
  end
  let dv = vecmax(v(xdtc.t7) - v(xdtc.l1n))
  if dv > $vbemax
    set vbemax = $&dv
    set vbe_worst = "XQ72 in $label"
  end
  let dv = vecmax(v(va2) - v(xdtc.k1))
  if dv > $vcemax
    set vcemax = $&dv
    set vce_worst = "XQ81 in $label"
  end
  let dv = vecmax(v(xdtc.k1) - v(xdtc.l2n))
  if dv > $vbemax
    set vbemax = $&dv
    set vbe_worst = "XQ81 in $label"
  end
  let dv = vecmax(v(va2) - v(xdtc.k2))
  if dv > $vcemax
    set vcemax = $&dv
    set vce_worst = "XQ82 in $label"
  end
  let dv = vecmax(v(xdtc.k2) - v(xdtc.l2p))
  if dv > $vbemax
    set vbemax = $&dv
    set vbe_worst = "XQ82 in $label"
  end
  let dv = vecmax(v(xdtc.sd2) - v(xdtc.sd3))
  if dv > $vcemax
    set vcemax = $&dv
    set vce_worst = "XQS in $label"
  end
  * thin-oxide MOS, every pair of drain, gate, source and bulk
  let dv = max(max(vecmax(abs(v(xdtc.b0p) - v(c0))), vecmax(abs(v(xdtc.b0p)))), vecmax(abs(v(c0))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XM0P in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.b0p) - v(xdtc.refresh))), vecmax(abs(v(xdtc.b0p) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.b0p)))), vecmax(abs(v(xdtc.refresh) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.refresh)))), vecmax(abs(v(xdtc.vbp))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMR0P in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.b0n) - v(c0))), vecmax(abs(v(xdtc.b0n)))), vecmax(abs(v(c0))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XM0N in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.b0n) - v(xdtc.refresh))), vecmax(abs(v(xdtc.b0n) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.b0n)))), vecmax(abs(v(xdtc.refresh) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.refresh)))), vecmax(abs(v(xdtc.vbp))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMR0N in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.b1p) - v(c1))), vecmax(abs(v(xdtc.b1p)))), vecmax(abs(v(c1))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XM1P in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.b1p) - v(xdtc.refresh))), vecmax(abs(v(xdtc.b1p) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.b1p)))), vecmax(abs(v(xdtc.refresh) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.refresh)))), vecmax(abs(v(xdtc.vbp))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMR1P in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.b1n) - v(c1))), vecmax(abs(v(xdtc.b1n)))), vecmax(abs(v(c1))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XM1N in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.b1n) - v(xdtc.refresh))), vecmax(abs(v(xdtc.b1n) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.b1n)))), vecmax(abs(v(xdtc.refresh) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.refresh)))), vecmax(abs(v(xdtc.vbp))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMR1N in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.b2p) - v(c2))), vecmax(abs(v(xdtc.b2p)))), vecmax(abs(v(c2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XM2P in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.b2p) - v(xdtc.refresh))), vecmax(abs(v(xdtc.b2p) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.b2p)))), vecmax(abs(v(xdtc.refresh) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.refresh)))), vecmax(abs(v(xdtc.vbp))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMR2P in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.b2n) - v(c2))), vecmax(abs(v(xdtc.b2n)))), vecmax(abs(v(c2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XM2N in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.b2n) - v(xdtc.refresh))), vecmax(abs(v(xdtc.b2n) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.b2n)))), vecmax(abs(v(xdtc.refresh) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.refresh)))), vecmax(abs(v(xdtc.vbp))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMR2N in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.b3p) - v(c3))), vecmax(abs(v(xdtc.b3p)))), vecmax(abs(v(c3))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XM3P in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.b3p) - v(xdtc.refresh))), vecmax(abs(v(xdtc.b3p) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.b3p)))), vecmax(abs(v(xdtc.refresh) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.refresh)))), vecmax(abs(v(xdtc.vbp))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMR3P in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.b3n) - v(c3))), vecmax(abs(v(xdtc.b3n)))), vecmax(abs(v(c3))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XM3N in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.b3n) - v(xdtc.refresh))), vecmax(abs(v(xdtc.b3n) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.b3n)))), vecmax(abs(v(xdtc.refresh) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.refresh)))), vecmax(abs(v(xdtc.vbp))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMR3N in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.b4p) - v(c4))), vecmax(abs(v(xdtc.b4p)))), vecmax(abs(v(c4))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XM4P in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.b4p) - v(xdtc.refresh))), vecmax(abs(v(xdtc.b4p) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.b4p)))), vecmax(abs(v(xdtc.refresh) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.refresh)))), vecmax(abs(v(xdtc.vbp))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMR4P in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.b4n) - v(c4))), vecmax(abs(v(xdtc.b4n)))), vecmax(abs(v(c4))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XM4N in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.b4n) - v(xdtc.refresh))), vecmax(abs(v(xdtc.b4n) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.b4n)))), vecmax(abs(v(xdtc.refresh) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.refresh)))), vecmax(abs(v(xdtc.vbp))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMR4N in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.b5p) - v(c5))), vecmax(abs(v(xdtc.b5p)))), vecmax(abs(v(c5))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XM5P in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.b5p) - v(xdtc.refresh))), vecmax(abs(v(xdtc.b5p) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.b5p)))), vecmax(abs(v(xdtc.refresh) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.refresh)))), vecmax(abs(v(xdtc.vbp))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMR5P in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.b5n) - v(c5))), vecmax(abs(v(xdtc.b5n)))), vecmax(abs(v(c5))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XM5N in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.b5n) - v(xdtc.refresh))), vecmax(abs(v(xdtc.b5n) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.b5n)))), vecmax(abs(v(xdtc.refresh) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.refresh)))), vecmax(abs(v(xdtc.vbp))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMR5N in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.b6p) - v(c6))), vecmax(abs(v(xdtc.b6p)))), vecmax(abs(v(c6))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XM6P in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.b6p) - v(xdtc.refresh))), vecmax(abs(v(xdtc.b6p) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.b6p)))), vecmax(abs(v(xdtc.refresh) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.refresh)))), vecmax(abs(v(xdtc.vbp))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMR6P in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.b6n) - v(c6))), vecmax(abs(v(xdtc.b6n)))), vecmax(abs(v(c6))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XM6N in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.b6n) - v(xdtc.refresh))), vecmax(abs(v(xdtc.b6n) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.b6n)))), vecmax(abs(v(xdtc.refresh) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.refresh)))), vecmax(abs(v(xdtc.vbp))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMR6N in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.b7p) - v(c7))), vecmax(abs(v(xdtc.b7p)))), vecmax(abs(v(c7))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XM7P in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.b7p) - v(xdtc.refresh))), vecmax(abs(v(xdtc.b7p) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.b7p)))), vecmax(abs(v(xdtc.refresh) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.refresh)))), vecmax(abs(v(xdtc.vbp))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMR7P in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.b7n) - v(c7))), vecmax(abs(v(xdtc.b7n)))), vecmax(abs(v(c7))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XM7N in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.b7n) - v(xdtc.refresh))), vecmax(abs(v(xdtc.b7n) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.b7n)))), vecmax(abs(v(xdtc.refresh) - v(xdtc.vbp)))), vecmax(abs(v(xdtc.refresh)))), vecmax(abs(v(xdtc.vbp))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMR7N in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.s0b) - v(s0))), vecmax(abs(v(xdtc.s0b) - v(vd2)))), vecmax(abs(v(s0) - v(vd2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XIS0P in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.s0b) - v(s0))), vecmax(abs(v(xdtc.s0b)))), vecmax(abs(v(s0))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XIS0N in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.s1b) - v(s1))), vecmax(abs(v(xdtc.s1b) - v(vd2)))), vecmax(abs(v(s1) - v(vd2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XIS1P in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.s1b) - v(s1))), vecmax(abs(v(xdtc.s1b)))), vecmax(abs(v(s1))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XIS1N in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.ra1) - v(sclk))), vecmax(abs(v(xdtc.ra1) - v(vd2)))), vecmax(abs(v(sclk) - v(vd2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMRA1 in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.ra1) - v(sclk))), vecmax(abs(v(xdtc.ra1)))), vecmax(abs(v(sclk))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMRA2 in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.rb1) - v(xdtc.ra2))), vecmax(abs(v(xdtc.rb1) - v(vd2)))), vecmax(abs(v(xdtc.ra2) - v(vd2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMRB1 in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.rb1) - v(xdtc.ra2))), vecmax(abs(v(xdtc.rb1)))), vecmax(abs(v(xdtc.ra2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMRB2 in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.rc1) - v(xdtc.rb2))), vecmax(abs(v(xdtc.rc1) - v(vd2)))), vecmax(abs(v(xdtc.rb2) - v(vd2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMRC1 in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.rc1) - v(xdtc.rb2))), vecmax(abs(v(xdtc.rc1)))), vecmax(abs(v(xdtc.rb2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMRC2 in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.rn1) - v(xdtc.rb1))), vecmax(abs(v(xdtc.rn1) - v(vd2)))), vecmax(abs(v(xdtc.rb1) - v(vd2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMRN1 in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.refresh) - v(xdtc.rc1))), vecmax(abs(v(xdtc.refresh) - v(xdtc.rn1)))), vecmax(abs(v(xdtc.refresh) - v(vd2)))), vecmax(abs(v(xdtc.rc1) - v(xdtc.rn1)))), vecmax(abs(v(xdtc.rc1) - v(vd2)))), vecmax(abs(v(xdtc.rn1) - v(vd2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMRN2 in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.refresh) - v(xdtc.rb1))), vecmax(abs(v(xdtc.refresh) - v(xdtc.rn2)))), vecmax(abs(v(xdtc.refresh)))), vecmax(abs(v(xdtc.rb1) - v(xdtc.rn2)))), vecmax(abs(v(xdtc.rb1)))), vecmax(abs(v(xdtc.rn2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMRN3 in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.refresh) - v(xdtc.rc1))), vecmax(abs(v(xdtc.refresh) - v(xdtc.rn2)))), vecmax(abs(v(xdtc.refresh)))), vecmax(abs(v(xdtc.rc1) - v(xdtc.rn2)))), vecmax(abs(v(xdtc.rc1)))), vecmax(abs(v(xdtc.rn2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMRN4 in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.rn2) - v(xdtc.run))), vecmax(abs(v(xdtc.rn2)))), vecmax(abs(v(xdtc.run))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMRN5 in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.refresh) - v(xdtc.run))), vecmax(abs(v(xdtc.refresh) - v(vd2)))), vecmax(abs(v(xdtc.run) - v(vd2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMRN6 in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.idle))), vecmax(abs(v(xdtc.idle) - v(vd2)))), vecmax(abs(v(vd2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMI2 in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.run) - v(xdtc.idle))), vecmax(abs(v(xdtc.run) - v(vd2)))), vecmax(abs(v(xdtc.idle) - v(vd2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMI3 in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.run) - v(xdtc.idle))), vecmax(abs(v(xdtc.run)))), vecmax(abs(v(xdtc.idle))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMI4 in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.y2) - v(xdtc.m2))), vecmax(abs(v(xdtc.y2) - v(xdtc.t8)))), vecmax(abs(v(xdtc.y2)))), vecmax(abs(v(xdtc.m2) - v(xdtc.t8)))), vecmax(abs(v(xdtc.m2)))), vecmax(abs(v(xdtc.t8))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMN1 in $label"
  end
  let dv = max(max(max(max(max(vecmax(abs(v(xdtc.y1) - v(xdtc.m1))), vecmax(abs(v(xdtc.y1) - v(xdtc.t8)))), vecmax(abs(v(xdtc.y1)))), vecmax(abs(v(xdtc.m1) - v(xdtc.t8)))), vecmax(abs(v(xdtc.m1)))), vecmax(abs(v(xdtc.t8))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMN2 in $label"
  end
  let dv = vecmax(abs(v(xdtc.y2) - v(vd2)))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMP1 in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.y1) - v(xdtc.y2))), vecmax(abs(v(xdtc.y1) - v(vd2)))), vecmax(abs(v(xdtc.y2) - v(vd2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMP2 in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.z0) - v(xdtc.y1))), vecmax(abs(v(xdtc.z0) - v(vd2)))), vecmax(abs(v(xdtc.y1) - v(vd2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMP5 in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.z0) - v(xdtc.y1))), vecmax(abs(v(xdtc.z0)))), vecmax(abs(v(xdtc.y1))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMN5 in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.z1) - v(xdtc.z0))), vecmax(abs(v(xdtc.z1) - v(vd2)))), vecmax(abs(v(xdtc.z0) - v(vd2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMP3 in $label"
  end
  let dv = max(max(vecmax(abs(v(xdtc.z1) - v(xdtc.z0))), vecmax(abs(v(xdtc.z1)))), vecmax(abs(v(xdtc.z0))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMN3 in $label"
  end
  let dv = max(max(vecmax(abs(v(sclk) - v(xdtc.z1))), vecmax(abs(v(sclk) - v(vd2)))), vecmax(abs(v(xdtc.z1) - v(vd2))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMP4 in $label"
  end
  let dv = max(max(vecmax(abs(v(sclk) - v(xdtc.z1))), vecmax(abs(v(sclk)))), vecmax(abs(v(xdtc.z1))))
  if dv > $lvmax
    set lvmax = $&dv
    set lv_worst = "XMN4 in $label"
  end
  echo dtc bench: $label run checked, lv $lvmax, vce $vcemax, vcev $vcevmax

  * stepped case: delay, range, INL, fall time, headroom
  if $case = 1
  * delay from REF at the pin to sclk falling, one a cycle
  * Clear dk before each meas, because a failed meas keeps its old value.
  let delay = vector(40)
  let k = 0
  while k < 40
    let tk = 8.5e-9 + k * 8e-9 - 0.3e-9
    let dk = 0
    meas tran dk trig v(REF) val=0.6 rise=1 td=$&tk targ v(sclk) val=$&vh fall=1 td=$&tk
    let delay[k] = dk
    let k = k + 1
  end
  echo dtc bench: delays measured
  compose code values 128 0 255 64 184 32 0 80 129 255 65 128 192 64 127 184 63 126 176 62 125 160 48 124 144 32 112 131 16 96 130 0 0 255 0 0 255 0 0 255

  * widest range and offsets, from the stepped sequence
  let first = 6
  let last = 6 + 25 - 1
  let dzero = 0
  let dtop = 0
  let k = first
  while k <= last
    if code[k] = 0
      let dzero = delay[k]
    end
    if code[k] = 255
      let dtop = delay[k]
    end
    let k = k + 1
  end
  let range_ps = (dtop - dzero) * 1e12
  let lsb_ps = range_ps / 255
  echo range_ps = $&range_ps
  echo lsb_ps = $&lsb_ps
  foreach target 0 64 128 192 255
    let k = first
    while k <= last
      if code[k] = $target
        let dcode = delay[k] * 1e12
      end
      let k = k + 1
    end
    echo d{$target}_ps = $&dcode
  end

  * best-fit line over the codes that span 400 ps and 286 ps
  foreach span 400 286
    let n = 0
    let sx = 0
    let sy = 0
    let sxx = 0
    let sxy = 0
    let k = first
    while k <= last
      let y = (delay[k] - dzero) * 1e12
      if y <= $span
        let n = n + 1
        let sx = sx + code[k]
        let sy = sy + y
        let sxx = sxx + code[k] * code[k]
        let sxy = sxy + code[k] * y
      end
      let k = k + 1
    end
    let slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
    let offset = (sy - slope * sx) / n
    let worst = 0
    let k = first
    while k <= last
      let y = (delay[k] - dzero) * 1e12
      if y <= $span
        let err = abs(y - offset - slope * code[k])
        if err > worst
          let worst = err
        end
      end
      let k = k + 1
    end
    if $span = 400
      echo inl_ps = $&worst
      echo inl_codes = $&n
    else
      echo inl286_ps = $&worst
    end
  end

  * narrower range settings, codes 0 and 255 after one settling cycle
  let k = 6 + 25
  foreach setting 00 01 10
    let doff = delay[k + 1] * 1e12
    let dspan = (delay[k + 2] - delay[k + 1]) * 1e12
    echo offset_s{$setting}_ps = $&doff
    echo range_s{$setting}_ps = $&dspan
    let k = k + 3
  end

  * sclk fall time and supply currents over the last stepped cycle
  let tf0 = 8.5e-9 + last * 8e-9 - 0.3e-9
  let vlo = vdddc * 0.2
  let vhi = vdddc * 0.8
  meas tran tfall trig v(sclk) val=$&vhi fall=1 td=$&tf0 targ v(sclk) val=$&vlo fall=1 td=$&tf0
  let fall_ps = tfall * 1e12
  echo fall_ps = $&fall_ps

  * refresh pulse after the same sclk edge
  meas tran tsclk when v(sclk)=$&vh fall=1 td=$&tf0
  meas tran ton when v(xdtc.refresh)=$&vh rise=1 td=$&tf0
  meas tran toff when v(xdtc.refresh)=$&vh fall=1 td=$&tf0
  let refresh_on_ns = (ton - tsclk) * 1e9
  let refresh_off_ns = (toff - tsclk) * 1e9
  echo refresh_on_ns = $&refresh_on_ns
  echo refresh_off_ns = $&refresh_off_ns
  let tw1 = 8.5e-9 + (last - 1) * 8e-9
  let tw2 = tw1 + 8e-9
  meas tran ia avg i(VA2) from=$&tw1 to=$&tw2
  meas tran id avg i(VD2) from=$&tw1 to=$&tw2
  let idda_ma = -ia * 1e3
  let iddd_ma = -id * 1e3
  echo idda_ma = $&idda_ma
  echo iddd_ma = $&iddd_ma
  * tail headroom: least VDS over the stepped codes at s1 s0 = 11, against the saturation
  * voltage of its unit, the lowest replica drain voltage (0.05 V steps) at which the
  * current is within 10 % of its value at 0.45 V
  meas tran t4_min min v(xdtc.t4) from=50n to=250n
  meas tran t6_min min v(xdtc.t6) from=50n to=250n
  meas tran fpm_min min v(xdtc.fpm) from=50n to=250n
  let ib_pin_v = v(ib_dtc)[length(ib_dtc) - 1]
  echo ib_pin_v = $&ib_pin_v
  foreach set 1 2
    let last = length(ib_dtc) - 1
    let itop = -i(VREP{$set}s9)[last]
    let vdsat = 1
    foreach step 8 7 6 5 4 3 2
      let irep = -i(VREP{$set}s{$step})[last]
      if irep >= 0.9 * itop
        let vdsat = $step * 0.05
      end
    end
    if $set = 1
      let vdsat_large_v = vdsat
    else
      let vdsat_small_v = vdsat
    end
  end
  echo vdsat_large_v = $&vdsat_large_v
  echo vdsat_small_v = $&vdsat_small_v
  let headroom_t4_v = t4_min - vdsat_small_v
  let headroom_t6_v = t6_min - vdsat_small_v
  let headroom_fpm_v = fpm_min - vdsat_large_v
  echo t4_min_v = $&t4_min
  echo t6_min_v = $&t6_min
  echo fpm_min_v = $&fpm_min
  echo headroom_t4_v = $&headroom_t4_v
  echo headroom_t6_v = $&headroom_t6_v
  echo headroom_fpm_v = $&headroom_fpm_v
  end

  * ramp case: the DTC must run once the bias is up
  if $case = 2
    meas tran ib_up when v(ib_dtc)=0.5 rise=1
    let ramp_bias_ns = ib_up * 1e9
    echo ramp_bias_ns = $&ramp_bias_ns
    meas tran tfirst when v(sclk)=$&vh fall=1 td=$&ib_up
    let ramp_first_edge_ns = tfirst * 1e9
    echo ramp_first_edge_ns = $&ramp_first_edge_ns
  end

  * quiet and rippled cases: delay at each REF edge, error against the quiet run
  if $case > 2
      let delay_run = vector(15)
      let k = 0
      while k < ripple_cycles
        let tk = 8.5e-9 + k * 8e-9 - 0.3e-9
        let dk = 0
        meas tran dk trig v(REF) val=0.6 rise=1 td=$&tk targ v(sclk) val=$&vh fall=1 td=$&tk
        let delay_run[k] = dk
        let k = k + 1
      end
      if $case = 3
        set quietplot = $curplot
        let quiet_ps = delay_run[ripple_cycles - 1] * 1e12
        echo ripple_delay128_ps = $&quiet_ps
      else
        * skip the first two edges while the ripple starts
        let error = (delay_run - {$quietplot}.delay_run) * 1e12
        let lo = error[2]
        let hi = error[2]
        let k = 2
        while k < ripple_cycles
          let lo = min(lo, error[k])
          let hi = max(hi, error[k])
          let k = k + 1
        end
        let spread = hi - lo
        echo ripple_pp_ps = $&spread
      end
  end
end

echo vce_max_v = $vcemax
echo vcev_max_v = $vcevmax
echo vbe_rev_max_v = $vbemax
echo lv_max_v = $lvmax
echo dtc bench: largest npn13G2 VCE at $vce_worst, npn13G2v VCE at $vcev_worst
echo dtc bench: largest reverse VBE at $vbe_worst, lv pair at $lv_worst
echo dtc bench: done
.endc
.end
