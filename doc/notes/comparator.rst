Comparator
==========

The comparator gives the sign of the held phase error (``hp - hn``) once a reference cycle. The DTC gain calibration and the lock detector use it. It works on VDDD alone and takes its timing from ``sclk``.

How it works
------------

The latch is a StrongARM with a PMOS input pair (24 µm by 0.25 µm each), a 32 µm PMOS tail and cross-coupled PMOS (12 µm) and NMOS (8 µm) pairs at minimum length. Its timing is drawn from its own transistors, with no kit cells. An inverter drives about 11 kΩ of rppd into about 190 fF of cap_cmim, and a second inverter turns the slow node into ``late``, which falls about 1.8 ns after the falling edge of ``sclk`` at typical. That is at least 0.25 ns after the sampler has steered its Gm off ``vctrl`` at every corner, so the kickback of the latch onto ``hp`` and ``hn`` cannot reach the filter. A second stage of the same kind ends the evaluation about 1.5 ns later. A NOR of ``late`` and the end of that second stage gives ``fire``, and ``rst`` is its inverse. The latch therefore evaluates only inside a pulse after each hold edge and is reset at every other time, including any static state of ``sclk``. In reset every internal node, the tail node included, is pulled to VSS, which keeps the channels of the input pair off and their gate charge small.

Each latch output drives an inverter with a low threshold (NMOS twice the PMOS), so both sides see the same load and the decision is passed on early in the regeneration. The inverters set and reset a NAND latch, which holds ``sign`` until the next decision and drives the output directly.

When ``hp`` is above ``hn`` the left input carries less current, the right output wins and ``sign`` goes to 1.

Between decisions the set and reset inputs are both inactive, as they are at any static ``sclk``, so the NAND latch alone has no defined DC state. Its ``sign`` gate therefore has a third input, ``alive``, which marks that the clock is running. Every evaluation pulse charges ``alive`` to VDDD through a 2 µm PMOS driven by ``rst``, and two 10 µm long NMOS in series discharge its 75 fF with 1 µA to 2 µA. Between pulses it droops by about 0.2 V at fast and 0.11 V at typical, which leaves the NAND's inputs well defined. Once ``sclk`` stops, ``alive`` falls and forces ``sign`` to 1 between 31 ns (fast) and 56 ns (slow_cold) after the last hold edge, so the operating point has exactly one solution. The first decision after a static clock is still held (checked at fast and fast_hot), because ``alive`` is charged early in the pulse, before the latch has decided.

Ports
-----

=======  =========  =================================================================
Port     Direction  Description
=======  =========  =================================================================
VDDD     supply     1.2 V
VSS      supply     ground
hp, hn   in         held voltages from the sampler, common mode about 0.1 V
sclk     in         sampling clock, the decision follows its falling edge
sign     out        1 when ``hp - hn`` > 0, held until the next decision
=======  =========  =================================================================

Results
-------

All figures are schematic, from ``benches/blocks/comparator.sp``. The bench drives ``hp`` and ``hn`` through a track-and-hold source with the sampler's hold node: 50 µm NMOS switches, 25 µm cancelling devices clocked by an inverted ``sclk``, 88 fF cap_cmim hold capacitors and the gates of the Gm's input pair, from 300 Ω sources at 0.1 V. ``sclk`` comes from an sg13g2_inv_16 driven through 50 Ω, and ``sign`` drives an sg13g2_buf_1. The bench first computes its operating point. The input ``hp - hn`` then alternates -2 mV, +2 mV, -2 mV, +2 mV, and the decision time runs from the 50% point of the falling ``sclk`` to the 50% point of ``sign``. A staircase from -8 mV to +8 mV in 0.25 mV steps follows, and the trip point midway between the last step that reads 0 and the first that reads 1 is the systematic offset. The random offset is computed from the kit's threshold mismatch (2.2 mV µm for sg13_lv_pmos, 3.9 mV µm for sg13_lv_nmos, one sigma a device). The input pair counts one for one, and each latch pair counts by its sensitivity, which the bench measures by shifting the threshold of one latch device by 10 mV (``alter`` on ``delvto``) and running the staircase again. The sensitivity has a resolution of 0.025, and the 3 sigma figure adds the systematic offset. Two more cycles at -0.25 mV and +0.25 mV give the decision time for a small input (``decision_small_ns``).

