Sampler
=======

The sampler is the phase detector of the sub-sampling loop. It samples the ring buffer's branch B (``sp``, ``sn``) on the falling edge of the DTC's sampling clock ``sclk``, holds the difference on ``hp`` and ``hn``, and turns the held difference into a charge on ``vctrl`` through a pulsed transconductor (Gm). The held nodes also feed the comparator.

How it works
------------

Each input is AC-coupled through a 294 fF cap_cmim and biased at 0.1 V through 10 kΩ of rppd from a divider on VDDD. The bias is kept this low on purpose. The switch opens when ``sclk`` has fallen to the input voltage plus a threshold, and at 0.1 V that is close to the 50% point of ``sclk``, which keeps the sampling skew small. Each side has an sg13_lv_nmos switch (24 µm, minimum length) that tracks while ``sclk`` is high. There is no separate hold capacitor. The hold node is the gate capacitance of the Gm and the comparator, the switch junction and a half-size switch clocked by the inverted clock, which takes back most of the channel charge. A dummy sampler of the same size, clocked in antiphase by the sampler's own inverter, keeps the load on the AC-coupled nodes the same in both halves of the reference cycle.

The Gm is a PMOS pair (5 µm by 0.2 µm) on VDDD with a tail of 0.8 times ``ib_gm``, 16 µA at 27 °C. ``ib_gm`` is PTAT, so the tail rises to about 19 µA at 125 °C, where the pair's transconductance would otherwise fall, and drops to about 14 µA at -40 °C. Its NMOS loads are mirrored to a sink (through an hv cascode) and, through a second hv cascode and an sg13_hv_pmos mirror on VDDA, to a source. When ``hp`` is above ``hn`` the sink wins and current leaves ``vctrl``.

Both output currents are steered, never switched off. While the window is closed they flow into a dummy node, which a unity-gain follower (hv PMOS pair, 20 µA) holds at ``vctrl`` and a 0.5 pF cap_cmim keeps quiet. The window opens when ``sclk`` falls and closes when a copy of ``sclk`` delayed by a 20 kΩ rppd and a 30 fF cap_cmim has fallen through a NAND threshold (``gmen`` low holds that NAND high and the window closed). The window is shifted to VDDA by a cross-coupled level shifter and buffered into one complementary pair of gate signals. The NMOS and the PMOS steering pairs share those two gate signals, so the sink and the source are switched for the same time and their standing currents cancel on ``vctrl``.

The window's delay is a passive RC, so its length follows rppd and cap_cmim rather than the gate speed of the corner. The sampler contains no kit cell, and its 51 MOS devices replace the 39 MOS and eight kit cells (40 MOS) of the first version, which dominated its simulation cost.

The steering times below come from ``benches/blocks/sampler.sp`` (``steer_on_ns`` and ``steer_off_ns``, at the half swing of the NMOS steering gate, after the 50% point of the falling edge of ``sclk``). The comparator must fire after the steering has ended. The level shifter is slowest at the slow corner, where the steering ends at 1.94 ns, so a comparator that fires at 1.5 ns there would see the Gm still driving ``vctrl``. The bench loads each ``sclk`` with the comparator and prints when it fires (``comparator_fire_ns``) and its margin over the end of the steering (``fire_margin_ns``).

Ports
-----

=======  =========  ==============================================================
Port     Direction  Description
=======  =========  ==============================================================
VDDA     supply     2.5 V, level shifter, PMOS mirror, follower
VDDD     supply     1.2 V, switches, input pair, window logic, bias divider
VSS      supply     ground
sp, sn   in         ring buffer branch B, CML on VREG, AC-coupled inside
sclk     in         sampling clock, tracks while high, holds from its falling edge
gmen     in         1 enables the Gm window
ib_gm    in         20 µA at 27 °C, PTAT, sunk into an hv NMOS diode
vctrl    inout      filter top node, Gm output
hp, hn   out        held voltages, about 0.1 V common mode, to the comparator
=======  =========  ==============================================================

Results
-------

All figures are schematic, from ``benches/blocks/sampler.sp`` with ``ib_gm`` set to the PTAT output that ``benches/blocks/bias.sp`` gives at each corner (19.85 µA at typical, 23.98 µA at slow, and at fast the 17.20 µA of the run without the ``ptg`` bypass). The bench drives each sampler from its own ring buffer, so that the sampler sees branch B's real swing, edges and output impedance, with the comparator and the dummy sampler as branch B's load and 100 fF a side on branch A. The ring buffer is fed by sines at 3.0375 GHz (N = 24.3) on 1.68 V through 333 Ω, the ring's load resistance. Their amplitude is the swing at ``op`` that ``benches/ring.sp`` gives in the band holding 3.0375 GHz at the same corner, at each end of the span. The sampling edges come from a PWL source through 50 Ω and an sg13g2_inv_8, and each edge is moved by the fractional residue as the DTC would move it, so that every sample lands at the same ring phase. Each ``sclk`` is loaded by the comparator and one sg13g2_buf_1, and each ``vctrl`` by the loop filter, held by its initial condition at 0.4 V or 1.6 V. Four copies run side by side, two at each end of the span, with the ring advanced by 6 ps more in the second copy of each pair. The advance of the first copy is set for each corner so that the pair brackets the lock point. For each copy the bench measures, over four reference cycles, the time from the zero crossing at the switch inputs to the 50% point of ``sclk`` at the switch gates (positive when the ring is early), the held difference, and the charge into ``vctrl``. It then interpolates both to the offset where the held difference is zero:

- ``sampling_skew_ps`` is that offset, the aperture and track lag of the switch.
- ``net_charge_fc`` is the charge a cycle at that offset.
- ``kd_ua_per_rad`` is the slope of the charge against the phase offset, divided by 8 ns.
- ``static_offset_ps`` is the further shift of the lock point that the net charge gives, so the sampler locks at the sum of the skew and this offset.
- ``ron_chold_ps`` is the lag of ``hp - hn`` behind the switch inputs late in the track phase, at the top of the span.
- ``fire_margin_ns`` is the time from the end of the steering to the comparator's firing, both after the 50% point of the falling ``sclk``.
- ``max_lv_v`` is the largest voltage across any two terminals of the thin-oxide devices of one sampler and its ring buffer.

The suffixes ``_low`` and ``_high`` name the ends of the span (0.4 V and 1.6 V), and the plain names give the worse end.

============================================  ========  ========  ========
Figure (schematic)                            typical   slow      fast
============================================  ========  ========  ========
op_converged                                  1         1         1
kd_low_ua_per_rad (µA/rad), 0.4 V             2.17      1.47      2.16
kd_high_ua_per_rad (µA/rad), 1.6 V            2.56      2.55      2.24
net_charge_low_fc (fC a cycle)                0.82      1.79      0.53
net_charge_high_fc (fC a cycle)               0.98      1.72      0.55
sampling_skew_low_ps (ps)                     1.68      0.30      -0.38
sampling_skew_high_ps (ps)                    1.80      0.33      -0.22
static_offset_low_ps (ps)                     2.46      7.98      1.61
static_offset_high_ps (ps)                    2.52      4.41      1.60
held_slope_low_mv_per_ps (mV/ps)              4.13      2.48      4.90
held_slope_high_mv_per_ps (mV/ps)             5.24      4.60      5.56
swing at ``sp``, 0.4 V (mV amplitude)         226       170       222
swing at ``sp``, 1.6 V (mV amplitude)         263       244       255
ron_chold_ps (ps)                             3.74      5.00      3.19
window_ns (``en``, ns)                        0.80      0.99      0.63
steer_on_ns (ns)                              0.44      0.72      0.28
steer_off_ns (ns)                             1.40      1.94      1.04
comparator_fire_ns (ns)                       1.86      2.24      1.51
fire_margin_ns (ns)                           0.46      0.30      0.47
sclk_fall_ps (10% to 90%, ps)                 66.1      93.3      53.9
max_lv_v (V)                                  1.513     1.506     1.509
idda_ua (µA)                                  107.6     117.2     104.0
iddd_ua (µA)                                  83.8      84.1      88.0
supply_ua (µA)                                191.4     201.3     192.0
CPU time (s)                                  162       167       221
============================================  ========  ========  ========

The supply current is that of one sampler, without the comparator, the bias current into ``ib_gm`` and the bench's drivers.

Loop crossover
--------------

The loop figures come from the loop part of the model bench (``tclsh scripts/model.tcl -part loop``, schematic, one run at each corner), which drives the sampler from the ring and the ring buffer at ``vctrl`` of 1.0 V and takes ``ib_gm`` from the bias block. The parameter file carries Kd and the largest charge q_max of the Gm law, -q_max tanh(Kd Tref sin(2 pi (e - e0) / T) / q_max) + net, fitted to 12 sampling edges spread over the ring period. ``model.report`` gives the crossover and the phase margin at the channel's lock point (N = 24.3), and the same linear loop with Kd and Kv at 0.4 V and 1.6 V in the channel's band gives the ends of the span. ``settle_ns`` is that of ``model.report``, and ``python -m model.step settle`` gives it within 10 % (876 ns, 1056 ns and 828 ns).

