Counters
========

The counters turn the prescaler's ``pclk`` into ``div``, one rising edge every N ring cycles for N from 20 to 29, and drive the prescaler's modulus control ``mc``. They are 19 kit standard cells on VDDD (278 transistors) and draw about 0.25 mW at typical with the ring at 110% of its top frequency.

How it works
------------

The ratio is split as N = 4P + S. P is n4 n3 n2 (5 to 7) and S is n1 n0 (0 to 3). The only counter is a 3-bit down counter on ``pclk`` (three sg13g2_dfrbpq_1). It counts P-1 down to 0 and, in state 0, reloads P-1 from the capture register. Because P is at least 5, bit 2 of the counter is high in the states P-1 to 4 and low in the four states 3 to 0. That bit is the divider's phase.

``div`` is bit 2 inverted, so it rises once a cycle on entering state 3, straight from a flip-flop and free of glitches. Its duty cycle is 4/P.

``mc`` is 1 in S of the four low states. S1 selects states 3 and 2 (b1 = 1) and S0 selects state 0. It is decoded from the counter's next state (an sg13g2_a22oi_1 and two sg13g2_nor2_1) and registered in a fourth flip-flop, so it changes together with the counter. The prescaler applies ``mc`` one ``pclk`` cycle later (see the prescaler note), so the four swallow decisions of one ``div`` cycle all fall inside that cycle, and every cycle counts exactly 4P + S input cycles.

Ratio capture
-------------

The ratio arrives asynchronously from the REF domain. Four sg13g2_dlhrq_1 latches, transparent while bit 2 is high, hold S and a pre-decoded P (NAND of n3 and n2, and n2 OR NOT n3). They close on the rising edge of ``div`` and stay closed for the four low states, during which ``mc`` reads S from them and the counter reloads P from them at the end. P and S of one ``div`` cycle are therefore always taken from one capture, and the ratio present at a rising edge of ``div`` sets the length of the cycle that begins there. In lock, REF's falling edge, where the ratio changes, lies near the middle of a ``div`` cycle, about 4 ns from the capture. A ratio that changes within a few tens of picoseconds of the capture can still be caught bit by bit as a third ratio for one cycle, as with any register on an asynchronous bus.

With P = 5 the latches are open for one ``pclk`` cycle only, which is 0.8 ns at 5 GHz. A new S must pass the latch and the ``mc`` decode within that cycle, so a ratio must never change in the short window between the falling and the rising edge of ``div``.

n4 is not read. It must be 1, as it is for every ratio from 20 to 29.

Reset
-----

``rst_n`` clears the counter, the latches and ``mc`` asynchronously, which leaves ``div`` high and ``mc`` low. Every state element of the block has this reset, so the operating point is defined while the loop holds ``rst_n`` low, even with ``pclk`` static at mid-rail. The same ``rst_n`` sets the prescaler's state. The first cycle after the reset loads P = 8 and captures the applied ratio on the way, so the first rising edge of ``div`` after the reset starts a correct cycle.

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

All figures are schematic, from ``benches/blocks/counters.sp``. The bench runs the prescaler and the counters from the ring buffer, which is driven by a copy of the ring's last stage at 110% of the ring's top frequency (4.06 GHz at slow, 5.02 GHz at typical, 6.25 GHz at fast) and loaded by the output buffer, as in the prescaler bench. ``div`` is loaded with a flip-flop clock input. The operating point is computed with ``rst_n`` low and the clock static, and ``rst_n`` rises at 2 ns. The ratio steps through 20 to 28, once per ``div`` cycle, from a small counter of kit cells clocked by ``div``, so each ratio is applied just after a capture and is settled for a whole cycle at every corner. Each ratio is the length, in input cycles, of the cycle that it sets. The margin of ``mc`` is the time left between its arrival at the prescaler's CML level and the next decision edge, for the first rise and fall of ``mc`` in the run, before the setup of flip-flop 3.

=============================  ==========  ==========  ==========
Figure                         typical     slow        fast
=============================  ==========  ==========  ==========
Input frequency (GHz)          5.02        4.06        6.25
Operating point converged      yes         yes         yes
Ratios 20 to 28 counted right  9 of 9      9 of 9      9 of 9
Ratio 20 (input cycles)        20.03       20.02       20.03
Ratio 24 (input cycles)        23.90       23.91       23.89
Ratio 28 (input cycles)        27.93       27.93       27.92
``mc`` rise margin (ps)        326         331         273
``mc`` fall margin (ps)        354         146         275
VDDD current (µA)              208         157         281
Power (mW)                     0.249       0.179       0.354
``max_lv_v`` (V)               1.36        1.28        1.42
CPU time (s)                   373         380         384
=============================  ==========  ==========  ==========

The fractional part of each ratio, up to about 0.1 cycles, is the edge shift of the prescaler's AC-coupled output stage when the mix of 4 and 5 cycles changes. It is not a counting error. The power scales with the input frequency. It is 0.25 mW at typical, against 0.15 mW at 3.0375 GHz in the first version, and 0.35 mW at fast and 6.25 GHz, which is above the 0.3 mW budget. Scaled with frequency, it would be about 0.2 mW at 3.5 GHz, the top of the band (an estimate, not a run). ``max_lv_v`` is the largest voltage between any two nets of the block, including the kit cells' internal nodes, which overshoot VDDD by up to 0.16 V on fast edges. The bench now prints it as ``lv_max_v``, the name that every block bench uses. The block has no HBT.

