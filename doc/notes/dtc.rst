Digital-to-time converter (dtc)
===============================

The DTC delays the reference edge by a digital code and turns it into the
sampling clock sclk. It is built in ECL on npn13G2. Two CML buffers sharpen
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
Level shifter           2 x 40 uA     one VBE and 15 kOhm with 0.1 pF speed-up
CMOS receiver (VDDD)    140 uA        NMOS pair with PMOS mirror
sclk driver (VDDD)                    three inverters, last one 12 um NMOS
======================  ============  ==========================================

All tails are lv NMOS mirrors of the 20 uA at ib_dtc, which sinks into a
1 um by 2 um NMOS diode at about 0.72 V. The pin carries 1 pF to VSS, because
the tail nodes move by up to 0.5 V at each edge and would otherwise kick the
mirror gate.

The receiver is DC-coupled on purpose. The DTC moves the edges of its own
output from cycle to cycle, so the duty cycle of every node after the delay
pair changes with the code. An AC-coupled receiver would turn this into
baseline wander and make the delay depend on earlier codes.

Capacitor array
~~~~~~~~~~~~~~~

Each collector carries an 8-bit binary array of cap_cmim unit capacitors
(1.46 um square, about 3.4 fF). Bit k has 2^k units on each side and an lv
NMOS switch of 2^k fingers, 0.3 um by 0.13 um each, from the bottom plate to
VSS. The switch scales with its capacitor, so every bit has the same R C and
the same relative parasitic, and the delay stays linear in the code. A code
bit of 1 closes the switch and adds the capacitor.

An open bottom plate floats. Its voltage then depends on when it was last
tied to VSS, and on the forward bias of the switch junction when the top
plate falls, so the delay of a code would depend on the codes before it. To
avoid this, every switch is closed for about 1 ns in each cycle, from about
0.7 ns to 1.75 ns after sclk falls (a chain of sg13g2_dlygate4sd3_1 cells
and an sg13g2_nor2b_1 make the pulse, and an sg13g2_or2 per bit merges it
with the code). Each open plate has therefore been tied to VSS in the same
quiet part of the cycle before every active edge.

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
delay pair. At code 255 and the slow corner, that window closes 2.8 ns after
sclk falls. A change 1.5 ns after sclk falls is inside the window at every
corner, and it may overlap the refresh pulse, which runs from about 1.0 to
2.5 ns after sclk falls at the slow corner and from 0.5 to 1.3 ns at the fast
corner. s0 and s1 are static and must be set before the loop is closed.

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
from REF crossing 0.6 V at the pin to sclk crossing VDDD/2.

INL is the largest deviation from a least-squares line through the stepped
codes whose delay lies within 400 ps (or 286 ps) of code 0. Range is the
delay at code 255 minus the delay at code 0.

=========================================  ========  ========  ========
Figure (s1 s0 = 11)                        typical   slow      fast
=========================================  ========  ========  ========
Range, code 0 to 255 (ps)                  540       638       452
Mean LSB (ps)                              2.12      2.50      1.77
INL, codes within 400 ps of code 0 (ps)    0.82      0.88      0.64
INL, codes within 286 ps of code 0 (ps)    0.82      0.85      0.57
Delay at code 64 (ps)                      548       677       448
Delay at code 128 (ps)                     684       838       561
Delay at code 192 (ps)                     820       999       675
Delay at code 255 (ps)                     952       1152      786
sclk fall time, 20 to 80 % (ps)            24        35        18
VDDA current (mA)                          2.38      2.34      2.44
VDDD current (mA)                          0.21      0.17      0.26
Bench CPU time (min)                       4.7       3.6       5.6
=========================================  ========  ========  ========

The largest single step is 3.1 ps from code 63 to code 64 at typical, against
a mean LSB of 2.1 ps. The currents do not include the 20 uA of ib_dtc and are
averaged over one cycle, so the VDDD figure includes the switching of the
sclk driver and the refresh logic.

Delay for the loop model
~~~~~~~~~~~~~~~~~~~~~~~~

The delay from REF at the pin to the 50 % point of the falling sclk is close
to t = t0 + LSB x code. The table gives t0 (the measured delay at code 0)
and the mean LSB over all 255 codes for each range setting. The narrower
settings were measured at codes 0 and 255 only.

==========  ==========================  ==========================
s1 s0       t0 (ps) typ / slow / fast   LSB (ps) typ / slow / fast
==========  ==========================  ==========================
11          411 / 514 / 334             2.12 / 2.50 / 1.77
10          414 / 495 / 336             1.93 / 2.42 / 1.58
01          385 / 486 / 310             1.54 / 1.92 / 1.25
00          377 / 480 / 302             1.31 / 1.70 / 1.03
==========  ==========================  ==========================

Use s1 s0 = 11. It covers the 400 ps ring period with 52 ps to spare at the
fast corner, and the calibrated gain absorbs the spread of the LSB. At the
slow corner, s1 s0 = 10 still covers 617 ps with an LSB of 2.42 ps if a finer
step is wanted there.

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

What was not run
----------------

The bench has no mismatch, so the INL here is systematic only. Noise and
jitter, supply ripple, the crossings of process, supply and temperature
beyond the three corners, and an extracted layout were not run. INL was
measured at s1 s0 = 11 only, and the code change comes at a fixed time
after REF rather than from the logic's own register clocked by sclk.
