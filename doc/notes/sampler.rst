Sampler
=======

The sampler is the phase detector of the sub-sampling loop. It samples the ring buffer's branch B (``sp``, ``sn``) on the falling edge of the DTC's sampling clock ``sclk``, holds the difference on ``hp`` and ``hn``, and turns the held difference into a charge on ``vctrl`` through a pulsed transconductor (Gm). The held nodes also feed the comparator.

How it works
------------

Each input is AC-coupled through a 3.0 pF cap_cmim and biased at 0.1 V through about 1 kΩ of rppd from a divider on VDDD. The bias is kept this low on purpose. The switch opens when ``sclk`` has fallen to the input voltage plus a threshold, and at 0.1 V that is close to the 50% point of ``sclk``, which keeps the sampling skew small. The 1 kΩ bias resistors give the coupling a time constant of about 3.5 ns, so the inputs settle within one reference cycle of a disturbance. Each side has an sg13_lv_nmos switch (50 µm, minimum length) that tracks while ``sclk`` is high, and an 88 fF cap_cmim hold capacitor. The hold node also carries the gates of the Gm and the comparator, the switch junction and a half-size switch clocked by the inverted clock, which takes back most of the channel charge. A dummy sampler of the same size with a 180 fF cap_cmim, clocked in antiphase by the sampler's own inverter, keeps the load on the AC-coupled nodes the same in both halves of the reference cycle.

The Gm is a PMOS pair (5 µm by 0.2 µm) on VDDD with a tail of 1.1 times ``ib_gm``, 22 µA at 27 °C. ``ib_gm`` is PTAT, so the tail rises to about 26 µA at 125 °C, where the pair's transconductance would otherwise fall, and drops to about 19 µA at -40 °C. Its NMOS loads are mirrored to a sink (through an hv cascode) and, through a second hv cascode and an sg13_hv_pmos mirror on VDDA, to a source. When ``hp`` is above ``hn`` the sink wins and current leaves ``vctrl``.

Both output currents are steered, never switched off. While the window is closed they flow into a dummy node, which a unity-gain follower (hv PMOS pair, 20 µA) holds at ``vctrl`` and a 0.5 pF cap_cmim keeps quiet. The window opens when ``sclk`` falls and closes when a copy of ``sclk`` delayed by a 20 kΩ rppd and a 30 fF cap_cmim has fallen through a NAND threshold (``gmen`` low holds that NAND high and the window closed). The window is shifted to VDDA by a cross-coupled level shifter and buffered into a chain of three inverters (``gate_n``, ``gate_p``, ``gate_q``). The sink's pair takes ``gate_n`` and ``gate_p``, and the source's pair ``gate_p`` and ``gate_q``. Each pair thus switches one inverter after the previous one, holds ``vctrl`` for the same time, and floats only while it hands over to the dummy node, so the charge its output gathers while floating goes to the dummy node rather than to the filter.

The window's delay is a passive RC, so its length follows rppd and cap_cmim rather than the gate speed of the corner. The sampler contains no kit cell.

The comparator must fire after the steering has ended. The level shifter is slowest at the slow corner, where the steering ends about 1.9 ns after the falling edge of ``sclk``. The sampler bench loads each ``sclk`` with the comparator and prints when it fires and its margin over the end of the steering.

Hold node
---------

The hold capacitor must exceed the gate capacitance that it holds, so that a linear kit capacitor, not the comparator's input channel, sets the held charge. The operating-point capacitances of the kit's PSP model at typical (gate to all other terminals, overlaps included) are these:

=====================================================  ===========  ============
Device                                                 tracking     evaluation
=====================================================  ===========  ============
Comparator input, 24 µm by 0.25 µm, in reset           32 fF
Comparator input, 24 µm by 0.25 µm, latch firing                    65 fF
Gm input, 5 µm by 0.2 µm, in saturation                10 fF        10 fF
Sum (78 fF at ff)                                      42 fF        75 fF
Hold capacitor, 7.6 µm square (79 fF at bcs)           88 fF        88 fF
=====================================================  ===========  ============

A charge measurement on the hold node (a ramp of 20 mV on ``hp`` with ``sclk`` low, slow corner) gives 143 fF for the earlier node with no hold capacitor and a 24 µm switch. Ron of that switch is 38 Ω at slow (an operating point at 1.14 V of gate drive), so Ron times the node was already 5 ps, and the divider onto the switch inputs (the step on ``xp`` for a 10 mV step on ``sp``, ``sclk`` high) was 0.585. The hold node grows with the switch by about 2.7 fF per µm of switch width (junctions, overlaps and the cancelling device), so Ron times C approaches about 2.3 ps however wide the switch is. With the 88 fF capacitor the switch must be about 50 µm for 4.85 ps at slow. The divider onto the switch inputs is 0.853 in tracking and 0.857 in hold at the fast corner (cap_cmim at bcs) and 0.851 at slow with the 3.0 pF coupling capacitor.