=================================  ========  ========  ========
Figure (model bench, schematic)    typical   slow      fast
=================================  ========  ========  ========
channel band, lock ``vctrl`` (V)   14, 1.08  5, 0.91   24, 1.00
Kd, Gm law (µA/rad)                2.03      1.49      1.95
Kd, sine over the period (µA/rad)  1.31      1.42      0.97
q_max (fC)                         9.9       26.4      6.6
net charge (fC a cycle)            0.54      1.49      -0.08
Kd at lock (µA/rad)                2.05      1.45      1.95
Kv at lock (MHz/V)                 287       282       261
crossover at lock (MHz)            3.21      2.52      2.62
phase margin at lock (degrees)     59.7      59.6      58.8
crossover at 0.4 V (MHz)           3.85      1.83      3.67
crossover at 1.6 V (MHz)           2.38      2.83      1.33
settle_ns                          840       1044      756
CPU time of the loop part (s)      449       441       492
=================================  ========  ========  ========

The crossover at the channel is 2.5 MHz to 3.3 MHz at every corner, against 1.7 MHz to 2.7 MHz with the 12 µA constant tail. Across the span it is not held. Kv changes by a factor of 2 at typical and almost 4 at fast between 0.4 V and 1.6 V, while Kd follows only the ring buffer's swing (a factor of 1.2 to 1.6), so the ends of the span sit between 1.3 MHz and 3.9 MHz. Holding them within 2.5 MHz to 3.5 MHz needs a flatter tuning curve in the ring, not more Gm.

The sampler bench's own Kd, taken with sines into the ring buffer and 6 ps on either side of the held zero, reads higher at typical and fast. Near crossover the filter looks like R1 (6 kΩ) and there is no 1/N, so f_c is about Kd R1 Kv. With Kv from ``benches/ring.sp`` at the same corner and end of the span, the bench's Kd gives these estimates:

=======  =====  ===========  ==========  ==========
Corner   vctrl  Kd (µA/rad)  Kv (MHz/V)  f_c (MHz)
=======  =====  ===========  ==========  ==========
typical  0.4    2.17         383         4.99
typical  1.6    2.56         216         3.32
slow     0.4    1.47         204         1.80
slow     1.6    2.55         260         3.98
fast     0.4    2.16         407         5.27
fast     1.6    2.24         154         2.07
=======  =====  ===========  ==========  ==========

Budget check
------------

The sampler's part of the static phase error is the skew plus the static offset. The budget gives it 10 ps for aperture and track lag and 2 ps for the Gm offset. The sum stays within 8.3 ps at every corner and end of the span, but the static offset alone is 8.0 ps at the bottom of the span at slow and 2.5 ps at typical, over the 2 ps for the Gm offset. The net charge misses its 0.5 fC a cycle everywhere (0.53 fC to 0.55 fC at fast, 0.82 fC to 0.98 fC at typical and 1.7 fC to 1.8 fC at slow). It grew with the tail current, see Design failures. Ron times Chold is 5.00 ps at the slow corner, on the 5 ps of the budget. The comparator still fires 0.30 ns after the end of the steering at slow, and no thin-oxide device sees more than 1.513 V.

Design failures
---------------

The model bench first read Kd of 0.88 µA/rad to 0.99 µA/rad and a crossover of 1.4 MHz to 1.7 MHz, because ``model/params.py`` fitted one sine over the ring period to the Gm's charge. The charge is flat beyond about 30 ps from lock, where the pair is fully steered, so the sine took the fundamental of a flattened curve and read Kd up to 40 % below the slope at lock. The same runs fitted with the plant's own tanh law gave 1.65 µA/rad, 0.96 µA/rad and 1.92 µA/rad at typical, slow and fast, and a crossover of 2.66 MHz, 1.71 MHz and 2.59 MHz. ``model/params.py`` now fits the tanh law and writes q_max from the same fit instead of carrying 7.4 fC from the typical file.

With the 12 µA constant tail the crossover at slow stayed at 1.7 MHz. The held slope is lower there (3.0 mV/ps against 4.1 mV/ps) and the pair's transconductance falls at 125 °C. A 20 µA tail showed that Kd follows the tail current to the power 0.77, so no constant tail brings slow up without taking typical above 3.5 MHz. ``ib_gm`` is now PTAT and the tail is 16 µA at 27 °C, which gives 3.21 MHz, 2.52 MHz and 2.62 MHz.

The net charge rose with the tail. With both inputs of one sampler tied to the same ring signal and ``vctrl`` held by a source at 0.4 V or 1.6 V (typical, a test deck of about 25 CPU s), it went from 0.31 fC a cycle with the 12 µA tail to 0.68 fC with 16 µA, and at slow with 19 µA it is 1.2 fC to 1.7 fC. The charge comes from the steering edges. ``y`` floats between the turn-off of ``XMs4`` and the turn-on of ``XMs3`` and dumps the source current it gathered into ``vctrl`` (about 1.9 fC), and ``x`` floats at the end of the window. Both spans are set by the delay of the ``gate_p`` inverter. A faster inverter (6 µm and 12 µm) raised the tied charge to 1.17 fC and a slower one (1 µm and 2 µm) lowered it to 0.50 fC, so the inverter alone is not the fix. This is open.