The kickback onto ``hp`` and ``hn`` is read in the -2 mV cycle. ``kick_window_uv`` is the change of ``hp - hn`` from 0.3 ns after the hold edge to the firing of the latch, which covers the whole Gm window while the latch is in reset. ``kick_diff_mv`` is the largest excursion of ``hp - hn`` from its value at firing until 4 ns after the hold edge (the rising edge of ``sclk``), ``kick_common_mv`` the largest rise of the common mode in the same span, and ``kick_left_mv`` what is left of the differential excursion at its end.

===========================  =============  =============  =============  =============  =============  =============  =============  =============
Figure (schematic)           typical        slow           fast           slow_cold      fast_hot       ss_bcs         ff_wcs         fast_hot_high
===========================  =============  =============  =============  =============  =============  =============  =============  =============
op_converged                 1              1              1              1              1              1              1              1
sign at the operating point  1              1              1              1              1              1              1              1
sign at +2 mV                1              1              1              1              1              1              1              1
sign at -2 mV                0              0              0              0              0              0              0              0
fire_ns (ns)                 1.88           2.28           1.52           2.54           1.61           1.91           1.86           1.52
decision_rise_ns (ns)        2.43           3.09           1.90           3.46           2.08           2.61           2.33           1.91
decision_fall_ns (ns)        2.49           3.12           1.95           3.50           2.14           2.68           2.35           1.97
decision_small_ns (ns)       2.48           3.12           1.93           3.55           2.12           2.69           2.33           1.94
offset_sys_mv (mV)           -0.125         -0.125         -0.125         -0.125         -0.125         -0.125         -0.125         -0.375
latch PMOS sensitivity       -0.725         -0.700         failed         -0.725         -0.750         -0.725         -0.775         failed
latch NMOS sensitivity       0.450          0.400          0.550          0.225          0.675          0.325          0.575          0.800
offset_3sigma_mv (mV)        9.98           9.29           failed         7.69           13.00          8.59           11.75          failed
current_ua (µA)              98.3           92.8           108.0          88.2           104.1          92.8           106.7          121.2
lv_max_v (V)                 1.396          1.309          1.474          1.350          1.290          1.400          1.391          1.418
lv worst device              xc.xms1        xc.xms1        xc.xms1        xc.xms1        xc.xms1        xc.xms1        xc.xms1        xc.xms1
kick_window_uv (µV)          -0.07          -0.34          0.13           -0.71          5.86           -0.48          0.48           7.61
kick_diff_mv (mV)            21.2           17.9           24.4           16.6           21.2           20.0           21.9           23.4
kick_common_mv (mV)          191            226            224            226            194            185            197            222
kick_left_mv (mV)            1.64           -0.90          0.26           -1.02          0.26           -0.83          2.06           0.26
===========================  =============  =============  =============  =============  =============  =============  =============  =============

Each column is one run of ``tclsh scripts/blocksim.tcl benches/blocks/comparator.sp CORNER``. ``lv_max_v`` is the largest voltage across any two terminals of any thin-oxide device of the comparator over the main transient, and the bench names the device. The droop of ``alive`` and the time to ``sign`` = 1 after a stopped clock were read from probe copies of the bench. The block has 41 MOS devices, against 82 (70 of them in kit cells) before its timing was drawn from its own transistors.

Design notes
------------

The latch must fire only after the sampler's Gm steering has ended, so that its kickback onto ``hp`` and ``hn`` cannot reach ``vctrl``. ``benches/blocks/sampler.sp``, which loads each ``sclk`` with this comparator, prints both times from one run:

==========================================  ========  ========  ========
Figure (``benches/blocks/sampler.sp``)      typical   slow      fast
==========================================  ========  ========  ========
steer_off_ns (ns)                           1.40      1.93      1.04
comparator_fire_ns (ns)                     1.86      2.23      1.51
fire_margin_ns (ns)                         0.47      0.31      0.48
==========================================  ========  ========  ========

The logic captures ``sign`` on the first rising edge of ``clk`` after the decision, which is the next reference cycle's edge. ``sclk`` falls at most 1152 ps after REF and ``clk`` rises at least 139 ps after REF, so the capture comes at least 6.99 ns after the hold edge. The slowest decision at the three corners (3.12 ns at slow) leaves at least 3.8 ns. The next decision comes at least 2 ns after the next hold edge, so ``sign`` is stable across the capturing edge. The evaluation pulse ends about 2 ns after firing at the slow corner, shortly after ``sclk`` has risen, by which time a 2 mV decision is held in the NAND latch.

The input pair was halved to 24 µm by 0.25 µm when the sampler received its 88 fF hold capacitors, so that the pair's gate in evaluation (65 fF with overlaps at typical, from the kit's operating point) stays below the hold capacitor. The held difference now falls much less while the latch fires (``kick_common_mv`` 191 mV and ``kick_diff_mv`` 21 mV at typical, against 583 mV and 60 mV with the 48 µm pair on the former node). The halved pair also gives half the transconductance ahead of the latch, though, and the latch pairs' sensitivities doubled (-0.725 and 0.45 at typical, against -0.325 and 0.25), so the 3 sigma offset is 9.98 mV at typical and 9.29 mV at slow, against 5.57 mV and 5.27 mV before. At fast a 10 mV step on the PMOS latch pair moves the trip point beyond the staircase's 8 mV, so that sensitivity is above 0.8, the offset measures fail and the run reports an error. A probe copy with the 48 µm pair on the new hold node (typical) gave sensitivities of -0.35 and 0.20 and 5.09 mV, the lowest figure seen. That pair puts 69 fF of gate on the hold node while tracking and 128 fF while firing, so it would need switches of about 62 µm and coupling capacitors of about 3.5 pF to keep Ron times C within 5 ps at slow, with a further loss of Kd, and it was not adopted in the time available.

Before the hold capacitors, the 3 sigma offset was 5.3 to 6.3 mV at the three corners and 3.8 to 9.0 mV at the crossings. At typical the NMOS latch pair (``XM5``, ``XM6``) gave 0.95 mV a device after its sensitivity, 55% of the variance, the 48 µm input pair 0.64 mV (25%) and the PMOS latch pair (``XM3``, ``XM4``) 0.57 mV (20%). A 3 mV figure allows 0.96 mV at one sigma, or 0.46 mV² a side, and the 48 µm input pair alone takes 0.40 mV² of it.

On the former hold node, larger latch pairs did not give this, because their sensitivity grows with their size. The sizings below were run at typical with probe copies of that bench (fire at 1.88 ns in every case):

====================================================  ===============  ==============  ============  ==========
Input pair, PMOS latch, NMOS latch, tail (µm)         decision (ns)    sensitivities   3 sigma (mV)  VDDD (µA)
====================================================  ===============  ==============  ============  ==========
48 by 0.25, 12, 8, 32 (kept)                          2.73 to 2.77     -0.325, 0.250   5.57          100.8
48 by 0.5, 24, 16, 48                                 3.34 to 3.38     -0.400, 0.450   6.02          119.0
48 by 0.25, 24, 16, 64                                3.10 to 3.14     -0.350, 0.400   5.76          125.1
48 by 0.5, 48, 40, 64                                 none in time     not measured    not measured  126.1
48 by 0.25, 12, 8, 16                                 2.72 to 2.76     -0.325, 0.225   5.27          93.6
48 by 0.25, 12, 8, 8                                  2.81 to 2.86     -0.325, 0.225   5.27          89.7
48 by 0.25, 12, 8, 4                                  3.02 to 3.06     -0.300, 0.200   4.90          86.5
====================================================  ===============  ==============  ============  ==========

