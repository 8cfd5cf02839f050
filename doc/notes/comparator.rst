Comparator
==========

The comparator gives the sign of the held phase error (``hp - hn``) once a reference cycle. The DTC gain calibration and the lock detector use it. It works on VDDD alone and takes its timing from ``sclk``.

How it works
------------

The latch is a StrongARM with a PMOS input pair (10 µm by 1.25 µm each), a PMOS tail and cross-coupled PMOS and NMOS pairs. It fires when the falling edge of ``sclk`` has passed four sg13g2_dlygate4sd3_1 cells and one sg13g2_dlygate4sd1_1 (1.69 ns at typical), 0.19 ns after the sampler's Gm steering has ended. It is reset by an OR2 as soon as ``sclk`` has been high for one short delay cell, so the large gate capacitance of the evaluating pair does not load the sampler's hold nodes for most of the track phase. In reset every internal node, the tail node included, is pulled to VSS, which keeps the channels of the input pair off and their gate charge small.

Each latch output drives one sg13g2_inv_1, so both sides see the same load whatever the stored state. The inverters set and reset a NAND2 latch, which holds ``sign`` through the reset phase until the next decision. ``sign`` is driven by an sg13g2_buf_1.

When ``hp`` is above ``hn`` the left input carries less current, the right output wins and ``sign`` goes to 1.

Ports
-----

=======  =========  =================================================================
Port     Direction  Description
=======  =========  =================================================================
VDDD     supply     1.2 V
VSS      supply     ground
hp, hn   in         held voltages from the sampler, common mode 0.1 V to 0.55 V
sclk     in         sampling clock, the decision follows its falling edge
sign     out        1 when ``hp - hn`` > 0, held until the next decision
=======  =========  =================================================================

Results
-------

All figures are schematic, from ``benches/blocks/comparator.sp``. The bench drives ``hp`` and ``hn`` through a track-and-hold source with the sampler's switch size (16 µm NMOS switches and 24 fF hold caps, 300 Ω sources at 0.1 V, the sampler's bias). The input alternates between +2 mV and -2 mV from one cycle to the next, so a comparator that sticks to its last decision fails. ``sclk`` comes from an sg13g2_inv_8 driven through 50 Ω, and ``sign`` drives an sg13g2_buf_1. The sign is read 5.5 ns after each hold edge, averaged over two cycles of each polarity and given as a fraction of VDDD. The decision time runs from the 50% point of the falling ``sclk`` to the 50% point of ``sign``.

==========================  ========  ========  ========
Figure (schematic)          typical   slow      fast
==========================  ========  ========  ========
sign_at_plus_2mv            1         1         1
sign_at_minus_2mv           0         0         0
decision_rise_ns (ns)       2.69      3.87      1.91
decision_fall_ns (ns)       2.75      3.96      1.96
current_ua (µA)             58.4      54.3      63.2
==========================  ========  ========  ========

The bench takes about 8 s of CPU time a corner.

The offset was not simulated. From the kit's mismatch coefficients for sg13_lv_pmos (2.2 mV µm for the threshold), the input pair alone gives 0.88 mV one sigma, so 2.6 mV at three sigma against the 3 mV budget. The latch devices add a little to this after the gain of the input stage.

Design notes
------------

Note that ``sign`` is valid 2.7 ns after the hold edge at typical and 4.0 ns at the slow corner, not 1.5 ns. The comparator fires at 1.7 ns, but a 2 mV input needs a long regeneration. The logic must sample ``sign`` on the next rising edge of ``clk`` or later.

The firing delay comes from kit delay cells, so it follows the process corner. The Gm window of the sampler is made from the same cells and moves with it.

Design failures
---------------

The first bench read the sign 2.5 ns after the hold edge, before a 2 mV decision had finished, so it reported the previous decision and looked like an inverted comparator. The bench now reads the sign 5.5 ns after the edge. The latch outputs were also moved from the NOR latch inputs onto equal inverter loads, so that the stored state no longer changes the load on either side.

Resetting the latch exactly at the rising edge of ``sclk`` cut off the decision at the slow corner, where five long delay cells fired the latch about 2.7 ns after the hold edge. The last delay cell is now a short one, and the reset waits for one short delay cell after the rising edge.

The first input pair (5 µm by 2.5 µm) regenerated too slowly. The same area at 10 µm by 1.25 µm gives the same matching and a faster decision.

Not run
-------

No mismatch or Monte Carlo run was made, so the offset above is an estimate. The kickback onto the held nodes (about 0.3 V of common mode when the tail opens) was seen but not measured as a figure. The metastable case (inputs below 0.1 mV) was not run.
