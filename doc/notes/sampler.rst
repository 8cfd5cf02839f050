Sampler
=======

The sampler is the phase detector of the sub-sampling loop. It samples the ring buffer's branch B (``sp``, ``sn``) on the falling edge of the DTC's sampling clock ``sclk``, holds the difference on ``hp`` and ``hn``, and turns the held difference into a charge on ``vctrl`` through a pulsed transconductor (Gm). The held nodes also feed the comparator.

How it works
------------

Each input is AC-coupled through a 294 fF cap_cmim and biased at 0.1 V through 10 kΩ of rppd from a divider on VDDD. The bias is kept this low on purpose. The switch opens when ``sclk`` has fallen to the input voltage plus a threshold, and at 0.1 V that is close to the 50% point of ``sclk``, which keeps the sampling skew small. Each side has an sg13_lv_nmos switch (16 µm, minimum length) that tracks while ``sclk`` is high. There is no separate hold capacitor. The hold node is the gate capacitance of the Gm and the comparator, the switch junction and a half-size switch clocked by the inverted clock, which takes back most of the channel charge. A dummy sampler of the same size, clocked in antiphase by an sg13g2_inv_2, keeps the load on the AC-coupled nodes the same in both halves of the reference cycle.

The Gm is a PMOS pair (5 µm by 0.2 µm) on VDDD with an 8 µA tail copied from ``ib_gm``. Its NMOS loads are mirrored to a sink (through an hv cascode) and, through a second hv cascode and an sg13_hv_pmos mirror on VDDA, to a source. When ``hp`` is above ``hn`` the sink wins and current leaves ``vctrl``.

Both output currents are steered, never switched off. While the window is closed they flow into a dummy node, which a unity-gain follower (hv PMOS pair, 20 µA) holds at ``vctrl`` and a 0.5 pF cap_cmim keeps quiet. The window is made from ``sclk`` by kit delay cells and a NOR3 (``gmen`` low keeps it closed), shifted to VDDA by a cross-coupled level shifter and buffered into one complementary pair of gate signals. The NMOS and the PMOS steering pairs share those two gate signals, so the sink and the source are switched for the same time and their standing currents cancel on ``vctrl``.

The timing of one reference cycle at typical, from a run of the bench with waveforms saved, is as follows.

========================  =========================================
Event                     Time after the falling edge of ``sclk``
========================  =========================================
hold starts               0
Gm window open (``en``)   0.24 ns to 1.03 ns
steering on ``vctrl``     0.57 ns to 1.50 ns
comparator fires          1.69 ns
tracking starts           4.00 ns (rising edge of ``sclk``)
comparator reset          4.24 ns
========================  =========================================

The window and the firing delay are made from the same kit cells and scale together at the slow and fast corners. Their order was checked with waveforms at typical only, where the margin is 0.19 ns, so a longer window needs a later comparator.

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
ib_gm    in         20 µA bias, sunk into an hv NMOS diode (1.05 V at typical)
vctrl    inout      filter top node, Gm output
hp, hn   out        held voltages, about 0.1 V common mode, to the comparator
=======  =========  ==============================================================

Results
-------

All figures are schematic, from ``benches/blocks/sampler.sp``. The bench drives ``sp`` and ``sn`` with 0.25 V sines at 3.0375 GHz (N = 24.3) on 1.5 V through 300 Ω. The sampling edges come from a PWL source through 50 Ω and an sg13g2_inv_8, and each edge is moved by the fractional residue as the DTC would move it, so that every sample lands at the same ring phase. Each ``sclk`` is loaded by the comparator and one sg13g2_buf_1, each ``hp`` and ``hn`` by the comparator, and each ``vctrl`` by the loop filter at 1.0 V. Two copies run side by side with the sine advanced by 24 ps and 30 ps. For each copy the bench measures, over four reference cycles, the time from the sine's zero crossing at the switch inputs to the 50% point of ``sclk`` at the switch gates (positive when the ring is early), the held difference, and the charge into ``vctrl``. It then interpolates both to the offset where the held difference is zero:

- ``sampling_skew_ps`` is that offset, the aperture and track lag of the switch.
- ``net_charge_fc`` is the charge a cycle at that offset.
- ``kd_ua_per_rad`` is the slope of the charge against the phase offset, divided by 8 ns.
- ``static_offset_ps`` is the further shift of the lock point that the net charge gives, so the sampler locks at the sum of the skew and this offset.
- ``ron_chold_ps`` is the lag of ``hp - hn`` behind the switch inputs late in the track phase.

