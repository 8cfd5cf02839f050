Digital-to-time converter (dtc)
===============================

The DTC delays the reference edge by a digital code and turns it into the
sampling clock sclk. It is built in ECL on npn13G2, with npn13G2v wherever an
off device would see two VBE. Two CML buffers sharpen
the reference from refbuf and drive, through emitter followers, a
differential pair whose collector loads are rppd resistors and switched
cap_cmim arrays. The pair switches its full tail current, so each collector
charges as an RC node and the differential output crosses zero after
R C ln 2. The code sets C, and two range bits set R. A recovery stage of
emitter followers and two CML limiters restores a fast edge, a level shifter
and a CMOS receiver bring it to VDDD, and three inverters drive sclk.

The DTC inverts. A rising edge at REF gives a falling edge at sclk, and this
falling edge is the sampling instant.

How it works
------------

Signal path
~~~~~~~~~~~

======================  ============  ==========================================
Stage                   Tail          Load and levels
======================  ============  ==========================================
First CML buffer        0.24 mA       1.25 kOhm, 0.3 V swing
Second CML buffer       0.32 mA       1 kOhm, 0.32 V swing
Emitter followers       2 x 0.12 mA   one VBE down, into the delay pair
Delay pair              0.6 mA        400 to 1000 Ohm plus capacitor array
Emitter followers       2 x 0.1 mA    one VBE down, into the limiter
Two CML limiters        2 x 0.3 mA    1 kOhm, 0.3 V swing
Level shifter           2 x 40 uA     one VBE and 15 kOhm, sinks fed from VDDA
CMOS receiver (VDDD)    140 uA        NMOS pair with PMOS mirror
sclk driver (VDDD)                    three inverters, last one 56 um NMOS
======================  ============  ==========================================

All tails are sg13_hv_nmos mirrors of the 20 uA at ib_dtc, which sinks into
a 10 um by 2 um hv diode at about 0.89 V (typical). Every tail is off while
VDDA is up and the bias has not yet fired, and its drain then floats to
within a VBE of its base, so no tail may be a thin-oxide device. The pin
carries 1 pF to VSS, because the tail nodes move at each edge and would
otherwise kick the mirror gate.