The price is the load on branch B of the ring buffer. The coupling capacitor in series with the switch inputs presents about 0.4 pF to the 500 Ω branch, so its swing at the sampler falls, and Kd falls with it. The Gm tail was raised from 16 µA to 22 µA to recover part of it, and the bias branch of the tail mirror was halved to 10 µA to pay for it.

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

All figures are schematic, from ``benches/blocks/sampler.sp``. ``ib_gm`` follows the PTAT output of ``benches/blocks/bias.sp`` through a linear fit in temperature (19.85 µA at 25 °C, 23.98 µA at 125 °C and 17.20 µA at -40 °C). The bench drives each sampler from its own ring buffer, so that the sampler sees branch B's real swing, edges and output impedance, with the comparator and the dummy sampler as branch B's load and 100 fF a side on branch A. The ring buffer is fed by sines at 3.0375 GHz (N = 24.3) on 1.68 V through 333 Ω, the ring's load resistance. Their amplitude is the swing at ``op`` that ``benches/ring.sp`` gives in the band holding 3.0375 GHz at the same corner, at each end of the span. The sampling edges come from a PWL source through 50 Ω and an sg13g2_inv_16, which stands in for the DTC's ``sclk`` driver sized for the new load, and each edge is moved by the fractional residue as the DTC would move it, so that every sample lands at the same ring phase. Each ``sclk`` is loaded by the comparator and one sg13g2_buf_1, and each ``vctrl`` by the loop filter, held by its initial condition at 0.4 V or 1.6 V.

Four copies run side by side, two at each end of the span, with the ring advanced by 6 ps more in the second copy of each pair. A first pass runs to the third sampling edge and reads where the ring crosses zero at the switch inputs. Each pair is then moved with ``alter`` to straddle that crossing, and the measured pass runs from the operating point again. For each copy the bench measures, over four reference cycles, the time from the zero crossing at the switch inputs to the 50% point of ``sclk`` at the switch gates (positive when the ring is early), the held difference, and the charge into ``vctrl``. It then interpolates both to the offset where the held difference is zero:

- ``sampling_skew_ps`` is that offset, the aperture and track lag of the switch.
- ``net_charge_fc`` is the charge a cycle at that offset.
- ``kd_ua_per_rad`` is the slope of the charge against the phase offset, divided by 8 ns.
- ``static_offset_ps`` is the further shift of the lock point that the net charge gives, so the sampler locks at the sum of the skew and this offset.
- ``crossover_mhz`` and ``phase_margin_deg`` follow from Kd as in Loop crossover.
- ``swing_mv`` is the amplitude at ``sp``, half its peak-to-peak value.
- ``ron_chold_ps`` is the lag of ``hp - hn`` behind the switch inputs late in the track phase, at the top of the span.
- ``fire_margin_ns`` is the time from the end of the steering to the comparator's firing, both after the 50% point of the falling ``sclk``.
- ``sclk_load_ff`` is the charge into one ``sclk`` net over its rising edge, divided by VDDD.
- ``sclk_fall_ps`` is the 90% to 10% fall time of ``sclk`` at the switch gates.
- ``lv_max_v`` is the largest voltage across any two terminals of any thin-oxide device of the four samplers and their ring buffers over the whole measured pass, and the bench names the device.

The suffixes ``_low`` and ``_high`` name the ends of the span (0.4 V and 1.6 V). Each column is one run of ``tclsh scripts/blocksim.tcl benches/blocks/sampler.sp CORNER``. The ring's amplitude and Kv are picked by the analog supply, so a crossing takes those of the corner with its supply.