A narrower tail lowers the input pair's overdrive and raises its gain a little. At 16 µm the gain is a single resolution step of the NMOS sensitivity at typical, and the offsets at slow_cold (3.78 mV) and fast_hot (8.95 mV) equal those of the kept tail, so the kept sizes stay. A 3 mV offset needs an input-referred gain of about 2.2 (typical) to 3.9 (fast_hot) more ahead of the latch pairs, for example a second integrating stage whose input channels are empty while the sampler tracks, as the current input pair is. The decision must still fit between firing and the rising edge of ``sclk``, about 1.7 ns at the slow corner, where a 2 mV decision takes 1.2 ns.

A gain stage ahead of the latch did not give this on the former hold node, because the held difference that reaches the input pair is attenuated during the evaluation. The hold nodes floated on their 24 fF, so the channel charge of the input pair is drawn from them when the tail turns on. The held nodes follow the tail node up by 0.51 V to 0.66 V (``kick_common_mv``), and at typical the difference across the pair's gates falls from 2.07 mV to 0.90 mV within 0.3 ns of firing (a waveform probe of the bench's first cycles). Every stage behind the input pair is referred to the input through this factor of about 0.45, which is why the latch pairs weigh so much. Threshold shifts of the input pair itself still count one for one, because the same charge sharing scales them (a 5 mV step on ``XM1`` moved the trip point by 5 mV, within the 0.5 mV step of that probe deck).

An inverted double-tail comparator was tried at typical with probe decks. Its first stage is the present input pair on a PMOS tail, integrating onto drains reset to VSS. Its second stage is a latch with an NMOS tail on ``fire``, whose outputs are held at VDDD by two PMOS gated by the first stage's drains and fall when those drains rise. The outputs reach the hold latch through two inverters a side. With the input pair in strong inversion (about 0.3 V of overdrive) the first stage's gain was only 0.8 to 1.1 when its drains reached 0.3 V, where the second stage decided. A threshold step of 20 mV on the second stage's PMOS or NMOS pair then moved the trip point by more than 4 mV, so both weigh more than 0.2, against 0.25 for the present NMOS latch pair. Only the second stage's PMOS latch pair weighed little (0.0125 or less). A weaker tail lowers the overdrive and the pair's channel charge together, but the tail node and the drains then charge slowly. The sizings tried (input pair, first-stage tail, second-stage hold PMOS, second-stage tail and latch NMOS, in µm) were:

======================================================  ================  ==================================  ==========
Sizes (µm)                                              decision (ns)     weight of the second stage          VDDD (µA)
======================================================  ================  ==================================  ==========
48 by 0.5, 1 by 0.5, 4, 4, 2                            none in time      not measured                        175
48 by 0.5, 4, 4, 4, 2                                   2.61              gain 0.8 at 0.3 V                   118
48 by 0.5, 12, 4, 4, 2                                  2.51              gain 1.1 at 0.3 V                   112
48 by 0.5, 12, 8 by 0.25, 2, 2                          2.57 to 2.62      above 0.2 (PMOS, NMOS)              117
24 by 1, 8, 8 by 0.25, 2, 2                             2.73 to 2.78      above 0.2 (PMOS, NMOS)              121
48 by 0.5, 4, 16 by 0.5, 1, 2 by 0.26                   3.44 to 3.49      above 0.4 (PMOS, NMOS)              145
24 by 1, 6, 16 by 0.5, 1, 2 by 0.26                     none in time      not measured                        139
======================================================  ================  ==================================  ==========

The decision times run from the hold edge, with firing at 1.90 ns. The slowest sizing that decided took 1.54 ns after firing at typical, which scales to about 2.2 ns at the slow corner by the present design's ratio, beyond the 1.7 ns to the rising edge of ``sclk``. The present comparator is therefore kept. A 3 mV offset needs a larger input pair on a hold node that can carry it, or an input stage in weak inversion with more time to integrate than the firing delay leaves.