The hv units are large (10 um by 2 um, about 0.25 V of saturation voltage),
and their drain capacitance must be kept off the emitter nodes. Under the
CML buffers, the followers and the second limiter an rppd series resistor
hides it, dropping 0.6 V (0.2 V under the limiter's followers). The delay
pair's tail (t4) and the first limiter's tail (t6) sit two VBE below VDDA and
have no room for a resistor, so XMT5 and XMT8 are built from small units
(2 um by 0.45 um). With full-size units on t4 the tail current overshot as
the pair switched, and the INL at typical rose to 10 ps at the low codes.
A small unit does not track the long mirror diode over the corners, so the
two tails have a reference of their own. XMC1 copies ib_dtc, an hv PMOS
mirror (XMC2, XMC3) turns the copy round, and XMC4, one small unit, is its
diode at node bsn, which carries 1 pF like the main pin. In an operating
point of the mirror alone at 0.8 V of drain voltage, 30 small units carry
0.60 mA at typical, 0.59 mA at slow, 0.62 mA at fast and 0.59 mA at
slow_cold. On the large diode's gate they carried 0.80, 0.50, 1.30 and
0.93 mA.

Device limits
~~~~~~~~~~~~~

The delay pair (XQ41, XQ42), the followers into the limiter (XQ51, XQ52) and
the first limiter (XQ61, XQ62) are npn13G2v with an emitter length of 1 um
(le=1.0u, as the PDK's drawn cell). The off device of the delay pair and of
the limiter sees two VBE, about 1.9 V, and the followers see a VBE plus the
swing of dp, up to 1.7 V at slow_cold. Their speed is set by the array's RC,
not by fT. Every other HBT stays npn13G2 and sees at most a VBE plus one
swing. The limits are 1.6 V for npn13G2, 2.2 V for npn13G2v, 1.6 V of reverse
VBE and 1.6 V across any two terminals of a thin-oxide MOS.

The receiver is DC-coupled on purpose. The DTC moves the edges of its own
output from cycle to cycle, so the duty cycle of every node after the delay
pair changes with the code. An AC-coupled receiver would turn this into
baseline wander and make the delay depend on earlier codes.

The level shifter's sinks (XMT10, XMT11) are fed from VDDA rather than from
ib_dtc. A chain of 30 kOhm, an npn13G2 diode and an hv NMOS diode (XRS1,
XRS2, XQS, XMS) carries about 20 uA, and each sink copies twice that. The
sink current then rises with VDDA by exactly 1/(15 kOhm) a volt, so the drop
across the 15 kOhm level-shift resistor grows with VDDA one to one and the
receiver's input common mode sits near the hv diode's VGS less 0.15 V
whatever VDDA does. This removes the path by which VDDA ripple reached the
receiver, and it also holds m1 and m2 well below 1.6 V while ib_dtc is off,
where hv sinks alone would let them float up to about 2 V on the thin-oxide
gates of XMN1 and XMN2.

Capacitor array
~~~~~~~~~~~~~~~

Each collector carries an 8-bit binary array of cap_cmim unit capacitors
(1.46 um square, about 3.4 fF). Bit k has 2^k units on each side and an lv
NMOS switch of 2^k fingers, 0.3 um by 0.13 um each, from the bottom plate to
VSS. The switch scales with its capacitor, so every bit has the same R C and
the same relative parasitic, and the delay stays linear in the code. A code
bit of 1 closes the switch and adds the capacitor.

An open bottom plate floats. Its voltage then depends on when it was last
tied down, so the delay of a code would depend on the codes before it. To
avoid this, a refresh NMOS beside every switch ties each open bottom plate
to vbp for about 1.2 ns in each cycle, starting about 1.1 ns after sclk falls
at typical. Bits 0 to 3 have one 0.15 um finger each and bit k above has
2^k/8 fingers. The pulse comes from two RC delays of rppd and cap_cmim
(10 kOhm with 60 fF, then 24 kOhm with 60 fF) between minimum inverters and
a NOR of the two delayed copies of sclk, all drawn in the block.

vbp is 0.45 V, from an rhigh divider on VDDD with 1 pF. It is not VSS,
because after the refresh the open plates follow their top plate through
REF's falling edge, which takes one side 0.6 V down. Refreshed to VSS, the
plates of that side fell to about -0.4 V, where the open switch turns on and
clamps them by an amount that varies with its threshold. From 0.45 V they
swing between -0.15 V and 1.05 V.

While ib_dtc is off, an idle detector (XMI1 to XMI4) holds the refresh
switches on, so that the open bottom plates sit at vbp and not wherever the
last rail movement left them. It acts only once VDDD is up. On a 1 ns ramp
of VDDA and VDDD together the open plates still follow dp up before the
switches conduct, and the block bench reads up to 1.98 V across a thin-oxide
switch (see the results). The plates stay within limits only if VDDD is up
before VDDA ramps, which was not run.

The code bits drive the switch gates directly, so c7 carries the gates of
256 fingers (about 0.1 pF) and must come from a buffer of the logic.

Range setting
~~~~~~~~~~~~~

Each load is a 400 Ohm segment that is always in, a 200 Ohm segment for s0
and a 400 Ohm segment for s1. A segment is shorted by an sg13_hv_pmos switch
(4 x 10 um by 0.45 um) while its bit is 0. The switch gates swing from 0 to
VDDA through static hv level shifters. At the slow corner a range change
takes more than one reference cycle to settle. s1 s0 = 11 is the widest
setting and the one to use. The switch resistance (about 180 Ohm) is not small against
the segments, so the narrower settings are closer together than the
resistor values suggest.

Code timing
~~~~~~~~~~~

The DTC delays both edges of REF, and a switched bottom plate kicks a
moving output. You must therefore change c0 to c7 only while the DTC is
quiet, after sclk has fallen and before the falling edge of REF reaches the
delay pair. REF falls 4 ns after it rises, so at code 255 and the slow
corner, where sclk falls 1.16 ns after REF, that window is about 3.5 ns long. The logic copies the next code into its register at the falling
edge of sclk, so the code settles about 0.5 ns after sclk falls, before the
refresh pulse starts. The refresh pulse must end inside the same window; it
runs from 1.1 to 2.3 ns after sclk falls at typical (see the results for the
other corners). s0 and s1 are static and must be set before the loop is
closed.

Ports
-----

==========  =========  ==================================================
Port        Direction  Description
==========  =========  ==================================================
VDDA        supply     2.5 V, ECL stages and level shifters
VDDD        supply     1.2 V, receiver, sclk driver, code and refresh logic
VSS         supply     ground
rp, rn      input      CML reference from refbuf
ib_dtc      input      20 uA bias current from the bias block
c0 to c7    input      delay code, c7 is the MSB, 1 adds capacitance
s0, s1      input      range bits, 11 is the widest range
sclk        output     CMOS sampling clock, falls at the delayed REF edge
==========  =========  ==================================================

Results
-------

Block bench
~~~~~~~~~~~

Every figure below is schematic and comes from ``benches/blocks/dtc.sp``,
run once a corner with ``scripts/blocksim.tcl``. The bench drives REF from a
0 to 1.2 V source with 0.3 ns edges through 50 Ohm into refbuf, and refbuf
into the DTC. The bias block itself supplies ib_dtc and ib_ref, from its own
rail. sclk is loaded with the sampler's 235 fF (both 48 um switches, the
dummy's inverter and cancelling devices, the Gm window and the comparator
timing), as 230 fF of cap_cmim and an sg13g2_inv_2, and with an
sg13g2_buf_1 for the code register. The
codes reach c0 to c7 through 2 kOhm with 50 ps edges and change 2.2 ns after
each rising edge of REF. The bench has no mismatch and runs four cases:

- Stepped codes. After six settling cycles the bench steps 25 codes (every
  16th code, 62 to 65, 124 to 131, 184, 192 and 255) in the order of a
  first-order accumulator with fraction 8/25, so that every code follows a
  different one. It then measures codes 0 and 255 at the three narrower
  range settings. Delays are taken from REF crossing 0.6 V at the pin to sclk
  crossing VDDD/2. INL is the largest deviation from a least-squares line
  through the stepped codes whose delay lies within 400 ps (or 286 ps) of
  code 0, and range is the delay at code 255 minus the delay at code 0.
- Rail ramp. VDDA and VDDD rise together in 1 ns with code 0, and the bias
  block's rail follows 100 ns later, so ib_dtc stays at zero for more than
  150 ns with VDDA up (``ramp_bias_ns`` is the time at which the pin reaches
  0.5 V). The case runs to 320 ns, so that the first sclk edge after the bias
  is up can be timed. At slow the bias comes up too late for that edge, so
  the first-edge figure is missing and the log reports the failed measure.
- Quiet and rippled runs at code 128. The second run puts 10 mV of 10 MHz on
  the rails of the DTC, refbuf and bias block together. ``ripple_pp_ps`` is
  the peak-to-peak difference of the sclk falling edge between the two runs
  over REF edges 3 to 15, which sample the ripple at 13 phases 29 degrees
  apart.

Over all four cases the bench takes the largest collector-to-emitter voltage
of every npn13G2 and npn13G2v, the largest reverse VBE, and the largest
voltage across any two terminals of every thin-oxide MOS, all at the device
pins, and it names the worst device and case. The headroom of a tail is its
least VDS over the stepped codes at s1 s0 = 11, less the saturation voltage
of its unit. That saturation voltage is the lowest drain voltage, in 0.05 V
steps, at which a replica unit on the same gate carries at least 90 % of its
current at 0.45 V. The small unit of XMT5 and XMT8 gives 0.25 V and the large
unit 0.20 V at typical and slow_cold.

==========================================  ================  ================  ================  ================
Figure (s1 s0 = 11)                         typical           slow              fast              slow_cold       
==========================================  ================  ================  ================  ================
Range, code 0 to 255 (ps)                   532               644               159               611             
==========================================  ================  ================  ================  ================
Figure (s1 s0 = 11)                         typical           slow              fast              slow_cold
==========================================  ================  ================  ================  ================
Range, code 0 to 255 (ps)                   543               633               455               618
Mean LSB (ps)                               2.13              2.48              1.78              2.42
INL, codes within 400 ps of code 0 (ps)     0.69              0.78              0.78              2.14
INL, codes within 286 ps of code 0 (ps)     0.69              0.78              0.78              1.12
Delay at code 0 (ps)                        455               659               346               600
Delay at code 255 (ps)                      998               1292              801               1219
sclk fall time, 20 to 80 % (ps)             25.7              39.4              18.6              32.4
Refresh pulse after sclk falls (ns)         1.10-2.30         1.46-2.86         0.81-1.81         1.57-3.11
Largest npn13G2 VCE (V)                     1.23              1.06              1.40              1.37
Largest npn13G2v VCE (V)                    1.93              1.68              2.29              2.27
Largest reverse VBE (V)                     0.53              0.29              0.95              0.84
Largest lv terminal voltage (V)             1.92              1.88              1.98              1.61
Worst npn13G2v, case                        xq62 in ramp      xq62 in stepped   xq62 in ramp      xq62 in ramp
Worst lv device, case                       xmr6n in ramp     xmr7p in ramp     xmr5n in ramp     xmn2 in ramp
Least VDS of XMT5 on t4 (V)                 0.77              0.82              0.84              0.53
Least VDS of XMT8 on t6 (V)                 0.60              0.67              0.60              0.38
Least VDS of XMT6 on fpm (V)                0.89              0.89              0.92              0.75
Saturation voltage, small unit (V)          0.25              0.30              0.25              0.25
Saturation voltage, large unit (V)          0.20              0.25              0.20              0.20
Headroom of t4 (V)                          0.52              0.52              0.59              0.28
Headroom of t6 (V)                          0.35              0.37              0.35              0.13
Headroom of fpm (V)                         0.69              0.64              0.72              0.55
Ripple, sclk edge pk-pk at code 128 (ps)    1.03              3.04              0.56              1.82
ib_dtc up in the ramp case (ns)             184               249               152               193
First sclk edge after ib_dtc is up (ns)     252               n/a               201               274
ib_dtc pin voltage (V)                      0.89              0.87              0.87              0.95
VDDA current (mA)                           2.44              2.17              2.77              2.13
VDDD current (mA)                           0.30              0.27              0.33              0.26
==========================================  ================  ================  ================  ================

The typical, slow and fast columns come from the circuit as committed. The slow_cold column comes from the same circuit with bottom-plate clamps that were then removed (see the design failures), which lower the range by about 1.5 % and change the ramp-case figures. The crossings fast_hot, ss_bcs, ff_wcs and fast_hot_high were not run with this circuit.

The currents do not include the 20 uA of ib_dtc and are averaged over one
cycle, so the VDDD figure includes the switching of the sclk driver, the
refresh logic and the 10 uA of the vbp divider. The circuit before the small units had a diode of their own drew
2.64 mA from VDDA at typical.

DTC bench with mismatch
~~~~~~~~~~~~~~~~~~~~~~~

``benches/dtc.sp`` is the signoff bench of rows dtc_range and dtc_inl, with
``model/dtcmeasure.py`` as its post script. It has the block bench's REF
drive, refbuf and sclk load, and it steps the codes as the loop does. A
model of the logic's code register (XSPICE flip-flops with 0.2 ns from clock
to output, driving c0 to c7 through 2 kOhm with 50 ps edges) copies the next
code at the falling edge of sclk. The next code changes just after REF's
falling edge, a cycle ahead, as the logic retimes it. A first-order
accumulator with fraction 8/25 (N = 24.32) gives code = 255 (1 - r) rounded
for 35 cycles, and eight cycles of codes 0 and 255 in a pseudo-random
order follow, as in the gain calibration burst. The first 14 rising edges
are left out while the bias and the refbuf coupling settle.

