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
sclk driver (VDDD)                    three inverters, last one 24 um NMOS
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
switches conduct, and the block bench reads up to 2.0 V across a thin-oxide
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

Every figure below is schematic and comes from ``benches/blocks/dtc.sp``.
The bench drives REF from a 0 to 1.2 V source with 0.3 ns edges through
50 Ohm into refbuf, and refbuf into the DTC. sclk is loaded with 30 fF for
the sampler switches, an sg13g2_inv_2 and an sg13g2_buf_1. The codes reach
c0 to c7 through 2 kOhm with 50 ps edges and change 2.2 ns after each rising
edge of REF, which is 1.0 to 1.9 ns after sclk falls over all codes and
corners. After six settling cycles the bench steps 25 codes (every 16th
code, 62 to 65, 124 to 131, 184, 192 and 255) in the order of a first-order
accumulator with fraction 8/25, so that every code follows a different one.
It then measures codes 0 and 255 at the three narrower range settings, each
after one cycle for the range switches to settle. Delays are taken
from REF crossing 0.6 V at the pin to sclk crossing VDDD/2. The bench has no
mismatch.

INL is the largest deviation from a least-squares line through the stepped
codes whose delay lies within 400 ps (or 286 ps) of code 0. Range is the
delay at code 255 minus the delay at code 0. The largest lv voltage is taken
over the whole transient, across the terminals of the tails, the array
switches and the receiver.

=========================================  ==========  ==========  ==========
Figure (s1 s0 = 11)                        typical     slow        fast
=========================================  ==========  ==========  ==========
Range, code 0 to 255 (ps)                  538         634         449
Mean LSB (ps)                              2.11        2.49        1.76
INL, codes within 400 ps of code 0 (ps)    0.79        0.79        0.81
INL, codes within 286 ps of code 0 (ps)    0.79        0.80        0.87
Delay at code 64 (ps)                      553         684         452
Delay at code 128 (ps)                     688         846         565
Delay at code 192 (ps)                     824         1006        678
Delay at code 255 (ps)                     955         1157        788
sclk fall time, 20 to 80 % (ps)            25          36          19
Refresh pulse after sclk falls (ns)        1.08-2.31   1.44-2.91   0.79-1.81
Largest lv terminal voltage (V)            1.27        1.24        1.39
ib_dtc pin voltage (V)                     0.72        0.86        0.63
VDDA current (mA)                          2.33        2.29        2.39
VDDD current (mA)                          0.19        0.15        0.21
Bench CPU time (s)                         96          67          73
=========================================  ==========  ==========  ==========

The currents do not include the 20 uA of ib_dtc and are averaged over one
cycle, so the VDDD figure includes the switching of the sclk driver, the
refresh logic and the 10 uA of the vbp divider.

The block now holds 81 PSP devices of its own and no kit cells, against 51
of its own and 98 inside kit cells (five sg13g2_dlygate4sd3_1, an
sg13g2_nor2b_1, eight sg13g2_or2 and two sg13g2_inv_1) before, and the
block bench takes 96 CPU s at typical against 216 s.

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

=====================  ==========================  ==========================
Corner (5 samples)     range_ps, lowest to highest inl_ps, lowest to highest
=====================  ==========================  ==========================
typical                531 to 546                  0.61 to 1.29
slow                   621 to 645                  0.54 to 1.96
fast                   446 to 456                  0.73 to 1.42
=====================  ==========================  ==========================

Both rows are met at every corner, and the INL stays under the 1.5 ps
design target at typical and fast. The slow corner comes closest (1.96 ps
in one sample), and there the LSB reaches 2.56 ps with mismatch against
2.49 ps without. A run takes 89 CPU s at typical, 80 s at fast and 72 s at
slow.

Delay for the loop model
~~~~~~~~~~~~~~~~~~~~~~~~

The delay from REF at the pin to the 50 % point of the falling sclk is close
to t = t0 + LSB x code. The table gives t0 (the measured delay at code 0)
and the mean LSB over all 255 codes for each range setting. The narrower
settings were measured at codes 0 and 255 only.

==========  ==========================  ==========================
s1 s0       t0 (ps) typ / slow / fast   LSB (ps) typ / slow / fast
==========  ==========================  ==========================
11          417 / 523 / 339             2.11 / 2.49 / 1.76
10          419 / 503 / 341             1.92 / 2.41 / 1.57
01          390 / 493 / 313             1.53 / 1.91 / 1.24
00          381 / 486 / 304             1.31 / 1.69 / 1.02
==========  ==========================  ==========================

Use s1 s0 = 11. It covers the 400 ps ring period with 49 ps to spare at the
fast corner, and the calibrated gain absorbs the spread of the LSB. At the
slow corner, s1 s0 = 10 still covers 614 ps with an LSB of 2.41 ps if a finer
step is wanted there.

Supply ripple
~~~~~~~~~~~~~

The model bench's DTC deck (``benches/model/dtc.sp``, run by
``scripts/model.tcl``) puts 10 mV of 10 MHz ripple on the DTC's own VDDA and
reads the peak-to-peak change of the delay against a quiet run over 14
cycles. To find the path, the VDDA terminals of one group of devices at a
time were moved to the rippled rail while the rest stayed on a quiet one
(slow corner, schematic).

======================================================  ==================
Devices on the rippled rail (slow corner)               Delay change (ps)
======================================================  ==================
All of VDDA                                             11.1
CML buffer loads (XR11, XR12, XR21, XR22)               0.42
Followers into the delay pair (XQ31, XQ32)              0.01
Delay pair loads, range switches and level shifters     0.20
Followers into the limiter (XQ51, XQ52)                 0.01
First limiter loads (XR61, XR62)                        0.28
Second limiter loads (XR71, XR72)                       12.0
Followers to the receiver (XQ81, XQ82)                  0.00
======================================================  ==================

