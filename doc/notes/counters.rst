Counters
========

The counters turn the prescaler's ``pclk`` into ``div``, one rising edge every N ring cycles for N from 20 to 29, and drive the prescaler's modulus control ``mc``. They are 19 kit standard cells on VDDD (278 transistors) and draw about 0.15 mW at typical.

How it works
------------

The ratio is split as N = 4P + S. P is n4 n3 n2 (5 to 7) and S is n1 n0 (0 to 3). The only counter is a 3-bit down counter on ``pclk`` (three sg13g2_dfrbpq_1). It counts P-1 down to 0 and, in state 0, reloads P-1 from the capture register. Because P is at least 5, bit 2 of the counter is high in the states P-1 to 4 and low in the four states 3 to 0. That bit is the divider's phase.

``div`` is bit 2 inverted, so it rises once a cycle on entering state 3, straight from a flip-flop and free of glitches. Its duty cycle is 4/P.

``mc`` is 1 in S of the four low states. S1 selects states 3 and 2 (b1 = 1) and S0 selects state 0. It is decoded from the counter's next state (an sg13g2_a22oi_1 and two sg13g2_nor2_1) and registered in a fourth flip-flop, so it changes together with the counter. The prescaler applies ``mc`` one ``pclk`` cycle later (see the prescaler note), so the four swallow decisions of one ``div`` cycle all fall inside that cycle, and every cycle counts exactly 4P + S input cycles.

Ratio capture
-------------

The ratio arrives asynchronously from the REF domain. Four sg13g2_dlhrq_1 latches, transparent while bit 2 is high, hold S and a pre-decoded P (NAND of n3 and n2, and n2 OR NOT n3). They close on the rising edge of ``div`` and stay closed for the four low states, during which ``mc`` reads S from them and the counter reloads P from them at the end. P and S of one ``div`` cycle are therefore always taken from one capture, and the ratio present at a rising edge of ``div`` sets the length of the cycle that begins there. In lock, REF's falling edge, where the ratio changes, lies near the middle of a ``div`` cycle, about 4 ns from the capture. A ratio that changes within a few tens of picoseconds of the capture can still be caught bit by bit as a third ratio for one cycle, as with any register on an asynchronous bus.

n4 is not read. It must be 1, as it is for every ratio from 20 to 29.

Reset
-----

``rst_n`` clears the counter, the latches and ``mc`` asynchronously, which leaves ``div`` high. The first cycle after the reset loads P = 8 and captures the applied ratio on the way, so the first rising edge of ``div`` after the reset starts a correct cycle.

Ports
-----

=========  ==========  ================================================================
Port       Direction   Description
=========  ==========  ================================================================
VDDD       supply      1.2 V
VSS        supply      ground
pclk       in          prescaler output, counted on its rising edge
n0 to n4   in          ratio N, 20 to 29, LSB first, changed on REF's falling edge
rst_n      in          asynchronous reset, active low
div        out         rising edge every N input cycles, duty cycle 4/P
mc         out         modulus control to the prescaler, 1 divides by 5
=========  ==========  ================================================================

Results
-------

All figures are schematic, from ``benches/blocks/counters.sp``. The bench runs the prescaler and the counters from a 3.0375 GHz sine of 0.25 V per side through 300 Ω, loads ``div`` with a flip-flop clock input, and steps the ratio from 20 to 29, once per ``div`` cycle, at times set for the middle of the cycle at typical as REF's falling edge does in lock. Each ratio is the length, in input cycles, of the first whole ``div`` cycle that starts at least 1.5 ns after the step.

=========================  ==========  ==========  ==========
Figure                     typical     slow        fast
=========================  ==========  ==========  ==========
Ratio 20 (input cycles)    19.99       19.98       20.00
Ratio 21 (input cycles)    21.05       21.06       21.05
Ratio 22 (input cycles)    21.98       21.99       21.97
Ratio 23 (input cycles)    23.05       23.06       23.05
Ratio 24 (input cycles)    23.92       23.90       23.93
Ratio 25 (input cycles)    25.03       25.03       25.02
Ratio 26 (input cycles)    25.99       25.99       25.98
Ratio 27 (input cycles)    27.03       27.04       27.02
Ratio 28 (input cycles)    27.95       27.93       27.96
Ratio 29 (input cycles)    29.02       29.02       29.01
VDDD current (µA)          125         116         136
Power (mW)                 0.151       0.132       0.171
=========================  ==========  ==========  ==========

Every cycle counts its own ratio. The fractional part, up to about 0.1 cycles (33 ps), is the edge shift of the prescaler's AC-coupled output stage when the mix of 4 and 5 cycles changes. It is not a counting error.

Design notes
------------

The first version decoded ``mc`` from the present state. At the slow corner ``pclk`` lags the prescaler's decision edge by 0.43 ns and ``mc`` followed ``pclk`` by 0.72 ns, so it rose only 0.16 ns before the next decision at 3.0375 GHz. The first cycle of every run of ``mc`` = 1 was lost, and ratios 21 to 23, 25 to 27 and 29 read one or two cycles low. Registering ``mc`` from the next state removes the decode from that path.

Not run
-------

The bench runs at 3.0375 GHz only. A copy of it at 3.85 GHz (110% of the ring's top), run outside the project, counted ratios 20 to 26 correctly at typical. At the fast corner its ratio steps, timed for typical, fell out of step with ``div``, so each window measured a neighbouring ratio. Every cycle still counted a whole applied ratio, but the run does not prove the fast corner. At the slow corner ratios 21, 23 and 26 read one cycle low, because ``mc`` still reaches the prescaler too late there. This misses the requirement that the divider works to 3.85 GHz at every corner. Taking ``pclk`` from Q1 instead of Q2, one input cycle earlier, counted 20 to 26 correctly at 3.85 GHz and the slow corner. It was not adopted, because at the fast corner and 2.5 GHz the new ``mc`` then reached the prescaler only 66 ps after the decision edge, so the two possible pipelines race there. A faster path from Q2 to ``mc`` (output stage, flip-flop and level shift) is needed instead. At typical and slow, ratios 27 to 29 were not reached in those runs. No mismatch or extracted run was made.