The deck writes REF, sclk, VDDD and c0 to c7. The script pairs each rising
REF edge with the next falling sclk edge, reads the code at c0 to c7 at that
REF edge (and fails if a bit is moving there), and prints ``range_ps`` (the
mean delay at code 255 minus the mean at code 0) and ``inl_ps`` (the largest
deviation from a least-squares line through every measured cycle whose delay
lies within 400 ps of code 0). Its tests are in ``tests/test_dtcmeasure.py``.

signoff runs it with the kit's mismatch sections (mos_*_mismatch,
res_*_mismatch, cap_*_mismatch, hbt_*_mismatch) and one seed a sample. What
varies, each instance drawing its own values:

- lv and hv MOS: threshold, mobility, width and length, with a sigma that
  scales with 1 over the square root of m times W times L, so the switch of
  bit k (m = 2^k) is drawn correctly.
- npn13G2: emitter area, 10 % sigma whatever its size.
- rppd and rhigh: sheet resistance, width and length.
- cap_cmim: capacitance, 1 % sigma divided by the square root of the
  area of one instance in um2. The kit draws once per instance and ignores
  m, so each bit of the array (one instance with m = 2^k) moves as a whole by
  the sigma of one unit, which overstates the array's mismatch by the square
  root of 2^k (11 times for bit 7).