The second limiter's loads set the common mode of l2p and l2n, and the
DC-coupled level shifter carries it to m1 and m2, so the receiver's input
common mode follows VDDA one to one. At the slow corner the receiver
(NMOS pair, PMOS mirror on VDDD at 1.14 V) had y2 at 0.43 V and t8 at
0.31 V, which left the pair in triode (0.12 V across it against a
saturation voltage of 0.21 V). Its gain then depended on the common mode,
and the delay rose with VDDA. An ideal tail current in place of XMT12 only
took the figure from 11.1 to 9.7 ps, so the tail, which is also in triode,
is the smaller part.

A receiver pair and mirror three times wider (XMN1 at 6 x 2 um, XMN2 at
7 x 2 um, XMP1 and XMP2 at 3 x 2 um) kept the pair near saturation and brought
the figure from 11.1 to 3.6 ps at the slow corner and from 4.1 to 1.7 ps at
typical (model bench's DTC deck, schematic). The change was not kept. With
mismatch, sample 1 of the DTC bench at the slow corner stopped at 221 ns with a
time step too small in XQ12, the INL at typical rose to 1.95 ps, and the delay
grew by 130 to 150 ps. The circuit in the tables above is the unchanged one.
A receiver whose input common mode is held to VDDD rather than VDDA is the
next candidate.


Crossings
---------

``benches/blocks/dtc.sp`` was run once at each crossing of
``scripts/corners.tcl`` (``make crossings``). slow_cold is ss MOS with wcs
resistors, capacitors and HBT at 2.375 V, 1.14 V and -40 °C, fast_hot is ff
with bcs at the same supplies and 125 °C, and ss_bcs and ff_wcs pair one MOS
corner with the opposite passives and HBT at 2.5 V, 1.2 V and 25 °C. Every
figure is schematic and without mismatch.

=========================================  =========  ========  ========  ========
Figure (s1 s0 = 11)                        slow_cold  fast_hot  ss_bcs    ff_wcs
=========================================  =========  ========  ========  ========
Range, code 0 to 255 (ps)                  636        450       440       637
Mean LSB (ps)                              2.49       1.76      1.72      2.50
INL, codes within 400 ps of code 0 (ps)    1.30       **1.64**  **2.23**  1.46
INL, codes within 286 ps of code 0 (ps)    0.88       1.21      **2.21**  1.23
Delay at code 0 (ps)                       485        399       518       386
Delay at code 255 (ps)                     1121       849       958       1023
sclk fall time, 20 to 80 % (ps)            30         28        31        21
Refresh pulse after sclk falls (ns)        1.55-3.14  0.88-1.94 1.15-2.33 1.04-2.34
Largest lv terminal voltage (V)            1.20       1.29      1.34      1.23
ib_dtc pin voltage (V)                     0.73       0.75      0.77      0.67
VDDA current (mA)                          2.27       2.33      2.33      2.34
VDDD current (mA)                          0.12       0.21      0.19      0.19
Bench CPU time (s)                         116        94        110       112
=========================================  =========  ========  ========  ========

The range covers the 400 ps period at every crossing (440 ps at ss_bcs), and
the LSB stays at 2.5 ps or less, with nothing to spare at ff_wcs. The INL
misses its 1.5 ps design target at fast_hot (1.64 ps) and at ss_bcs
(2.23 ps), where it is over the specification's 2 ps even before mismatch.
Both have bcs capacitors, so the array's unit is smallest there, and ss_bcs
adds the slow ss switches of that array. The worst code was not located, and
the INL with mismatch (``benches/dtc.sp``) was not run at the crossings.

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
12 um final NMOS give 24 ps at typical and 35 ps at the slow corner.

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
bench with a 10 ps limit gave a smooth curve. The bench now runs with
reltol of 1e-4 and trtol of 1.

The lv tail mirrors under the CML buffers, the followers and the second
limiter sat at 1.59 to 1.62 V at the fast corner's operating point and
higher on each swing, over the 1.6 V that thin oxide may see. rppd series
drops of 0.45 to 0.6 V under those mirrors bring the largest lv voltage to
1.39 V at the fast corner.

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

The first mismatch runs of the DTC bench used the default tolerances and
read up to 3.1 ps of INL at typical (two samples of five over 2 ps). Code 0
sat 2 to 3 ps below the line and the first codes 2 ps above it, the same
with the array's capacitor mismatch switched off. It was the time-step grid
again: with the block bench's reltol of 1e-4 and trtol of 1 the same seeds
give 0.6 to 1.3 ps.

With 10 mV of 10 MHz ripple on VDDA the delay moved by 11.1 ps peak to
peak at the slow corner (4.1 ps at typical), which the loop passes on at
10 MHz and which made the DTC the second largest part of the supply jitter.
The receiver's input common mode follows VDDA through the second limiter's
loads and the level shifter, and the receiver's NMOS pair is in triode at
the slow corner, so its delay follows the common mode. A pair and mirror
three times wider cut the figure to 3.6 ps, but a mismatch sample at the slow
corner then stopped with a time step too small in XQ12 and the INL at typical
rose to 1.95 ps, so the change was taken back (see Supply ripple). With the
pair and mirror equally wide, y1 sat at the first inverter's threshold at the
operating point, because the refbuf coupling leaves m1 and m2 equal, and the
block bench's operating point failed at typical.

What was not run
----------------

Noise and jitter, supply ripple at the fast corner, the crossings of process, supply
and temperature beyond the three corners, and an extracted layout were not
run. INL was measured at s1 s0 = 11 only. The sclk load in both benches is
a capacitor and two kit cells standing for the sampler, the comparator and
the logic, not those blocks themselves.