==================================  =============  =============  =============  =============  =============  =============  =============  =============
Figure (schematic)                  typical        slow           fast           slow_cold      fast_hot       ss_bcs         ff_wcs         fast_hot_high
==================================  =============  =============  =============  =============  =============  =============  =============  =============
op_converged                        1              1              1              1              1              1              1              1
kd_low_ua_per_rad (µA/rad), 0.4 V   1.73           1.02           1.82           2.21           0.67           1.58           1.84           0.84
kd_high_ua_per_rad (µA/rad), 1.6 V  2.41           2.00           2.18           4.03           1.17           2.23           2.61           1.12
crossover_low_mhz (MHz)             3.61           1.33           3.98           2.57           0.96           3.33           3.82           2.02
crossover_high_mhz (MHz)            2.92           2.92           1.98           5.36           1.83           2.73           3.13           1.15
phase_margin_low_deg (degrees)      60.5           53.6           59.9           60.8           47.0           60.8           60.2           59.3
phase_margin_high_deg (degrees)     61.0           61.0           59.2           56.7           58.3           61.0           61.0           50.9
net_charge_low_fc (fC a cycle)      -0.30          -0.19          -0.03          -0.64          -0.13          -0.58          0.14           0.23
net_charge_high_fc (fC a cycle)     1.63           2.05           1.30           2.72           1.88           1.30           2.01           1.50
sampling_skew_low_ps (ps)           -0.88          1.06           -3.57          6.81           -9.27          2.56           -4.10          -10.55
sampling_skew_high_ps (ps)          -0.75          1.29           -3.44          6.94           -9.25          2.70           -4.02          -10.60
static_offset_low_ps (ps)           -1.13          -1.25          -0.12          -1.89          -1.23          -2.41          0.50           1.76
static_offset_high_ps (ps)          4.43           6.71           3.92           4.43           10.49          3.82           5.06           8.73
held_slope_low_mv_per_ps (mV/ps)    2.89           1.60           3.48           2.81           1.43           2.82           2.83           1.82
held_slope_high_mv_per_ps (mV/ps)   3.71           2.83           4.14           4.55           2.28           3.60           3.71           2.34
swing_low_mv (mV), 0.4 V            141.6          124.6          160.9          133.7          126.0          135.1          149.2          145.3
swing_high_mv (mV), 1.6 V           146.6          135.4          160.7          150.9          131.5          140.4          152.4          147.2
ron_chold_ps (ps)                   3.34           4.84           2.69           3.56           4.19           3.38           3.42           3.78
window_ns (ns)                      0.80           0.99           0.63           1.08           0.65           0.76           0.85           0.63
steer_off_ns (ns)                   1.40           1.93           1.04           1.91           1.27           1.50           1.34           1.15
comparator_fire_ns (ns)             1.86           2.23           1.51           2.50           1.59           1.90           1.84           1.51
fire_margin_ns (ns)                 0.47           0.31           0.48           0.58           0.32           0.40           0.50           0.36
sclk_load_ff (fF)                   248            241            252            240            248            240            257            251
sclk_fall_ps (ps)                   62.4           85.7           51.5           76.6           69.5           71.2           57.2           62.7
lv_max_v (V)                        1.515          1.509          1.516          1.649          1.561          1.534          1.490          1.561
lv worst device                     xb3.xmh        xb3.xmh        xb4.xmh        xb4.xmh        xb3.xmh        xb3.xmh        xb3.xmh        xb3.xmh
idda_ua (µA)                        119.8          124.2          119.5          112.6          128.4          117.7          122.1          136.9
iddd_ua (µA)                        99.6           96.5           106.2          87.5           107.6          98.5           101.6          117.3
supply_ua (µA)                      219.4          220.7          225.7          200.1          236.1          216.2          223.6          254.2
==================================  =============  =============  =============  =============  =============  =============  =============  =============

The supply current is that of one sampler, without the comparator, the bias current into ``ib_gm`` and the bench's drivers.

Loop crossover
--------------

Near crossover the filter looks like R1 and there is no 1/N in the sub-sampling loop, so the crossover follows from Kd, the ring's Kv and the filter alone. The bench solves the open-loop gain

   L(s) = 2π Kv Kd (1 + s R1 C1) / (s² (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))

for \|L\| = 1 by bisection at each end of the span and prints the crossover and the phase margin there. It takes R1, C1 and C2 at their design values (6 kΩ, 35 pF, 2.5 pF) and Kv from ``benches/ring.sp`` at the same end of the span in the band that holds 3.0375 GHz (383 and 216 MHz/V at typical, 204 and 260 MHz/V at slow, 407 and 154 MHz/V at fast, at 0.4 V and 1.6 V). Kv is picked by the logic supply, so a crossing takes the Kv of the corner with its supply. With f_c of about Kd R1 Kv, a Kd of 1.5 µA/rad and a Kv of 300 MHz/V give 2.7 MHz.

The model bench (``tclsh scripts/model.tcl -part loop``) measures Kd from its own sampler deck at the lock point, near 1.0 V, and it was not rerun with the hold capacitors. Its Kd at N = 24.3 should fall between the bench's two ends at each corner, because the ring's swing at 1.0 V lies between those at 0.4 V and 1.6 V.

Budget check
------------