Crossings
---------

``benches/blocks/counters.sp`` was run at the crossings of ``scripts/corners.tcl`` (``make crossings``). slow_cold is ss MOS with wcs resistors, capacitors and HBT at 2.375 V, 1.14 V and -40 °C, fast_hot is ff with bcs at the same supplies and 125 °C, and ss_bcs and ff_wcs pair one MOS corner with the opposite passives and HBT at 2.5 V, 1.2 V and 25 °C. As for the prescaler, ``scripts/crossings.tcl`` writes 110% of the ring's top at each crossing into a copy of the deck. Every figure is schematic.

=============================  ==========  ==========  ==========  ==========
Figure                         slow_cold   fast_hot    ss_bcs      ff_wcs
=============================  ==========  ==========  ==========  ==========
Input frequency (GHz)          4.37        6.32        6.46        4.42
Operating point converged      yes         yes         yes         yes
Ratios 20 to 28 counted right  **8 of 9**  9 of 9      **0 of 9**  9 of 9
Ratio 20 (input cycles)        20.04       20.01                   20.04
Ratio 23 (input cycles)        **22.03**   23.08                   23.04
Ratio 24 (input cycles)        23.93       23.87                   23.93
Ratio 28 (input cycles)        27.93       27.90                   27.94
``mc`` rise margin (ps)        303         182                     530
``mc`` fall margin (ps)        364         226                     568
VDDD current (µA)              169         268                     189
Power (mW)                     0.193       **0.306**               0.227
``max_lv_v`` (V)               1.34        1.25        1.36        1.34
CPU time (s)                   743         309         332         349
=============================  ==========  ==========  ==========  ==========

The prescaler now switches at every crossing, and the two failures left lie in the counters' own next-state logic at ss MOS. The timings below come from probe copies of the bench that save the waveforms (slow_cold to 34 ns, 423 CPU s, and ss_bcs to 14 ns, 100 CPU s).

At slow_cold ratio 23 reads 22.03, one swallow short, and the other eight ratios come out right. With P = 5 the counter spends one ``pclk`` cycle (911 ps) in state 4, and within it ``md`` must be decoded for state 3. The path runs from the clock edge through b2 (345 ps), d2, d1, zd and yd, and ``md`` settles 785 ps after the edge, only 126 ps before the next one. The ``mc`` flip-flop then takes 506 ps to switch instead of 281 ps, ``mc`` reaches the prescaler's CML level 58 ps before the decision edge, and the first swallow of the cycle is lost. Ratio 23 is the first to fail because s0 changes in the same cycle and slows the fall of yd. The margins in the table are those of the first rise and fall of ``mc`` and do not show this case. The path to ``md`` must become shorter, for example by decoding the swallow of state 3 one state earlier or by using faster cells on that path. The prescaler's output stage is not part of it.

At ss_bcs ``div`` rises once after the reset and then stops. At 6.46 GHz ``pclk`` has a period of 620 ps. In state 0, b0 falls 249 ps after the clock edge, and d2 (b2 XOR z) rises only 112 ps before the next edge, inside the flip-flop's setup. The counter then steps from 0 to 1 instead of reloading 4, and it keeps toggling between 1 and 0. The reload path of the down counter needs to be faster at ss MOS for ``pclk`` at 1.6 GHz.

The power at fast_hot is 0.306 mW at 6.32 GHz, over the 0.3 mW budget, as at the fast corner, and it scales with the input frequency.

Design failures
---------------

- The first version decoded ``mc`` from the present state. At the slow corner ``pclk`` lags the prescaler's decision edge by 0.43 ns and ``mc`` followed ``pclk`` by 0.72 ns, so it rose only 0.16 ns before the next decision at 3.0375 GHz. The first cycle of every run of ``mc`` = 1 was lost, and ratios 21 to 23, 25 to 27 and 29 read one or two cycles low. Registering ``mc`` from the next state removes the decode from that path.
- At 4.06 GHz and the slow corner, with ``pclk`` taken from Q2, ratios 21, 22, 23, 26 and 27 read one or two cycles low, because ``mc`` reached the prescaler's CML level only 93 ps before the next decision. ``pclk`` is now taken from master 2, half an input cycle earlier, and the level shift drives no hv gate from the flip-flop.
- A first ratio stepper clocked on the falling edge of ``div`` changed the ratio just before the capture when P = 5, and ratio 22 read 21 at typical. The stepper is now clocked on the rising edge.
- At slow_cold the counters first counted none of the ratios, because the prescaler's output stage did not switch there. See the prescaler's note for the cause and the new stage.

Not run
-------

A copy of the bench run at the fast corner with the input at 2.38 GHz, the ring's bottom frequency there, also counts 20 to 28 right. There ``mc`` reaches the CML level 240 ps after the decision edge that it must miss, which is the race margin of the path from master 2. At the slow corner the first two crossings of ``mcn`` through ``vref`` after the reset lie only 88 ps apart, which suggests ripple on ``mcn`` near ``vref``. This was not looked into, and the fall margin at slow should be read with that in mind.

Ratio 29 is not run, because the bench steps a counter from 20 to 28. No mismatch or extracted run was made.
