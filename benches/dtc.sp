DTC range and INL with mismatch, codes copied at sclk falling as the loop steps them

* supplies, split so that the DTC shows its own current
VA1 va1 VSS {vdd}
VA2 va2 VSS {vdd}
VD1 vd1 VSS {vddd}
VD2 vd2 VSS {vddd}
VL vl VSS {vddd}
VB vb VSS {vdd}
VSS VSS 0 0

* bias currents as the bias block delivers them
IREF vb ib_ref 20u
IDTC vb ib_dtc 20u

* REF through 50 Ohm, starting at mid level so that the AC coupling starts balanced
VREF src VSS PWL(0 0.6 0.5n 0.6 0.65n 1.2 4.35n 1.2 4.65n 0 8.35n 0 8.65n 1.2) r=0.65n
RS src REF 50

* blocks under test
XREF va1 vd1 VSS REF ib_ref rp rn clk refbuf
XDTC va2 vd2 VSS rp rn ib_dtc c0 c1 c2 c3 c4 c5 c6 c7 s0 s1 sclk dtc

* clk load, four flip-flop clock inputs and wire
XCK clk VSS cap_cmim w=4.5u l=4.5u

* sclk load: sampler, comparator clock, the logic's clock buffer
* The sampler presents 235 fF (both 48 um switches, the dummy's inverter and cancelling devices, the
* Gm window and the comparator timing). The capacitor takes it less the inverter's input.
XCS sclk VSS cap_cmim w=12.3u l=12.3u
XLC cmpclk sclk vl VSS sg13g2_inv_2
XLR regclk sclk vl VSS sg13g2_buf_1

* code register of the logic
* The next code is retimed on REF falling (the PWL sources below, one cycle ahead) and copied
* into the register at sclk falling, 0.2 ns clock to output, then through 2 kOhm to the DTC.
.model dtc_sense adc_bridge(in_low={0.4 * vddd} in_high={0.6 * vddd} rise_delay=1p fall_delay=1p)
.model dtc_level adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dtc_invert d_inverter(rise_delay=1p fall_delay=1p)
.model dtc_flop d_dff(clk_delay=200p set_delay=200p reset_delay=200p ic=0 rise_delay=1p fall_delay=1p)
.model dtc_drive dac_bridge(out_low=0 out_high={vddd} out_undef={0.5 * vddd} t_rise=50p t_fall=50p)
ASENSE [sclk] [sclk_d] dtc_sense
AINV sclk_d copy dtc_invert
ALEVEL [d0 d1 d2 d3 d4 d5 d6 d7] [n0 n1 n2 n3 n4 n5 n6 n7] dtc_level
AQ0 n0 copy NULL NULL q0 NULL dtc_flop
AQ1 n1 copy NULL NULL q1 NULL dtc_flop
AQ2 n2 copy NULL NULL q2 NULL dtc_flop
AQ3 n3 copy NULL NULL q3 NULL dtc_flop
AQ4 n4 copy NULL NULL q4 NULL dtc_flop
AQ5 n5 copy NULL NULL q5 NULL dtc_flop
AQ6 n6 copy NULL NULL q6 NULL dtc_flop
AQ7 n7 copy NULL NULL q7 NULL dtc_flop
ADRIVE [q0 q1 q2 q3 q4 q5 q6 q7] [r0 r1 r2 r3 r4 r5 r6 r7] dtc_drive
RB0 r0 c0 2k
RB1 r1 c1 2k
RB2 r2 c2 2k
RB3 r3 c3 2k
RB4 r4 c4 2k
RB5 r5 c5 2k
RB6 r6 c6 2k
RB7 r7 c7 2k

* widest range, static
RBS0 vl s0 2k
RBS1 vl s1 2k