What does not vary: the wire capacitors, the bench's ideal sources and the
XSPICE register. The kit cells on sclk have MOS mismatch like
the rest.

The table below comes from ``signoff sim signoff/yardsynth.toml dtc`` at
each corner (schematic, five samples), with the small units' own diode and
the 235 fF sclk load. These runs still had the bottom-plate clamps that were
then removed (see the design failures). In the block bench the clamps
lowered the range by about 1.5 % at typical and fast and changed the INL
by less than 0.1 ps. Only typical was repeated without them, which gave a
range of 551, 549, 561, 555 and 547 ps and an INL of 0.67, 0.97, 0.88, 1.01
and 0.64 ps (samples 1 to 5). The draws differ from the clamped run, because
each instance draws its own values in netlist order.

=====================  ==========================  ==========================
Sample                 range_ps typ / slow / fast  inl_ps typ / slow / fast
=====================  ==========================  ==========================
1                      544 / 633 / 456             0.80 / 1.10 / 0.89
2                      526 / 605 / 445             1.48 / 1.86 / 1.54
3                      553 / 641 / 465             0.67 / 0.92 / 0.95
4                      535 / 614 / 454             1.61 / 1.76 / 1.61
5                      556 / 647 / 466             1.31 / 1.68 / 1.22
=====================  ==========================  ==========================

