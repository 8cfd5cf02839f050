* ECL digital-to-time converter

.subckt dtc VDDA VDDD VSS rp rn ib_dtc c0 c1 c2 c3 c4 c5 c6 c7 s0 s1 sclk

* bias mirror, 20 uA a unit
* Every tail is an hv device, because each one is off while VDDA is up until the bias fires, and its
* drain then floats to within a VBE of its base.
XMB ib_dtc ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u $ wide, about 0.2 V of VDS keeps a unit in saturation, pin near 0.9 V
XCB ib_dtc VSS cap_cmim w=26u l=26u $ 1 pF, holds the mirror gate against tail kicks
XMT1 t1m ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u m=12 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ 0.24 mA
XMT2 t2m ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u m=16 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ 0.32 mA
XMT3 e2pm ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u m=6 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ 0.12 mA
XMT4 e2nm ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u m=6 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMT5 t4 bsn VSS VSS sg13_hv_nmos w=2u l=0.45u m=30 as=0.96p ad=0.96p ps=4.96u pd=4.96u $ 0.6 mA in small units, because drain capacitance on t4 bends the code curve at low codes
XMT6 fpm ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u m=5 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ 0.1 mA
XMT7 fnm ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u m=5 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMT8 t6 bsn VSS VSS sg13_hv_nmos w=2u l=0.45u m=15 as=0.96p ad=0.96p ps=4.96u pd=4.96u $ 0.3 mA, small units like XMT5
XMT9 t7m ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u m=15 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ 0.3 mA
Cw01 ib_dtc VSS 30f

* reference for the small units of XMT5 and XMT8
* A small unit on the large diode's gate gave 0.8 mA in place of 0.6 mA at typical and 1.3 mA at
* fast, because its threshold moves with the corner unlike the long device's. This copy of ib_dtc
* is turned round through an hv PMOS mirror into a diode of the small unit itself.
XMC1 bsp ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u $ 20 uA copy
XMC2 bsp bsp VDDA VDDA sg13_hv_pmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u $ long, about 1.2 V below VDDA
XMC3 bsn bsp VDDA VDDA sg13_hv_pmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMC4 bsn bsn VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ same unit as XMT5 and XMT8
XCC bsn VSS cap_cmim w=26u l=26u $ 1 pF, holds the small units' gate against the kicks of t4 and t6
Cw02 bsp VSS 10f
Cw03 bsn VSS 20f

* series resistors
* They hide the large hv drains from the emitter nodes. t4 and t6 have no headroom for one, so their
* tails use small units with a diode of their own. A large drain on t4 makes the tail current overshoot as the pair
* switches, which gave 10 ps of INL at the low codes.
XRT1 t1 t1m VSS rppd w=1u l=9.6u $ 2.5 kOhm, 0.6 V at 0.24 mA
XRT2 t2 t2m VSS rppd w=1u l=7.2u $ 1.9 kOhm, 0.6 V at 0.32 mA
XRT3 e2p e2pm VSS rppd w=1u l=19.6u $ 5 kOhm, 0.6 V at 0.12 mA
XRT4 e2n e2nm VSS rppd w=1u l=19.6u
XRT6 fp fpm VSS rppd w=1u l=7.6u $ 2 kOhm, only 0.2 V because fp falls to about 0.6 V at slow_cold
XRT7 fn fnm VSS rppd w=1u l=7.6u
XRT9 t7 t7m VSS rppd w=1u l=7.6u $ 2 kOhm, 0.6 V at 0.3 mA

* first CML buffer
XQ11 a1n rp t1 VSS npn13G2 Nx=1 $ smallest device, far below its peak-fT current
XQ12 a1p rn t1 VSS npn13G2 Nx=1
XR11 VDDA a1n VSS rppd w=1u l=4.6u $ 1.25 kOhm, 0.3 V swing
XR12 VDDA a1p VSS rppd w=1u l=4.6u
Cw11 a1p VSS 3f
Cw12 a1n VSS 3f

* second CML buffer
XQ21 a2n a1p t2 VSS npn13G2 Nx=1
XQ22 a2p a1n t2 VSS npn13G2 Nx=1
XR21 VDDA a2n VSS rppd w=1u l=3.6u $ 1 kOhm
XR22 VDDA a2p VSS rppd w=1u l=3.6u
Cw21 a2p VSS 3f
Cw22 a2n VSS 3f