* next code, 0 or 1 V a bit, changing just after each REF falling edge
* A first-order accumulator with fraction 8/25 (N = 24.32) runs for 35 cycles, code = 255 (1 - r)
* rounded, and eight cycles of codes 0 and 255 in a pseudo-random order follow, as in a gain
* calibration burst. The first 14 edges are left out, because the bias and the refbuf coupling
* are still settling from the operating point.
VN0 d0 VSS PWL(0 0 4.6n 0 4.65n 1 12.6n 1 12.65n 0 20.6n 0 20.65n 1 28.6n 1 28.65n 0 84.6n 0 84.65n 1 92.6n 1 92.65n 0 108.6n 0 108.65n 1 116.6n 1 116.65n 0 124.6n 0 124.65n 1 140.6n 1 140.65n 0 148.6n 0 148.65n 1 204.6n 1 204.65n 0 212.6n 0 212.65n 1 228.6n 1 228.65n 0 284.6n 0 284.65n 1 292.6n 1 292.65n 0 300.6n 0 300.65n 1 308.6n 1 308.65n 0 324.6n 0 324.65n 1 332.6n 1 332.65n 0 340.6n 0 340.65n 1 356.6n 1 356.65n 0)
VN1 d1 VSS PWL(0 0 4.6n 0 4.65n 1 12.6n 1 12.65n 0 36.6n 0 36.65n 1 44.6n 1 44.65n 0 52.6n 0 52.65n 1 60.6n 1 60.65n 0 68.6n 0 68.65n 1 76.6n 1 76.65n 0 84.6n 0 84.65n 1 92.6n 1 92.65n 0 100.6n 0 100.65n 1 108.6n 1 108.65n 0 116.6n 0 116.65n 1 124.6n 1 124.65n 0 132.6n 0 132.65n 1 140.6n 1 140.65n 0 148.6n 0 148.65n 1 156.6n 1 156.65n 0 164.6n 0 164.65n 1 172.6n 1 172.65n 0 180.6n 0 180.65n 1 188.6n 1 188.65n 0 196.6n 0 196.65n 1 220.6n 1 220.65n 0 236.6n 0 236.65n 1 244.6n 1 244.65n 0 252.6n 0 252.65n 1 260.6n 1 260.65n 0 268.6n 0 268.65n 1 276.6n 1 276.65n 0 284.6n 0 284.65n 1 292.6n 1 292.65n 0 300.6n 0 300.65n 1 308.6n 1 308.65n 0 324.6n 0 324.65n 1 332.6n 1 332.65n 0 340.6n 0 340.65n 1 356.6n 1 356.65n 0)
VN2 d2 VSS PWL(0 0 4.6n 0 4.65n 1 12.6n 1 12.65n 0 20.6n 0 20.65n 1 36.6n 1 36.65n 0 52.6n 0 52.65n 1 68.6n 1 68.65n 0 84.6n 0 84.65n 1 100.6n 1 100.65n 0 116.6n 0 116.65n 1 132.6n 1 132.65n 0 148.6n 0 148.65n 1 164.6n 1 164.65n 0 180.6n 0 180.65n 1 196.6n 1 196.65n 0 212.6n 0 212.65n 1 236.6n 1 236.65n 0 252.6n 0 252.65n 1 268.6n 1 268.65n 0 284.6n 0 284.65n 1 308.6n 1 308.65n 0 324.6n 0 324.65n 1 332.6n 1 332.65n 0 340.6n 0 340.65n 1 356.6n 1 356.65n 0)
VN3 d3 VSS PWL(0 0 4.6n 0 4.65n 1 12.6n 1 12.65n 0 20.6n 0 20.65n 1 52.6n 1 52.65n 0 84.6n 0 84.65n 1 116.6n 1 116.65n 0 148.6n 0 148.65n 1 180.6n 1 180.65n 0 212.6n 0 212.65n 1 252.6n 1 252.65n 0 284.6n 0 284.65n 1 308.6n 1 308.65n 0 324.6n 0 324.65n 1 332.6n 1 332.65n 0 340.6n 0 340.65n 1 356.6n 1 356.65n 0)
VN4 d4 VSS PWL(0 0 4.6n 0 4.65n 1 12.6n 1 12.65n 0 28.6n 0 28.65n 1 36.6n 1 36.65n 0 44.6n 0 44.65n 1 52.6n 1 52.65n 0 60.6n 0 60.65n 1 68.6n 1 68.65n 0 76.6n 0 76.65n 1 92.6n 1 92.65n 0 100.6n 0 100.65n 1 108.6n 1 108.65n 0 116.6n 0 116.65n 1 124.6n 1 124.65n 0 132.6n 0 132.65n 1 140.6n 1 140.65n 0 156.6n 0 156.65n 1 164.6n 1 164.65n 0 172.6n 0 172.65n 1 180.6n 1 180.65n 0 188.6n 0 188.65n 1 196.6n 1 196.65n 0 204.6n 0 204.65n 1 220.6n 1 220.65n 0 228.6n 0 228.65n 1 236.6n 1 236.65n 0 244.6n 0 244.65n 1 252.6n 1 252.65n 0 260.6n 0 260.65n 1 268.6n 1 268.65n 0 276.6n 0 276.65n 1 292.6n 1 292.65n 0 300.6n 0 300.65n 1 308.6n 1 308.65n 0 324.6n 0 324.65n 1 332.6n 1 332.65n 0 340.6n 0 340.65n 1 356.6n 1 356.65n 0)
VN5 d5 VSS PWL(0 0 4.6n 0 4.65n 1 12.6n 1 12.65n 0 20.6n 0 20.65n 1 28.6n 1 28.65n 0 44.6n 0 44.65n 1 60.6n 1 60.65n 0 76.6n 0 76.65n 1 84.6n 1 84.65n 0 100.6n 0 100.65n 1 116.6n 1 116.65n 0 132.6n 0 132.65n 1 148.6n 1 148.65n 0 156.6n 0 156.65n 1 172.6n 1 172.65n 0 188.6n 0 188.65n 1 204.6n 1 204.65n 0 212.6n 0 212.65n 1 228.6n 1 228.65n 0 244.6n 0 244.65n 1 260.6n 1 260.65n 0 276.6n 0 276.65n 1 284.6n 1 284.65n 0 300.6n 0 300.65n 1 308.6n 1 308.65n 0 324.6n 0 324.65n 1 332.6n 1 332.65n 0 340.6n 0 340.65n 1 356.6n 1 356.65n 0)
VN6 d6 VSS PWL(0 0 4.6n 0 4.65n 1 12.6n 1 12.65n 0 28.6n 0 28.65n 1 36.6n 1 36.65n 0 52.6n 0 52.65n 1 60.6n 1 60.65n 0 68.6n 0 68.65n 1 84.6n 1 84.65n 0 92.6n 0 92.65n 1 108.6n 1 108.65n 0 116.6n 0 116.65n 1 124.6n 1 124.65n 0 140.6n 0 140.65n 1 148.6n 1 148.65n 0 164.6n 0 164.65n 1 172.6n 1 172.65n 0 180.6n 0 180.65n 1 196.6n 1 196.65n 0 204.6n 0 204.65n 1 220.6n 1 220.65n 0 228.6n 0 228.65n 1 236.6n 1 236.65n 0 252.6n 0 252.65n 1 260.6n 1 260.65n 0 268.6n 0 268.65n 1 284.6n 1 284.65n 0 292.6n 0 292.65n 1 308.6n 1 308.65n 0 324.6n 0 324.65n 1 332.6n 1 332.65n 0 340.6n 0 340.65n 1 356.6n 1 356.65n 0)
VN7 d7 VSS PWL(0 1 12.6n 1 12.65n 0 20.6n 0 20.65n 1 28.6n 1 28.65n 0 44.6n 0 44.65n 1 52.6n 1 52.65n 0 68.6n 0 68.65n 1 76.6n 1 76.65n 0 92.6n 0 92.65n 1 100.6n 1 100.65n 0 116.6n 0 116.65n 1 132.6n 1 132.65n 0 140.6n 0 140.65n 1 156.6n 1 156.65n 0 164.6n 0 164.65n 1 180.6n 1 180.65n 0 188.6n 0 188.65n 1 204.6n 1 204.65n 0 212.6n 0 212.65n 1 228.6n 1 228.65n 0 244.6n 0 244.65n 1 252.6n 1 252.65n 0 268.6n 0 268.65n 1 276.6n 1 276.65n 0 292.6n 0 292.65n 1 308.6n 1 308.65n 0 324.6n 0 324.65n 1 332.6n 1 332.65n 0 340.6n 0 340.65n 1 356.6n 1 356.65n 0)

.control
set num_threads=1
echo dtc bench: transient of 46 reference cycles
save REF sclk vd2 c0 c1 c2 c3 c4 c5 c6 c7 VA2#branch VD2#branch
* Keep the block bench's tolerances, because the receiver edge moves with the step grid otherwise.
option trtol=1 reltol=1e-4
tran 20p 371n
echo dtc bench: writing waveforms
wrdata dtc_waves.txt v(REF) v(sclk) v(vd2) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)

* supply currents over the last cycle
meas tran ia avg i(VA2) from=360.5n to=368.5n
meas tran id avg i(VD2) from=360.5n to=368.5n
let idda_ma = -ia * 1e3
let iddd_ma = -id * 1e3
echo idda_ma = $&idda_ma
echo iddd_ma = $&iddd_ma
echo dtc bench: done
.endc
.end