Both rows are met at every corner. The largest INL is 1.86 ps (slow,
sample 2), against 1.96 ps for the earlier circuit, and the narrowest range
is 445 ps (fast, sample 2). The INL exceeds the 1.5 ps design target in one
sample at typical, three at slow and two at fast.

Delay for the loop model
~~~~~~~~~~~~~~~~~~~~~~~~

The delay from REF at the pin to the 50 % point of the falling sclk is close
to t = t0 + LSB x code. The table gives t0 (the measured delay at code 0)
and the mean LSB over all 255 codes for each range setting. The narrower
settings were measured at codes 0 and 255 only.

==========  ==========================  ==========================
s1 s0       t0 (ps) typ / slow / fast   LSB (ps) typ / slow / fast
==========  ==========================  ==========================
11          455 / 659 / 346             2.13 / 2.48 / 1.78
10          457 / 635 / 343             1.94 / 2.42 / 1.60
01          422 / 623 / 309             1.57 / 1.93 / 1.28
00          413 / 615 / 298             1.35 / 1.71 / 1.07
==========  ==========================  ==========================

Use s1 s0 = 11. The figures come from the block bench (schematic, no
mismatch), and the calibrated gain absorbs the spread of the LSB.

Supply ripple
~~~~~~~~~~~~~

Before this change, 10 mV of 10 MHz on the DTC's own VDDA moved the delay by
11.1 ps peak to peak at the slow corner (model bench's DTC deck, bias on a
quiet rail). The second limiter's loads set the common mode of l2p and l2n,
and the DC-coupled level shifter carried it to m1 and m2, so the receiver's
input common mode followed VDDA one to one while its NMOS pair sat in triode.
The VDDA-fed sinks of the level shifter now cancel that path, and the pair
keeps about 0.2 V across it.