A run at the slow corner with the earlier comparator, which fired 13 ps after the steering had ended, gave Kd of 1.12 µA/rad and 1.89 µA/rad at the two ends of the span and a sampling skew of 1.41 ps, against 1.09 µA/rad, 1.83 µA/rad and 0.21 ps now that the comparator fires 0.30 ns after the steering. The latch's kickback onto ``hp`` and ``hn`` most likely still reached ``vctrl`` through the closing steering gates. The lower figures are the sampler's own, so the crossover at the bottom of the span at slow is 1.34 MHz rather than 1.38 MHz.

A faster level shifter was tried on a copy at the slow corner, to end the steering earlier without shortening it. With 20 µm input NMOS the steering began 0.12 ns earlier but ended 0.09 ns later, because the larger gates slowed the falling edge of ``en``. Stronger ``en`` and ``enb`` drivers as well brought the start to 0.54 ns but left the end at 1.95 ns. The end is set by the NAND that turns the slow RC edge into ``late_n`` (0.32 ns to 0.44 ns) and by the level shifter's PMOS pull-up (0.38 ns), so the window was left as it was and the comparator now fires later instead.

The kit delay and logic cells of the Gm window (40 MOS in eight cells) dominated the sampler's simulation cost. The window is now made from its own 12 devices, with a 20 kΩ rppd and a 30 fF cap_cmim as the delay. A first version gated ``gmen`` with a series device under the level shifter's input NMOS, which delayed the steering by a further 0.4 ns, so ``gmen`` now holds the delay's NAND high instead.

Driven from the ring buffer instead of 0.25 V sines, the 8 µA Gm gave Kd of about 1.0 µA/rad at typical and 0.7 µA/rad at slow, and a crossover near 1 MHz at slow. Branch B's loads were raised to 500 Ω without the level shift and the Gm's tail and mirrors were scaled to 12 µA. The larger tail brought back part of the steering charge that the 8 µA tail had removed (0.6 fC at the top of the span at typical, about 1 fC at slow).

The first runs of the new bench assumed a 25 ps delay through the ring buffer and the ``sclk`` driver at every corner. The sampling edges then fell 8 ps to 25 ps from the held zero, the held difference reached 50 mV to 116 mV, the Gm pair left its linear range, and Kd read 30 % to 50 % low. The advance is now set for each corner so that each pair of copies brackets the held zero.

With a 20 µm switch Ron times Chold was 5.6 ps at the slow corner. The switches, the dummy sampler and the cancelling switches were widened by 20 %, which gives 5.04 ps.

The first hold node carried a 13.5 fF cap_cmim and the comparator stayed in evaluation into the track phase. Ron times Chold came out near 9 ps. The cap_cmim was removed and the comparator now resets shortly after tracking starts.

With the input biased at 0.35 V the switch opened 15 to 20 ps before the 50% point of ``sclk``, because it turns off when the gate has fallen to the input voltage plus a threshold. At 0.2 V the skew was still 13.4 ps at the slow corner, where the bench's edge is slowest. The bias is now 0.1 V, and the input pair of the Gm was widened to win back the transconductance that the lower common mode costs.

The charge injection of the first 16 µm switch pulled the hold nodes down by about 0.2 V, which left the Gm input pair in its linear region. A half-size cancelling switch on each hold node fixed this.

The Gm first had 1 µm long mirrors and settled in about 2 ns, so the charge in a 1 ns window was a third of the DC value. The mirrors were shortened to 0.5 µm.

PMOS steering gates driven from VDDD could not turn the off device off once ``vctrl`` rose above about 1.2 V, because the source node follows ``vctrl``. The window is now level-shifted to VDDA.

Steering the NMOS pair from VDDD and the PMOS pair from the level shifter gave windows of different length, and the 8 µA standing currents then left up to 6 fC a cycle on ``vctrl``. Driving the NMOS pair from the same level-shifted node, but as a separate make-before-break pair, let the follower drive ``vctrl`` during the overlap. Both pairs now share one complementary gate pair.

With a 16 µA tail the steering edges left about 0.6 fC a cycle on ``vctrl`` even with the Gm inputs tied together. Halving the tail to 8 µA and widening the input pair removed it (below 0.01 fC in the same test).

Not run
-------

No mismatch run was made. The random offset of the Gm pair is estimated from the kit's mismatch coefficients at about 3.1 mV (one sigma), or 0.5 ps at the bench's held slope. The earlier DC check of the Gm with the window held open (a test copy with ``en`` brought out, 8 µA tail) was not repeated for the 16 µA Gm. ``benches/blocks/sampler.sp`` itself, with its constant 20 µA into ``ib_gm``, was not run on the present design. The reference spur from the load that ``sp`` and ``sn`` see was not measured here.
