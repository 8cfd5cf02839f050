Prescaler
=========

The prescaler is a dual-modulus 4/5 divider of npn13G2 CML on VDDA. It is clocked by the ring buffer's branch A (``ap``/``an``), divides by 4 while ``mc`` is 0 and by 5 while ``mc`` is 1, and hands its output to the counters as the CMOS clock ``pclk`` on VDDD. It draws about 0.94 mA from VDDA and 0.12 mA from VDDD at typical.

How it works
------------

Three master-slave flip-flops form the usual synchronous 4/5 state machine. Flip-flop 2 copies flip-flop 1 (D2 = Q1). Flip-flop 1 takes the NOR of Q2 and Q3, and flip-flop 3 takes Q2 AND ``mc``. Without flip-flop 3 the first two run as a divide-by-4 Johnson counter. When ``mc`` is 1, Q3 holds flip-flop 1 off for one more input cycle, which makes the cycle five input periods long.

Each latch is a clock pair over an NMOS tail of 140 µA, a tracking pair and a cross-coupled hold pair, with rppd collector loads of 1.66 kΩ for a 0.23 V swing. The masters track while ``an`` is high and the slaves while ``ap`` is high, so every state change follows a rising edge of ``ap``. The latch outputs drive the next stage directly, without emitter followers. This is possible because the clock pairs sit at the ring buffer's 1.5 V common mode, which leaves about 0.6 V across each tail.

The two gates are folded into the master latches of flip-flops 1 and 3 to avoid a third level of series gating. In each, two tracking transistors in parallel (Q2 and Q3, or Q2 inverted and ``mc`` inverted) face one transistor on ``vref``, a replica of the mid-swing level made by 40 µA in a 1.75 times longer rppd. The single-ended decision has ±115 mV of margin. The 40 µA sink hangs below 30 kΩ of rhigh and an sg13_hv_nmos cascode whose gate is VDDD, so the lv sink's drain stays near 0.5 V, also while ``ib_pre`` is off and VDDA is up.

``mc`` is a 1.2 V CMOS signal. It is buffered by two sg13g2_inv_1, so the counters' flip-flop drives one small gate, and the two phases drive an sg13_hv_nmos pair that steers 60 µA into an rppd load on VDDA. That load gives ``mc`` inverted at CML levels.

``pclk`` is master 2 inverted, which leads Q2 by half an input cycle. The CML swing of ``m2n`` is AC-coupled through two 54 fF cap_cmim, one to each gate of a CMOS inverter on VDDD. Each gate is biased through 30 kΩ of rhigh from a diode of its own type, which carries 20 µA copied from ``ib_pre`` and is a third of the inverter's device. The inverter therefore idles at 60 µA with both devices conducting at every corner, and the 0.34 V from master 2 switches it fully. A single gate biased at the inverter's trip point does not work at cold ss MOS, where the two gate voltages at 20 µA add up to about 1.6 V against 1.14 V of VDDD (see Design failures). A second inverter twice the size of the first drives the four flip-flop clocks of the counters directly.

Reset
-----

With the ring at its DC point, ``ap`` and ``an`` are equal. Every latch then tracks and holds with equal weight, and the inverting loop of the Johnson counter has no latched state at all, only the point where every latch is balanced. The kit's VBIC fails there in a large deck. While ``rst_n`` is low, an npn13G2 pulls about 0.3 mA from ``q1n`` through a 2.5 kΩ rppd, twice the tail current, so slave 1 is held with Q1 high. Every other latch follows from it (Q2 high, Q3 low with ``mc`` at 0), and ``pclk`` is static. The loop holds ``rst_n`` low at the operating point and releases it before the first REF edge, which is the same reset that the counters use.

The device's emitter resistor returns to ``rsl``, a local copy of ``rst_n`` from an sg13g2_buf_2, which sinks the reset current so that it stays off the shared ``rst_n`` line. Out of reset ``rsl`` is at VDDD, the device is off and carries no current, and its collector sits about VDDA less VDDD above the emitter (1.37 V at most at fast_hot_high) with 1.2 V of reverse VBE. In reset the collector resistor and the load of ``q1n`` together drop about 1 V. The base is driven by an sg13g2_nand2_1 of ``rst_n`` and ``rsl``. It rises with ``rst_n``'s falling edge ahead of ``rsl``, and it falls only after ``rsl`` has risen, so the emitter is high whenever the device switches and the collector never meets a low emitter with no current flowing.

