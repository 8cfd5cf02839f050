Comparator
==========

The comparator gives the sign of the held phase error (``hp - hn``) once a reference cycle. The DTC gain calibration and the lock detector use it. It works on VDDD alone and takes its timing from ``sclk``.

How it works
------------

The latch is a StrongARM with a PMOS input pair (48 µm by 0.25 µm each), a 32 µm PMOS tail and cross-coupled PMOS (12 µm) and NMOS (8 µm) pairs at minimum length. Its timing is drawn from its own transistors, with no kit cells. An inverter drives about 11 kΩ of rppd into about 190 fF of cap_cmim, and a second inverter turns the slow node into ``late``, which falls about 1.8 ns after the falling edge of ``sclk`` at typical. That is at least 0.25 ns after the sampler has steered its Gm off ``vctrl`` at every corner, so the kickback of the latch onto ``hp`` and ``hn`` cannot reach the filter. A second stage of the same kind ends the evaluation about 1.5 ns later. A NOR of ``late`` and the end of that second stage gives ``fire``, and ``rst`` is its inverse. The latch therefore evaluates only inside a pulse after each hold edge and is reset at every other time, including any static state of ``sclk``. In reset every internal node, the tail node included, is pulled to VSS, which keeps the channels of the input pair off and their gate charge small.

Each latch output drives an inverter with a low threshold (NMOS twice the PMOS), so both sides see the same load and the decision is passed on early in the regeneration. The inverters set and reset a NAND latch, which holds ``sign`` until the next decision and drives the output directly.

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

All figures are schematic, from ``benches/blocks/comparator.sp``. The bench drives ``hp`` and ``hn`` through a track-and-hold source with the sampler's switch size (16 µm NMOS switches, 24 fF hold caps, 300 Ω sources at 0.1 V). ``sclk`` comes from an sg13g2_inv_8 driven through 50 Ω, and ``sign`` drives an sg13g2_buf_1. The bench first computes its operating point. The input ``hp - hn`` then alternates -2 mV, +2 mV, -2 mV, +2 mV, and the decision time runs from the 50% point of the falling ``sclk`` to the 50% point of ``sign``. A staircase from -4 mV to +4 mV in 0.25 mV steps follows, and the trip point midway between the last step that reads 0 and the first that reads 1 is the systematic offset. The random offset is computed from the kit's threshold mismatch (2.2 mV µm for sg13_lv_pmos, 3.9 mV µm for sg13_lv_nmos, one sigma a device). The input pair counts one for one, and each latch pair counts by its sensitivity, which the bench measures by shifting the threshold of one latch device by 10 mV (``alter`` on ``delvto``) and running the staircase again. The sensitivity has a resolution of 0.025, and the 3 sigma figure adds the systematic offset.

==========================  ========  ========  ========
Figure (schematic)          typical   slow      fast
==========================  ========  ========  ========
op_converged                1         1         1
sign at the operating       1         1         1
point
fire_ns (ns)                1.88      2.27      1.52
decision_rise_ns (ns)       2.71      3.48      2.06
decision_fall_ns (ns)       2.76      3.51      2.11
offset_sys_mv (mV)          -0.12     -0.12     -0.12
latch PMOS sensitivity      -0.325    -0.325    -0.350
latch NMOS sensitivity      0.250     0.225     0.300
offset_sigma_mv (mV)        1.81      1.72      2.05
offset_3sigma_mv (mV)       5.57      5.27      6.27
current_ua (µA)             98.8      104.9     106.6
max_lv_v (V)                1.48      1.39      1.56
CPU time (s)                57        56        57
==========================  ========  ========  ========

``max_lv_v`` is the spread between the highest and the lowest voltage that any node of a thin-oxide device reaches, an upper bound for the voltage across any one device. The block has 36 MOS devices, against 82 (70 of them in kit cells) before its timing was drawn from its own transistors.

Design notes
------------

The latch must fire only after the sampler's Gm steering has ended, so that its kickback onto ``hp`` and ``hn`` cannot reach ``vctrl``. ``benches/blocks/sampler.sp``, which loads each ``sclk`` with this comparator, prints both times from one run:

==========================================  ========  ========  ========
Figure (``benches/blocks/sampler.sp``)      typical   slow      fast
==========================================  ========  ========  ========
steer_off_ns (ns)                           1.40      1.94      1.04
comparator_fire_ns (ns)                     1.86      2.24      1.51
fire_margin_ns (ns)                         0.46      0.30      0.47
==========================================  ========  ========  ========