The comparator's offset does not enter the static phase error. The lock point is where the Gm's net charge is zero, which the Gm's own offset sets (about 3.1 mV at one sigma). The comparator's sign serves the DTC gain calibration and the lock detector only. At the held slopes of the sampler bench (2.5 mV/ps to 5.5 mV/ps) a 6.3 mV offset moves the comparator's threshold by 1.1 ps to 2.5 ps of sampling phase. The calibration correlates the sign with a regressor of zero mean, so a constant threshold shift cancels to first order.

Crossings
---------

The Results table carries the crossings of ``scripts/corners.tcl`` beside the three corners. slow_cold is ss MOS with wcs resistors, capacitors and HBT at 1.14 V and -40 °C, fast_hot is ff with bcs at 1.14 V and 125 °C, fast_hot_high the same at 1.26 V, and ss_bcs and ff_wcs pair one MOS corner with the opposite passives and HBT at 1.2 V and 25 °C. Before the hold capacitors the 3 sigma offset at the crossings was 3.78 mV (slow_cold), 8.95 mV (fast_hot), 4.39 mV (ss_bcs) and 6.68 mV (ff_wcs).

The 2 mV decisions come out right at every corner and crossing, the slowest 3.46 ns after the hold edge at slow_cold. The 3 sigma offset is 7.69 mV at slow_cold, 8.59 mV at ss_bcs, 11.75 mV at ff_wcs and 13.00 mV at fast_hot, so it misses 3 mV everywhere. At fast and fast_hot_high a 10 mV step on the PMOS latch pair moves the trip point beyond the staircase, so the bench cannot give the offset there and reports an error. No thin-oxide device sees more than 1.47 V.

Design failures
---------------

Halving the input pair to 24 µm, so that the sampler's 88 fF hold capacitor exceeds its gate in evaluation, doubled the offset (9.98 mV 3 sigma at typical). The pair's charge no longer halves the held difference, but its halved transconductance lets both latch pairs weigh twice as much. The 48 µm pair on the same hold node gave 5.09 mV at typical in a probe copy, which needs a wider sampling switch than the sampler now has.

An inverted double-tail comparator with the present input pair as its first stage (see Design notes) did not lower the offset. Its first stage reached a gain of only about 1 before the second stage decided, because the pair's channel charge is taken from the floating hold nodes and the held difference is attenuated to about 0.45 during the evaluation. Sizings slow enough to raise the gain missed the decision window. The StrongARM comparator was kept unchanged.

At slow_cold the operating point left ``sign`` at 0.49 V. The set and reset inputs of the NAND hold latch are both inactive at any static ``sclk``, no device preferred one state, and Newton settled on the balanced point. A weak pull would only have moved that point, because a latch that still regenerates keeps three DC solutions. The ``alive`` node now forces ``sign`` to 1 whenever the clock has stopped and leaves the latch alone while it runs, so ``sign`` is 1 at the operating point at every corner and crossing.

With a staircase of ±4 mV a 10 mV threshold step on either latch pair moved the trip point out of reach at fast_hot, so the sensitivities there could not be measured. The staircase now spans ±8 mV, which doubles the bench's CPU time.

Latch pairs four to five times wider, with a longer input pair and a 64 µm tail, did not decide a 2 mV input before the evaluation pulse ended, so ``sign`` stayed at 1. Twice the latch width decided in time but raised both sensitivities, and the offset grew.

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

No Monte Carlo run was made, so the random offset comes from the sensitivities above. The whole deck's operating point was not run again with the ``alive`` node. The metastable case (inputs below 0.1 mV) was not measured. The drift in the Gm window (``kick_window_uv``) includes the leakage of the bench's own switches, which was not separated from the comparator's. The 48 µm input pair on the new hold node was run at typical only, in a probe copy.