With the whole analog supply rippled (DTC, refbuf and bias block together)
the block bench gives 1.03 ps at typical, 3.04 ps at slow, 0.56 ps at fast and
1.82 ps at slow_cold (peak to peak, schematic). Before the small units had their own
diode the figures were 0.86, 2.29, 19.36 and 4.45 ps. The 1.5 ps budget of the DTC and
reference path is missed wherever the figure is above it. The paths were not separated one at a time,
so which one dominates, and whether the hv PMOS turn-round of the small units' reference adds to it,
is not known.

Crossings and mismatch
~~~~~~~~~~~~~~~~~~~~~~

Only slow_cold of the crossings was run with this circuit (block bench, schematic, no mismatch, with the bottom-plate clamps since removed). Its range is 618 ps and its INL 2.14 ps, with 0.13 V of headroom on t6 and 2.27 V across an npn13G2v (XQ62 in the ramp case). Before the small units had their own diode it gave an INL of 3.89 ps and -0.05 V of headroom on t6. The earlier circuit with lv tails gave 1.30 ps there, 1.64 ps at fast_hot and 2.23 ps at ss_bcs.

Design failures
---------------

The bias pins sat at 0.49 V with a 2 um by 1 um diode, below the 0.6 V that
the bias block needs. The mirror unit was changed to 1 um by 2 um, which
lifts the pin well into that range.

The tail nodes kicked the mirror gate at each edge, and the output levels
of the buffers recovered over several nanoseconds. A 1 pF capacitor on
ib_dtc fixed it.

The first sclk driver had a self-biased inverter with too little drive, and
sclk fell in 52 ps at typical. A wider first stage, one more inverter and a
12 um final NMOS gave 24 ps at typical and 35 ps at the slow corner. For the
sampler's larger load (about 95 fF) the last two stages were doubled, which
gives 25 ps at typical, 37 ps at slow, 18 ps at fast, 32 ps at slow_cold (20 to 80 %).

With the bottom plates left floating, the delay of a code changed by up to
3 ps with the codes before it. The refresh pulse described above removed
this.

The first receiver was an AC-coupled self-biased inverter. Its baseline
followed the code-dependent duty cycle. With a 20 ns coupling time constant
a jump from code 255 to code 66 moved the next delay by 1.5 ps, and a longer
time constant made the bench settle too slowly. It was replaced by the
DC-coupled level shifter and CMOS receiver.

The measured delay depended on the simulator's time step. With the default
tolerances and a 20 ps step limit, the receiver edge moved by up to 1 ps
with the step grid and showed as 2.3 ps of INL at the fast corner, while a
bench with a 10 ps limit gave a smooth curve. The benches run with reltol of
1e-4 and trtol of 1.

The refresh pulse and the code gating were chains of kit cells (five delay
cells, a NOR and eight OR gates) that held two thirds of the block's PSP
devices and most of its simulation time. They were replaced by the RC pulse
generator and the refresh switches described above.

With mismatch, the delay at code 0 moved by up to 5 ps with the codes before
it (typical, one sample of five). The open plates were refreshed to VSS and
then fell to about -0.4 V on REF's falling edge, where the open switches
turn on and clamp them. Refreshing to vbp (0.45 V) removed the spread, to
0.4 ps in the same sample.

The operating point of one mismatch sample failed with KLU and converged
with the default solver, so the DTC bench does not use KLU.

The delay pair and the limiter sat two VBE below VDDA, so their off device
saw 1.85 to 1.98 V against the 1.6 V limit of npn13G2, and the followers
into the limiter up to 1.7 V at slow_cold. They are now npn13G2v (2.2 V).

The lv tail mirrors were kept below 1.6 V by rppd series drops, which work
only while their current flows. With ib_dtc off and VDDA up, the drains
float to within a VBE of their bases (up to 2 V). Every tail is now an
sg13_hv_nmos. With the level shifter's sinks off, m1 and m2 float up to
about 2 V on the thin-oxide gates of the receiver (1.98 V in a 1 ns rail
ramp at fast), and an hv sink does not change that, so these sinks are now
fed from VDDA through their own chain.