The logic captures ``sign`` on the first rising edge of ``clk`` after the decision, which is the next reference cycle's edge. ``sclk`` falls at most 1152 ps after REF and ``clk`` rises at least 139 ps after REF, so the capture comes at least 6.99 ns after the hold edge. The slowest decision (3.51 ns at the slow corner) leaves at least 3.5 ns. The next decision comes at least 2 ns after the next hold edge, so ``sign`` is stable across the capturing edge. The evaluation pulse ends about 2 ns after firing at the slow corner, shortly after ``sclk`` has risen, by which time a 2 mV decision is held in the NAND latch.

The 3 sigma offset is 5.3 to 6.3 mV against 3 mV. The NMOS latch pair gives about 0.95 mV a device after its sensitivity and the PMOS latch pair about 0.57 mV, against 0.64 mV from the input pair. Larger latch devices lower the offset slowly and slow the decision (see below). A static preamplifier would keep its input channels on while the sampler tracks and add their gate capacitance to the hold node, whose Ron times Chold is already at its 5 ps limit at slow, so a second integrating stage in front of the latch is the likely fix. Either way the decision must fit between firing and the rising edge of ``sclk``, about 1.7 ns at the slow corner, where a 2 mV decision already takes 1.2 ns.

The comparator's offset does not enter the static phase error. The lock point is where the Gm's net charge is zero, which the Gm's own offset sets (about 3.1 mV at one sigma). The comparator's sign serves the DTC gain calibration and the lock detector only. At the held slopes of the sampler bench (2.5 mV/ps to 5.5 mV/ps) a 6.3 mV offset moves the comparator's threshold by 1.1 ps to 2.5 ps of sampling phase. The calibration correlates the sign with a regressor of zero mean, so a constant threshold shift cancels to first order.

The hold latch behind the inverters is bistable at DC. The operating point lands on ``sign`` = 1 at every corner, but no device of the design forces it there.

Design failures
---------------

Kit delay cells fired the latch 1.69 ns after the hold edge, and the NAND latch and output buffer behind it added about 0.3 ns, so a 2 mV decision took 2.7 ns at typical and 3.9 ns at the slow corner. The timing is now drawn with rppd and cap_cmim between own inverters, the output inverters switch early and the buffer is gone.

An evaluation that lasted as long as ``sclk`` stayed low left the latch at its balanced point whenever ``sclk`` was static and ``hp`` equalled ``hn``, which is the operating point of the whole deck. The evaluation is now a pulse of about 1.5 ns, so the latch is in reset at any static ``sclk``.

The first bench counted the staircase in single-ended steps and gave half the true offset. With the input pair at 24 µm by 0.5 µm and minimum latch pairs (4 µm PMOS, 2 µm NMOS) the latch decided 0.57 ns after firing at typical, but its sensitivities, read again in differential steps, put the 3 sigma offset near 12 mV. Sizings tried at typical, all with 1.12 ns firing:

====================================================  ==============  ===============
Input pair, PMOS latch, NMOS latch, tail (µm)         decision (ns)   3 sigma (mV)
====================================================  ==============  ===============
48 by 0.25, 12, 8, 32 (kept)                          1.93 to 2.02    5.6
48 by 0.25, 12, 12 by 0.2, 32                         2.01 to 2.10    5.0
64 by 0.25, 16, 16, 32                                2.41 to 2.50    4.2
====================================================  ==============  ===============

A double-tail version (integrating PMOS stage, NMOS-tail latch) was tried once outside the project. Its hold latch sat at its balanced point at the operating point and the transient stalled, so it was dropped for lack of time.

A first firing delay of about 1.1 ns at typical (1.46 ns at slow) fired the latch while the sampler was still steering its Gm onto ``vctrl``. The firing capacitor was raised from 80 fF to 140 fF. That left the latch firing only 30 ps after the steering had ended at the slow corner (1.97 ns against 1.94 ns), so the capacitor was raised again to 190 fF.

Doubling the length of both latch pairs (0.26 µm) at the slow corner slowed the decision by 0.29 ns, and a 10 mV threshold step on the NMOS latch pair then moved the trip point beyond the 4 mV reach of the staircase. The minimum-length latch pairs were kept.

The first bench read the sign 2.5 ns after the hold edge, before a 2 mV decision had finished, so it reported the previous decision and looked like an inverted comparator. Resetting the latch exactly at the rising edge of ``sclk`` cut off the decision at the slow corner. The first input pair (5 µm by 2.5 µm) regenerated too slowly.

Not run
-------

No Monte Carlo run was made, so the random offset comes from the sensitivities above. The kickback onto the held nodes and the metastable case (inputs below 0.1 mV) were not measured.