Device ratings at power-up
--------------------------

A block whose bias is off passes no current, so it drops nothing across its loads. While the bias and VREG are off, ``ap`` and ``an`` sit at 0 V, the latch outputs at VDDA and the emitters of the tracking pairs near VDDA less a small VBE. Each tail node is therefore held near 0.4 VDDA by a divider of rhigh (535 kΩ over 357 kΩ, 2.8 µA). This keeps every clock pair below 1.6 V from collector to emitter and its reverse VBE near 1 V. A 14 fF cap_cmim from VDDA in series with 20 kΩ makes each tail follow a 1 ns ramp. The resistor keeps the tail's switching current out of the capacitor at the clock frequency. The hold-up dividers add about 17 µA to the VDDA current.

A fast VDDA ramp lifts ``m2n`` with the rail and couples about 2.4 V into both gates of the first inverter through the 54 fF coupling capacitors, while their 30 kΩ bias resistors recover in about 1.6 ns. Nothing clamps the gates yet, so the first inverter goes over 1.6 V on a 1 ns ramp (see Design failures and the results below).

Timing of the modulus control
-----------------------------

The modulus is decided at the rising edge of ``ap`` on which Q2 falls, because that edge loads Q3 from Q2 AND ``mc``. ``pclk`` follows master 2, whose edge comes half an input cycle before that decision edge. A change of ``mc`` caused by a ``pclk`` edge therefore has four and a half input periods, less the setup of flip-flop 3, to reach flip-flop 3 before the next decision. It must also take longer than half an input period, so that it never races the current decision. The path is the output stage, the counters' ``mc`` flip-flop and the level shift, about 0.4 ns at the fast corner against 0.21 ns of half period at the ring's bottom frequency there (2.38 GHz). At 110% of the ring's top frequency the four and a half periods are 1108 ps at slow (4.06 GHz), 896 ps at typical (5.02 GHz) and 720 ps at fast (6.25 GHz). The counters note gives the margin that is left.

Ports
-----

=========  ==========  ============================================================
Port       Direction   Description
=========  ==========  ============================================================
VDDA       supply      2.5 V, CML core and modulus level shift
VDDD       supply      1.2 V, CMOS output stage, reset and ``mc`` inverters
VSS        supply      ground
ap, an     in          ring buffer branch A, CML on VREG, common mode about 1.5 V
mc         in          modulus control, 1.2 V CMOS, 1 divides by 5
rst_n      in          reset, active low, 1.2 V CMOS, the counters' ``rst_n``
ib_pre     in          20 µA bias, sunk by an NMOS diode (pin 0.65 to 0.89 V)
pclk       out         CMOS clock on VDDD, rises once per 4 or 5 input cycles
=========  ==========  ============================================================

Results
-------

All figures are schematic, from ``benches/blocks/prescaler.sp``. The bench drives the ring buffer from a copy of the ring's last stage (its loads, its 127 fF and an npn13G2 pair with a 1.6 mA tail, its bases driven by a sine), and loads branch A with the output buffer (into 100 Ω and 150 fF a side) and the prescaler, as in the chip. The sine runs at 110% of the ring's top frequency at each corner. ``pclk`` is loaded with four sg13g2_dfrbpq_1 clock inputs. The operating point is computed with ``rst_n`` low and the clock static, and the transient starts from it. ``rst_n`` rises at 2 ns and ``mc`` at 14 ns. Each ratio is the mean over four output cycles, with ``mc`` at 0 from 9 ns and at 1 from 17 ns. Currents are taken with ``mc`` at 0. Swings are single-ended peak to peak, the latch's from 10 ns to 14 ns. Two more runs start from unpowered rails with the bias, the ring and VREG off and ``rst_n`` low: in the first both rails rise together in 1 ns, in the second VDDD is up and VDDA alone rises in 1 ns.