The sampler's part of the static phase error is the skew plus the static offset. The budget gives it 10 ps for aperture and track lag and 2 ps for the Gm offset. The skew stays within 3.6 ps at typical, slow and fast. The static offset at the top of the span is 4.4 ps at typical, 6.7 ps at slow and 3.9 ps at fast, over the 2 ps for the Gm offset, because the net charge there is 1.3 fC to 2.1 fC a cycle against 0.5 fC. At the bottom of the span the net charge is below 0.3 fC at every corner. Ron times C is 4.84 ps at slow, within the 5 ps of the budget. The comparator fires 0.31 ns after the end of the steering at slow.

Kd at the bottom of the span falls from 1.47 µA/rad to 1.02 µA/rad at slow, and the crossover there from 1.8 MHz to 1.33 MHz, because the coupling capacitor that the 0.85 divider needs loads branch B (124.6 mV at ``sp`` against 170 mV before). At the top of the span, and at typical and fast, the crossover stays between 2.0 MHz and 4.0 MHz. One sampler draws 219 µA to 226 µA (120 µA from VDDA and 100 µA from VDDD at typical), above the 0.2 mA of the budget. The larger part of the rise comes from the antiphase inverter, which now charges about 0.4 pF of dummy and cancelling gates every cycle. In power it is 0.42 mW, and 0.54 mW with the comparator, within the 0.7 mW for both.

At the crossings the hot ff cases are the weakest. fast_hot gives Kd of 0.67 µA/rad and 1.17 µA/rad, a crossover of 0.96 MHz at the bottom of the span with 47° of margin, a skew of -9.3 ps and a static offset of 10.5 ps at the top. fast_hot_high gives 0.84 µA/rad and 1.12 µA/rad and a skew of -10.6 ps. Note that these crossings take the slow or fast corner's ring swing and Kv, not their own. slow_cold now finds its operating point, but the ring buffer's thin-oxide follower ``XMH`` sees 1.649 V across two of its terminals there, above 1.6 V. The net charge at the top of the span is 1.3 fC to 2.7 fC at every corner and crossing.

Design failures
---------------

The hold capacitors were first sized from an estimate of a 49 fF hold node and a coupling divider of 0.86. The charge and step measurements in Hold node give 143 fF and 0.585 for that circuit at slow, so an 88 fF capacitor needs a switch twice as wide and a coupling capacitor ten times as large, rather than the 2.5 times and the 0.70 divider that the estimate gave. A first sizing with a 44 µm switch, a 77 fF capacitor and a 2.0 pF coupling capacitor gave Ron times C of 5.01 ps and an ``sclk`` load of 219 fF at slow, so the switch was widened to 50 µm and the capacitor raised to 88 fF, which the comparator's gate in evaluation at ff needs with cap_cmim at bcs.

With the larger coupling capacitor the bench's fixed advance of the ring no longer bracketed the held zero. The ring buffer's delay grew with its load, the samples fell 50 ps to 230 ps from the zero, and Kd read negative. The bench now runs a first pass to the third sampling edge, reads where the ring crosses zero at the switch inputs, and moves each pair of channels there with ``alter`` before the measured run. Its first version placed the pair from the held difference at the second edge. That difference was still 60 mV to 120 mV off, because the 10 kΩ bias resistors and the 3 pF coupling capacitor settle in 23 ns, so the bias resistors are now about 1 kΩ (3.5 ns). A crossing far from the edge is taken a ring period earlier, because the switch's kick adds crossings just after the edge.

The Gm's source pair first shared ``gate_n`` and ``gate_p`` with the sink pair, so its output ``y`` floated for one inverter delay at the start of every window and then dumped the source current it had gathered into ``vctrl``. With both inputs tied and ``vctrl`` held at 0.4 V or 1.6 V (typical, a test deck of about 30 CPU s, 22 µA tail), the net charge was 1.00 fC and 1.02 fC a cycle. The source pair now takes ``gate_p`` and its inverse ``gate_q``, which gave -0.60 fC and 0.93 fC. The part left at the top of the span is not explained yet.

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

No mismatch run was made. The random offset of the Gm pair is estimated from the kit's mismatch coefficients at about 3.1 mV (one sigma), or about 2 ps at the held slope of 1.6 mV/ps at the bottom of the span at slow. The model bench and the loop bench were not rerun with the hold capacitors, so the crossover at the lock point and the loop's settling are not measured for this circuit. The divider onto the switch inputs was measured at slow and fast only, and the tied-input charge test at typical only. The bench's first pass is not included in ``lv_max_v``. The reference spur from the load that ``sp`` and ``sn`` see was not measured here.