* level shift into the delay pair
XQ31 VDDA a2p e2p VSS npn13G2 Nx=1 $ keeps the delay pair out of saturation at the widest load
XQ32 VDDA a2n e2n VSS npn13G2 Nx=1

* delay pair
XQ41 dn e2p t4 VSS npn13G2v Nx=1 le=1.0u $ 2 VBE across it when off, so the 2.2 V device; the array RC sets the speed
XQ42 dp e2n t4 VSS npn13G2v Nx=1 le=1.0u

* load resistors, coarse range segments
XR40P mp1 dp VSS rppd w=1u l=1.32u $ 400 Ohm, always in
XR41P mp2 mp1 VSS rppd w=2u l=1.32u $ 200 Ohm, s0
XR42P VDDA mp2 VSS rppd w=2u l=2.85u $ 400 Ohm, s1
XR40N mn1 dn VSS rppd w=1u l=1.32u
XR41N mn2 mn1 VSS rppd w=2u l=1.32u
XR42N VDDA mn2 VSS rppd w=2u l=2.85u
XMS0P mp2 g0h mp1 VDDA sg13_hv_pmos w=10u l=0.45u m=4 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ shorts the segment while s0 is 0, about 180 Ohm
XMS1P VDDA g1h mp2 VDDA sg13_hv_pmos w=10u l=0.45u m=4 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMS0N mn2 g0h mn1 VDDA sg13_hv_pmos w=10u l=0.45u m=4 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMS1N VDDA g1h mn2 VDDA sg13_hv_pmos w=10u l=0.45u m=4 as=4.8p ad=4.8p ps=20.96u pd=20.96u

* level shifters for s0 and s1
XIS0P s0b s0 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ static, minimum size
XIS0N s0b s0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.144p ad=0.144p ps=1.56u pd=1.56u
XML0A g0l s0 VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ hv, the drain swings to VDDA
XML0B g0h s0b VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XML0C g0l g0h VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ weak, so that a 1.2 V gate on the NMOS can flip it
XML0D g0h g0l VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XIS1P s1b s1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XIS1N s1b s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.144p ad=0.144p ps=1.56u pd=1.56u
XML1A g1l s1 VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XML1B g1h s1b VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XML1C g1l g1h VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XML1D g1h g1l VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* bottom-plate refresh pulse, about 1.1 to 2.3 ns after sclk falls
* Two RC delays of rppd and cap_cmim set the pulse, so it tracks the array's own RC over corners.
XMRA1 ra1 sclk VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMRA2 ra1 sclk VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XRR1 ra1 ra2 VSS rppd w=0.5u l=19.6u $ 10 kOhm
XCR1 ra2 VSS cap_cmim w=6.1u l=6.1u $ 60 fF, sets the start
XMRB1 rb1 ra2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMRB2 rb1 ra2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XRR2 rb1 rb2 VSS rppd w=0.5u l=47.6u $ 24 kOhm
XCR2 rb2 VSS cap_cmim w=6.1u l=6.1u $ sets the width, about 1.2 ns
XMRC1 rc1 rb2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMRC2 rc1 rb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMRN1 rn1 rb1 VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ high while rb1 has fallen and rc1 has not yet risen, or while idle
XMRN2 refresh rc1 rn1 VDDD sg13_lv_pmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMRN3 refresh rb1 rn2 VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMRN4 refresh rc1 rn2 VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMRN5 rn2 run VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMRN6 refresh run VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* idle detector
* Hold the refresh switches on while ib_dtc is off, so that the open bottom plates sit at vbp
* rather than wherever a rail ramp left them. It acts only once VDDD is up.
XMI1 idle ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u $ 20 uA against the pull-up
XMI2 idle VSS VDDD VDDD sg13_lv_pmos w=0.15u l=1u as=0.072p ad=0.072p ps=1.26u pd=1.26u $ weak, a few uA
XCI idle VDDD cap_cmim w=2.6u l=2.6u $ 10 fF, lifts idle with VDDD on a fast ramp
XMI3 run idle VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMI4 run idle VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.144p ad=0.144p ps=1.56u pd=1.56u
Cw31 ra1 VSS 2f
Cw32 rb1 VSS 2f
Cw33 rc1 VSS 2f
Cw34 refresh VSS 10f