===============================  ========  ========  ========
Figure (schematic)               typical   slow      fast
===============================  ========  ========  ========
kd_ua_per_rad (µA/rad)           1.39      1.12      1.32
net_charge_fc (fC a cycle)       0.15      -0.21     -0.09
static_offset_ps (ps)            0.71      -1.21     -0.44
sampling_skew_ps (ps)            2.80      4.59      0.73
held_slope_mv_per_ps (mV/ps)     5.74      5.26      6.03
ron_chold_ps (ps)                3.31      4.67      2.77
window_ns (``en``, ns)           0.79      1.15      0.57
sclk_fall_ps (10% to 90%, ps)    47.0      64.3      39.2
idda_ua (µA)                     94.6      89.3      99.4
iddd_ua (µA)                     77.5      71.8      84.1
supply_ua (µA)                   172.0     161.1     183.5
===============================  ========  ========  ========

The bench takes 144 s to 174 s of CPU time a corner.

The supply current is that of one sampler, without the comparator, the bias current into ``ib_gm`` and the bench's drivers.

Budget check
------------

The sampler's part of the static phase error is the skew plus the static offset. The static error budget gives it 10 ps for aperture and track lag and 2 ps for the Gm offset. The sum is 3.5 ps at typical, 3.4 ps at the slow corner and 0.3 ps at the fast corner, and the net charge stays below 0.5 fC a cycle at every corner.

Kd is 1.39 µA/rad at typical and 1.12 µA/rad at the slow corner, 7% and 25% below the 1.5 µA/rad of the loop design. This is inside the factor of 0.5 to 2 that the loop tolerates, but the loop must be set from these figures. A wider Gm pair or a longer window can raise Kd, and a longer window needs a later comparator.

Note that the skew is a fixed delay between the ``sclk`` edge and the effective sampling instant. It shifts the lock point like any other delay in the reference path, so the loop bench's static error includes it. It grows with a slower ``sclk`` edge.

Design failures
---------------

The first hold node carried a 13.5 fF cap_cmim and the comparator stayed in evaluation into the track phase. Ron times Chold came out near 9 ps. The cap_cmim was removed and the comparator now resets shortly after tracking starts.

With the input biased at 0.35 V the switch opened 15 to 20 ps before the 50% point of ``sclk``, because it turns off when the gate has fallen to the input voltage plus a threshold. At 0.2 V the skew was still 13.4 ps at the slow corner, where the bench's edge is slowest. The bias is now 0.1 V, and the input pair of the Gm was widened to win back the transconductance that the lower common mode costs.

The charge injection of the 16 µm switch pulled the hold nodes down by about 0.2 V, which left the Gm input pair in its linear region. A half-size cancelling switch on each hold node fixed this.

The Gm first had 1 µm long mirrors and settled in about 2 ns, so the charge in a 1 ns window was a third of the DC value. The mirrors were shortened to 0.5 µm.

PMOS steering gates driven from VDDD could not turn the off device off once ``vctrl`` rose above about 1.2 V, because the source node follows ``vctrl``. The window is now level-shifted to VDDA.

Steering the NMOS pair from VDDD and the PMOS pair from the level shifter gave windows of different length, and the 8 µA standing currents then left up to 6 fC a cycle on ``vctrl``. Driving the NMOS pair from the same level-shifted node, but as a separate make-before-break pair, let the follower drive ``vctrl`` during the overlap. Both pairs now share one complementary gate pair.

With a 16 µA tail the steering edges left about 0.6 fC a cycle on ``vctrl`` even with the Gm inputs tied together. Halving the tail to 8 µA and widening the input pair removed it (below 0.01 fC in the same test).

Not run
-------

No mismatch run was made. The random offset of the Gm pair is estimated from the kit's mismatch coefficients at about 3.1 mV (one sigma), or 0.5 ps at the bench's held slope. The bench holds ``vctrl`` at 1.0 V only, so the net charge at the ends of the 0.4 V to 1.6 V span was not simulated. A DC check of the Gm with the window held open (a test copy with ``en`` brought out, not kept in the project) gave an output offset of 0.24 µA at 0.4 V, 0.06 µA at 1.0 V and 0.01 µA at 1.6 V at typical, and 0.48 µA at 0.4 V at the fast corner. Over the 0.93 ns of steering that is at most 0.45 fC a cycle at the bottom of the span, on top of the dynamic part that the bench measures. The reference spur from the load that ``sp`` and ``sn`` see was not measured here.