==============================  ===========  ===========  ===========
Figure                          typical      slow         fast
==============================  ===========  ===========  ===========
Input frequency (GHz)           5.02         4.06         6.25
Operating point converged       1            1            1
Ratio, mc = 0                   4.01         4.01         4.01
Ratio, mc = 1                   5.01         5.01         5.01
Master 2 to ``pclk`` (ps)       190          218          173
``mc`` to ``mcn`` (ps)          138          202          98
VDDA current (mA)               0.947        0.911        0.970
VDDD current (mA)               0.120        0.101        0.145
Swing at ``ap`` (V)             0.461        0.443        0.438
Latch swing, 10 to 14 ns (V)    0.382        0.392        0.356
``ib_pre`` pin (V)              0.75         0.89         0.65
``vce_max_v`` (V)               1.74         1.63         1.75
``vbe_rev_max_v`` (V)           1.22         1.16         1.28
``lv_max_v`` (V)                3.13         2.92         3.27
==============================  ===========  ===========  ===========

``vce_max_v`` and ``vbe_rev_max_v`` are the largest collector-emitter voltage and the largest reverse base-emitter voltage of the block's npn13G2 devices, and ``lv_max_v`` is the largest voltage between any two terminals of its thin-oxide MOS (each kit inverter counts as one NMOS and one PMOS on its pins). Each is taken at the device pins over the operating point, the transient and both ramp runs, and the bench names the worst device and every device over its rating. Two groups of devices go over their ratings, both only in the ramp runs. The reset device XQrs reaches 1.74 V at typical, 1.63 V at slow and 1.75 V at fast while both rails rise together, because VDDA is already high before VDDD turns it on and its current pulls ``q1n`` down. In the clocked run it stays within 1.6 V (about VDDA less VDDD out of reset), and its reverse VBE of 1.22 V to 1.28 V is the largest of the block. In the ramps the first inverter of the output stage and its bias devices go over 1.6 V, because the coupling capacitors carry the ramp of ``m2n`` into the unclamped gates: at fast XMP1 sees 2.34 V with both rails rising and 3.27 V with VDDD up first, XMN1 2.05 V and 2.13 V, XMbo 2.16 V and 2.20 V and XMpm 1.69 V. Every clock pair, the tails, the reference sink and the modulus level shift stay within their ratings in every run. The latch swing of the operating point (``op_latch_q2_mv``, 229 mV at typical, 252 mV at slow and 208 mV at fast) agrees with 140 µA in 1.66 kΩ. The transient swing is larger because each latch output overshoots at the clock edges. Most of the VDDD current is the output stage's bias (two branches of 20 µA and the first inverter's idle current of nominally 60 µA), so it changes little with the MOS corner. The total of both rails stays within the 1.2 mA budget, with 1.12 mA at fast.

The ratio with ``mc`` at 0 differs from 4 by about a hundredth because the AC coupling of the output stage is still settling after the reset, whose static output leaves the coupling at a different mean. Its time constant is 1.7 ns.

Crossings
---------

``benches/blocks/prescaler.sp`` was run at each crossing of ``scripts/corners.tcl`` (``make crossings``). slow_cold is ss MOS with wcs resistors, capacitors and HBT at 2.375 V, 1.14 V and -40 °C, fast_hot is ff with bcs at the same supplies and 125 °C, and ss_bcs and ff_wcs pair one MOS corner with the opposite passives and HBT at 2.5 V, 1.2 V and 25 °C. The bench picks its input frequency from the supply, which does not tell the crossings apart, so ``scripts/crossings.tcl`` writes 110% of the ring's top at each crossing (from ``benches/ring.sp`` there) into a copy of the deck. fast_hot_high (ff with bcs at 2.625 V, 1.26 V and 125 °C) takes fast_hot's top scaled by the band 12 frequency of ``benches/blocks/ring.sp`` at the two crossings (3.896 GHz against 3.912 GHz), which gives 6.30 GHz, because the band sweep was not run there. Every figure is schematic. The crossings were run before the reset's emitter was moved to ``rsl``, so their three rating rows belong to the first reset (XQrs from VSS), and the divider figures were not run again. With the new reset, the bench's own deck at slow_cold (its 4.06 GHz, not the 4.37 GHz of the crossing copy) gives ratios of 4.02 and 5.01, and XQrs reaches 1.79 V in the ramp of both rails.

==============================  ===========  ===========  ===========  ===========  ===============
Figure                          slow_cold    fast_hot     ss_bcs       ff_wcs       fast_hot_high
==============================  ===========  ===========  ===========  ===========  ===============
Input frequency (GHz)           4.37         6.32         6.46         4.42         6.30
Operating point converged       1            1            1            1            1
Ratio, mc = 0                   4.02         4.00         4.01         4.02         4.00
Ratio, mc = 1                   5.02         5.01         5.02         5.01         5.01
Master 2 to ``pclk`` (ps)       201          186          216          158          171
``mc`` to ``mcn`` (ps)          188          121          168          113          112
VDDA current (mA)               0.919        0.963        0.937        0.952        0.976
VDDD current (mA)               0.102        0.141        0.128        0.118        0.157
Swing at ``ap`` (V)             0.569        0.298        0.369        0.507        0.305
Latch swing, 10 to 14 ns (V)    0.427        0.318        0.338        0.422        0.322
``ib_pre`` pin (V)              0.78         0.76         0.82         0.69         0.76
``vce_max_v`` (V)               2.46         2.42         2.56         2.58         2.67
``vbe_rev_max_v`` (V)           0.98         0.88         0.99         1.00         0.97
``lv_max_v`` (V)                3.03         2.81         3.03         3.20         3.08
==============================  ===========  ===========  ===========  ===========  ===============

The prescaler divides correctly at every crossing. At slow_cold the two gates swing 0.29 V (``gn`` between 0.67 V and 0.96 V, ``gp`` between 0.22 V and 0.50 V), the first inverter's output ``x1`` reaches 0.04 V and 1.10 V, and ``pclk`` swings from rail to rail. These swings come from a probe copy of the bench at slow_cold and 4.37 GHz that measures them (67 CPU s). A second probe copy at 1.6 GHz, about the ring's bottom frequency at slow_cold, with the run stretched to 42 ns so that four output cycles fit at each modulus, gives ratios of 4.00 and 5.00 with the same swings (84 CPU s). The 1.6 ns coupling therefore still holds the stage at the longest output period. At ss_bcs the deck's own 5.02 GHz, where the first output stage miscounted, gives 4.00 and 5.01 (61 CPU s).

While ``rst_n`` is low, ``m2n`` rests at its low level and the coupling capacitors charge to it. When the divider starts, the mean of ``m2n`` rises by half the swing, and for about 1.7 ns ``pclk`` misses edges (two at ss_bcs in a probe copy of the counters bench). This only lengthens the first ``div`` cycle after the reset.

Design failures
---------------

- The first version had no defined DC state, and its benches started from a supply ramp with ``uic``. A skew of the static clock towards the hold pairs (a small rppd in the emitter of each tracking clock transistor) with a 3% offset in one load of each latch gave every latch a latched state, but ngspice still converged to the balanced point, which stays a solution. The reset now pulls one latch far outside its swing.
- The first reset switch was an sg13_hv_nmos of 1 µm. At the slow corner its threshold is near 0.9 V, it conducted about 30 µA from the 1.14 V gate, and the latches stayed within a few millivolts of balance. An npn13G2 with an emitter rppd now sets the current.
- The reset on master 1 (``m1n``) converged with ideal clock sources but not with the ring buffer and output buffer in place at the slow corner. On slave 1 it converges in both block benches at every corner. An npn13G2 switch in place of the hv pair of the level shift also stopped the operating point from converging, with any reset, so the hv pair stays.
- With a 2 µm hv pair, the level-shift tail had 0.16 V at the slow corner, ``mcn`` fell only to 10 mV above ``vref`` with ``mc`` at 1, and the divider ignored ``mc``. The pair is 4 µm wide again and driven from local inverters, so the counters' flip-flop no longer drives 18 fF of hv gate.
- The reference sink ``XMr`` had 2.50 V from drain to source at the fast corner. A 30 kΩ rhigh in series took about 1 V, but only while the sink conducted, so VDDA reached the lv drain before the bias fired. An sg13_hv_nmos cascode with its gate on VDDD now holds the drain near 0.5 V in every state.
- The reset device sat with its emitter at VSS and its collector near VDDA, 2.27 V to 2.63 V from collector to emitter all the time. An sg13_hv_nmos switch on ``q1n`` in its place (5, 10, 14 and 20 µm), an hv cascode over the npn13G2 with its gate at 0.65 VDDA, and an npn13G2v cascode with its base on a divider at 0.62 VDDA each stopped the bench's operating point from converging (the hv variants at slow, the npn13G2v cascode at typical and slow). Gmin and source stepping failed after the VBIC model's NaN, and the transient operating point stopped with a time step too small, also with nodesets on the twelve latch outputs. An emitter resistor returned to ``rst_n`` held the emitter at VDDD out of reset, but in reset the device still saw 1.74 V at slow and 1.76 V to 1.92 V at fast, and with three prescalers on one ``rst_n`` buffer the output buffer's bench lost its operating point at slow. A local copy of ``rst_n`` that sinks 0.4 mA (0.7 kΩ of emitter rppd) also lost the operating point at typical, most likely because ``q1n`` fell far enough to saturate the slave's tracking transistor. The emitter now returns to a local sg13g2_buf_2 at the first reset's 0.3 mA, and a collector rppd takes the extra drop. With a plain inverter for the base, the device still saw 2.09 V at typical for a moment after the release, while its collector had risen and its emitter had not, which the NAND gate on the base removes.
- The first tail hold-up capacitors sat directly on the tails. Each took a share of the tail current at every clock edge, and the latch swing over the first run window grew from 0.28 V to 0.40 V at fast. A 20 kΩ resistor in series with each keeps them out of the switching.
- The first gate clamp was an sg13_hv_nmos pair gated by an RC pulse from VDDA. It turns on only once VDDA passes its threshold, and with VDDD already up the gates started near 0.6 V and reached 1.96 V at fast. A second clamp of two lv NMOS, held on by a node that was high while ``ib_pre`` was dead and rose with VDDD through a capacitor, kept the gates below 1.07 V in both ramps at fast, but it stopped the operating point from converging at ss_bcs (the bench without it converges there), so it was removed and the gates stay unclamped.
- The output stage ended in an sg13g2_buf_2. The second inverter now drives the four flip-flop clocks itself, which cuts two gate delays from the modulus path.
- The first output stage biased the single input of its inverter at the trip point, from a diode-connected replica. At slow_cold both devices then sat in weak inversion, because their gate voltages at 20 µA add up to about 1.6 V against 1.14 V of VDDD. The coupled input swung 0.35 V around 0.59 V, the first inverter reached only 0.79 V, and ``pclk`` moved between 0.45 V and 1.15 V, so it crossed the flip-flops' 0.6 V threshold on some cycles only. The prescaler bench read ratios of 5.24 for both moduli at 4.37 GHz (4.70 and 5.14 at 3.0 GHz), and the counters counted none of the nine ratios. At ss_bcs the same stage miscounted from about 5 GHz (4.10 and 5.14 at 5.02 GHz, 9.91 and 5.15 at 6.46 GHz). The two gates are now coupled separately and biased from diodes at a fixed current, so both devices have the same overdrive at every corner.
- Taken from Q2, ``pclk`` left ``mc`` only 93 ps before the next decision at 4.06 GHz and the slow corner, and the counters lost swallows (see the counters note). The output stage now takes master 2.

Not run
-------

No mismatch or extracted run was made. The ring's last stage is a copy with an ideal tail, because the ring itself cannot run at 110% of its top frequency. The CML-to-CMOS stage adds an edge shift of about 10 ps when the duty cycle changes between 4 and 5, which moves ``div`` by the same amount. This was not measured at the closed-loop level.