* switched capacitor array, unit 3.4 fF
XC0P dp b0p cap_cmim w=1.46u l=1.46u m=1
XC1P dp b1p cap_cmim w=1.46u l=1.46u m=2
XC2P dp b2p cap_cmim w=1.46u l=1.46u m=4
XC3P dp b3p cap_cmim w=1.46u l=1.46u m=8
XC4P dp b4p cap_cmim w=1.46u l=1.46u m=16
XC5P dp b5p cap_cmim w=1.46u l=1.46u m=32
XC6P dp b6p cap_cmim w=1.46u l=1.46u m=64
XC7P dp b7p cap_cmim w=1.46u l=1.46u m=128
XC0N dn b0n cap_cmim w=1.46u l=1.46u m=1
XC1N dn b1n cap_cmim w=1.46u l=1.46u m=2
XC2N dn b2n cap_cmim w=1.46u l=1.46u m=4
XC3N dn b3n cap_cmim w=1.46u l=1.46u m=8
XC4N dn b4n cap_cmim w=1.46u l=1.46u m=16
XC5N dn b5n cap_cmim w=1.46u l=1.46u m=32
XC6N dn b6n cap_cmim w=1.46u l=1.46u m=64
XC7N dn b7n cap_cmim w=1.46u l=1.46u m=128
XM0P b0p c0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u $ switch scales with its capacitor, gate driven by the code register
XM1P b1p c1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=2 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM2P b2p c2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=4 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM3P b3p c3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=8 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM4P b4p c4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=16 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM5P b5p c5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=32 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM6P b6p c6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=64 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM7P b7p c7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=128 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM0N b0n c0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM1N b1n c1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=2 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM2N b2n c2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=4 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM3N b3n c3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=8 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM4N b4n c4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=16 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM5N b5n c5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=32 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM6N b6n c6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=64 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XM7N b7n c7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=128 as=0.144p ad=0.144p ps=1.56u pd=1.56u
* refresh switches, one finger up to bit 3 and 2^k/8 above
* They tie every open bottom plate to vbp in the same quiet window after each active edge, so that
* its voltage does not depend on the code history. vbp sits 0.45 V above VSS because the open plates
* swing 0.6 V below their refresh level before the next active edge. Refreshed to VSS they fell to
* -0.4 V, where the open switch turns on and clamps them by an amount that varies with its threshold.
XRV1 VDDD vbp VSS rhigh w=0.5u l=22u $ about 75 kOhm, 10 uA
XRV2 vbp VSS VSS rhigh w=0.5u l=13u $ about 45 kOhm, vbp near 0.45 V
XCV vbp VSS cap_cmim w=26u l=26u $ 1 pF, holds vbp against the charge of each refresh
XMR0P b0p refresh vbp VSS sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u
XMR1P b1p refresh vbp VSS sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u
XMR2P b2p refresh vbp VSS sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u
XMR3P b3p refresh vbp VSS sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u
XMR4P b4p refresh vbp VSS sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.072p ad=0.072p ps=1.26u pd=1.26u
XMR5P b5p refresh vbp VSS sg13_lv_nmos w=0.15u l=0.13u m=4 as=0.072p ad=0.072p ps=1.26u pd=1.26u
XMR6P b6p refresh vbp VSS sg13_lv_nmos w=0.15u l=0.13u m=8 as=0.072p ad=0.072p ps=1.26u pd=1.26u
XMR7P b7p refresh vbp VSS sg13_lv_nmos w=0.15u l=0.13u m=16 as=0.072p ad=0.072p ps=1.26u pd=1.26u $ about 0.1 ns on the largest plate
XMR0N b0n refresh vbp VSS sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u
XMR1N b1n refresh vbp VSS sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u
XMR2N b2n refresh vbp VSS sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u
XMR3N b3n refresh vbp VSS sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u
XMR4N b4n refresh vbp VSS sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.072p ad=0.072p ps=1.26u pd=1.26u
XMR5N b5n refresh vbp VSS sg13_lv_nmos w=0.15u l=0.13u m=4 as=0.072p ad=0.072p ps=1.26u pd=1.26u
XMR6N b6n refresh vbp VSS sg13_lv_nmos w=0.15u l=0.13u m=8 as=0.072p ad=0.072p ps=1.26u pd=1.26u
XMR7N b7n refresh vbp VSS sg13_lv_nmos w=0.15u l=0.13u m=16 as=0.072p ad=0.072p ps=1.26u pd=1.26u
Cw41 dp VSS 15f
Cw42 dn VSS 15f