With full-size hv units (10 um by 2 um) under every tail and no series
resistors, the INL at typical rose from 0.72 to 9.7 ps, with codes 0 to 32
off the line. An ideal 0.6 mA source in place of XMT5 brought it to 4.3 ps,
so the drain capacitance on t4, which makes the tail current overshoot as
the pair switches, was the main cause. The series resistors came back under
the tails that have headroom for them, and XMT5 and XMT8 use 2 um by 0.45 um
units, which gives 1.19 ps (typical, block bench). Putting the delay pair
back on npn13G2, an ideal tail under the receiver, the earlier sclk driver
and refresh gate, or a 4 pF hold capacitor on ib_dtc, one at a time, moved
the figure by 0.0 to 1.3 ps and never toward the old one.

The small units of XMT5 and XMT8 first took their gate from the large mirror
diode. A 0.45 um hv device does not track a 2 um one over the corners, so
these tails carried 0.8 mA in place of 0.6 mA at typical and 1.3 mA at fast.
The block bench at fast read a range of 159 ps, an INL of 39 ps, 3.7 mA from
VDDA and 2.45 V across an npn13G2v. The small units now have a diode of
their own unit, fed by a copy of ib_dtc through an hv PMOS mirror, and the
block bench at fast gives a range of 455 ps and an INL of 0.78 ps.

The sclk driver was sized for about 95 fF. For the sampler's 235 fF its
last stage went from 24 um to 56 um of NMOS and its first two stages grew
in proportion, which gives a fall time of 39 ps at slow (block bench,
schematic).

On a 1 ns ramp of VDDA and VDDD together the open bottom plates follow dp
up before VDDD can turn the refresh switches on, and up to 1.98 V (fast)
stands across a thin-oxide switch. Clamps to vbp held nothing, because vbp
itself was lifted by the plates' charge. hv NMOS clamps to VSS, gated from
the VDDA side while ib_dtc is off, held the plates near 1.1 V, but they hold
dp and dn down through the array during the ramp. The limiter's off device
XQ62 then saw 2.37 V at typical (against 1.93 V without them) and XMN2 1.79 V,
so the clamps were removed. A fix must let the plates and dp rise together,
for example by clamping the plates to a level that follows VDDA.

A DC sweep of a replica drain inside the whole bench, for the tails'
saturation voltage, did not converge (gmin and source stepping failed), so
the replicas now sit at fixed drain voltages and are read from the
transient. Against their current at 1 V the small hv unit never came within
10 %, because of its output conductance, so the reference is the current at
0.45 V.

Design limits still missed
--------------------------

The following figures of this circuit miss a limit or a design target.

- typical: 1.92 V across a thin-oxide device (XMR6N in ramp, limit 1.6 V).
- fast: 2.29 V across an npn13G2v (XQ62 in ramp, limit 2.2 V).
- fast: 1.98 V across a thin-oxide device (XMR5N in ramp, limit 1.6 V).
- slow_cold (with clamps): 2.27 V across an npn13G2v (XQ62 in ramp, limit 2.2 V).
- slow_cold (with clamps): 1.61 V across a thin-oxide device (XMN2 in ramp, limit 1.6 V).
- slow: 1.88 V across a thin-oxide device (XMR7P in ramp, limit 1.6 V).
- slow_cold: INL 2.14 ps (limit 2 ps).
- Ripple over the 1.5 ps budget: 3.04 ps at slow, 1.82 ps at slow_cold.
- VDDA current over the 2.4 mA budget: 2.44 mA at typical, 2.77 mA at fast.
- The DTC starts 68 ns after ib_dtc at typical (ramp case), because the 1 pF on bsn charges from a 20 uA copy. At slow the first edge falls after the end of the run.

What was not run
----------------

The block bench at slow_cold without the bottom-plate clamps, the signoff bench without them, the block bench at fast_hot, ss_bcs, ff_wcs and fast_hot_high, the signoff bench with mismatch at the crossings, a ramp with VDDD up before VDDA, the ripple paths one at a time, noise and jitter, and an extracted layout were not run with this circuit. INL was measured at s1 s0 = 11 only. The sclk load is a capacitor and two kit cells standing for the sampler, the comparator and the logic, not those blocks themselves.