* recovery limiter
XQ51 VDDA dp fp VSS npn13G2v Nx=1 le=1.0u $ a VBE plus the 0.7 V swing of dp at slow_cold
XQ52 VDDA dn fn VSS npn13G2v Nx=1 le=1.0u
XQ61 l1n fp t6 VSS npn13G2v Nx=1 le=1.0u $ 2 VBE when off, gain of about 5 at 0.3 mA and 1 kOhm
XQ62 l1p fn t6 VSS npn13G2v Nx=1 le=1.0u
XR61 VDDA l1n VSS rppd w=1u l=3.6u $ 1 kOhm
XR62 VDDA l1p VSS rppd w=1u l=3.6u
XQ71 l2n l1p t7 VSS npn13G2 Nx=1
XQ72 l2p l1n t7 VSS npn13G2 Nx=1
XR71 VDDA l2n VSS rppd w=1u l=3.6u
XR72 VDDA l2p VSS rppd w=1u l=3.6u
Cw61 l1p VSS 3f
Cw62 l1n VSS 3f
Cw71 l2p VSS 5f
Cw72 l2n VSS 5f

* level shift to the CMOS receiver
* Keep this path DC-coupled. An AC-coupled receiver lets its baseline follow the code-dependent
* duty cycle, which gave over 1 ps of code-history error.
XQ81 VDDA l2n k1 VSS npn13G2 Nx=1
XQ82 VDDA l2p k2 VSS npn13G2 Nx=1
XR81 k1 m1 VSS rppd w=0.5u l=28.6u $ 15 kOhm
XR82 k2 m2 VSS rppd w=0.5u l=28.6u
XC81 k1 m1 cap_cmim w=8.2u l=8.2u $ 0.1 pF speed-up
XC82 k2 m2 cap_cmim w=8.2u l=8.2u

* level shift sinks, fed from VDDA
* The sink current is (VDDA - VBE - VGS) / 30 kOhm times 2, so the drop across the 15 kOhm follows
* VDDA one to one and the receiver's input common mode stays near VGS - 0.15 V whatever VDDA does.
* The chain also holds m1 and m2 down while ib_dtc is off.
XRS1 VDDA sd1 VSS rppd w=0.5u l=28.6u $ twice XR81, in two equal halves for matching
XRS2 sd1 sd2 VSS rppd w=0.5u l=28.6u
XQS sd2 sd2 sd3 VSS npn13G2 Nx=1 $ matches the follower's VBE
XMS sd3 sd3 VSS VSS sg13_hv_nmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ about 20 uA
XMT10 m1 sd3 VSS VSS sg13_hv_nmos w=2u l=1u m=2 as=0.96p ad=0.96p ps=4.96u pd=4.96u $ 40 uA
XMT11 m2 sd3 VSS VSS sg13_hv_nmos w=2u l=1u m=2 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XCS1 sd3 VSS cap_cmim w=8.2u l=8.2u $ 0.1 pF against the drain kicks, pole far above 10 MHz

* CMOS receiver on VDDD
XMT12 t8 ib_dtc VSS VSS sg13_hv_nmos w=10u l=2u m=7 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ 140 uA
XMN1 y2 m2 t8 VSS sg13_lv_nmos w=2u l=0.13u m=2 as=0.96p ad=0.96p ps=4.96u pd=4.96u $ wide, keeps the tail out of triode at -40 C
XMN2 y1 m1 t8 VSS sg13_lv_nmos w=2u l=0.13u m=2 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMP1 y2 y2 VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ short, mirror pole near 8 GHz
XMP2 y1 y2 VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u
Cw81 m1 VSS 2f
Cw82 m2 VSS 2f

* sclk driver
XMP5 z0 y1 VDDD VDDD sg13_lv_pmos w=3u l=0.13u as=1.44p ad=1.44p ps=6.96u pd=6.96u $ small, light load on the receiver
XMN5 z0 y1 VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.44p ad=1.44p ps=6.96u pd=6.96u
XMP3 z1 z0 VDDD VDDD sg13_lv_pmos w=3u l=0.13u m=12 as=1.44p ad=1.44p ps=6.96u pd=6.96u $ its rising edge makes the sampling edge
XMN3 z1 z0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u m=7 as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMP4 sclk z1 VDDD VDDD sg13_lv_pmos w=4u l=0.13u m=14 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XMN4 sclk z1 VSS VSS sg13_lv_nmos w=2u l=0.13u m=28 as=0.96p ad=0.96p ps=4.96u pd=4.96u $ 56 um for about 40 ps of fall into 235 fF and the wire at the slow corner
Cw91 sclk VSS 20f

.ends dtc
