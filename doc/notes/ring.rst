Ring oscillator
===============

The ring is a three-stage differential CML oscillator on npn13G2, supplied from VREG (1.8 V). Each stage is an npn13G2 pair (Nx=1) with resistive loads and a tail current that is the sum of a tuning share mirrored from ``itune`` and a PTAT share mirrored from ``ib_ptat``. A 5-bit binary-weighted band of cap_cmim capacitors sits on each of the six outputs, and each capacitor's bottom plate is switched to VSS by an sg13_lv_nmos driven from ``b0`` to ``b4``. Stage 3 drives ``op``/``on`` into the ring buffer.

How it works
------------

Each output node sees its load resistor, a fixed 127 fF cap_cmim, the band capacitors and the input of the next stage. The band unit is 9.9 fF (2.57 µm square), so the full band adds 307 fF to a node, and the frequency falls from about 4.6 GHz at band 0 to about 1.9 GHz at band 31 at the typical corner. Each switch is scaled with its capacitor (2 µm to 32 µm wide, minimum length), so every bit has the same on-resistance times capacitance. Each bottom plate also has a 50 kΩ rhigh (0.5 µm by 16.8 µm) to VSS, which sets its DC level while its switch is off. With every bit off the resistors add about 2% to an output's load conductance. A higher code adds capacitance and lowers the frequency.

The fine tuning comes from the tail current. A larger current gives a larger swing, the next stage switches sooner, and the frequency rises. The tail current runs from about 0.6 mA to 1.5 mA over the span at typical. The curve is steep at low current and flattens near 1.6 mA, so the gain (Kv) is about 1.7 times as large at the bottom of the span as at the top. The tuning share is ``itune`` mirrored by an npn13G2 diode with a 2.1 kΩ emitter resistor into three Nx=6 tails with 75 Ω each. The PTAT share is ``ib_ptat`` mirrored by a diode with 7.8 kΩ into three Nx=4 tails, about 0.4 mA each at 27 °C. The degeneration is low so that the input pins stay below 1.6 V, and the tails are larger than the current ratio, so the mirror gives relatively more current at the bottom of the span. This lifts the ring out of its oscillation threshold at the slow corner with ``vctrl`` at 0.4 V. An sg13_lv_nmos follower drives the bases of each mirror. Without it, the tail base currents took about half of ``itune`` at the slow corner. Both followers take their drain current from VREG through one 3.6 kΩ rppd, which holds the drains below 1.6 V.

Each load is an 81 Ω rhigh in series with a 252 Ω rppd. The negative temperature coefficient of rhigh (-2300 ppm/K) cancels the rppd coefficient and most of the slowdown of the HBTs when hot. With plain rppd loads the ring drifted by -584 ppm/K. The PTAT share of the tail adds to the compensation.

Stages 1 and 2 also drive a dummy copy of the ring buffer's two input pairs, with a small tail current from the PTAT mirror, so that the three stages see the same load.

You must start the ring in a simulation. Its balanced operating point is a valid DC solution, and a transient that begins there may stay there. The benches inject a 300 µA, 60 ps current pulse into ``op``.

The CML stack was checked at the fast corner (-40 °C) at the top band with ``vctrl`` at 1.6 V. The pair's VBE reaches 0.956 V, the tail devices keep at least 0.36 V across collector and emitter, and the pair's base-collector junction is forward biased by at most 0.28 V.

Ports
-----

=========  ==========  ============================================================
Port       Direction   Description
=========  ==========  ============================================================
VREG       supply      1.8 V from the regulator
VSS        supply      ground
itune      in          tuning current from ``vtoi``, 23 µA to 84 µA, pin at 1.2 V to 1.56 V
ib_ptat    in          20 µA at 27 °C, PTAT, pin at 1.40 V to 1.47 V
b0 ... b4  in          band code, LSB first, 1.2 V CMOS, gate load only
op, on     out         stage 3 output into the ring buffer, common mode about 1.68 V
=========  ==========  ============================================================

Results
-------

Every figure below is schematic. The band sweep comes from ``benches/ring.sp``, which runs the ring with the bias block, the regulator, ``vtoi`` and the ring buffer, and loads the buffer with 100 fF a side on each branch. It runs 64 transients and a 7-point tuning curve of the band that holds 3.0375 GHz in about 3 CPU minutes a corner (207 s at typical, 169 s at slow, 188 s at fast). Swings are single-ended peak to peak, taken at ``ap``, ``sp`` and ``op``.

===========================================  =======  =======  =======
Figure (``benches/ring.sp``)                 typical  slow     fast
===========================================  =======  =======  =======
f_min_ghz, band 31 at 0.4 V                  1.937    1.636    2.461
f_max_ghz, band 0 at 1.6 V                   4.804    3.869    6.018
overlap_pct, least in 2.5 to 3.5 GHz         9.08     7.23     8.09
Fine range, bands in 2.5 to 3.5 GHz (%)      11.7     9.8      10.3
Band that holds 3.0375 GHz                   13       6        23
vctrl at 3.0375 GHz (V)                      0.841    0.971    0.804
kv_low_mhz_per_v, 0.4 V to 0.6 V             379      188      406
kv_high_mhz_per_v, 1.4 V to 1.6 V            218      256      155
Ring swing at ``op``, 0.4 V (mV)             130      91       142
Ring swing at ``op``, 1.6 V (mV)             324      287      345
Least branch B swing, 2.5 to 3.5 GHz (mV)    337      196      438
VDDA current, that band at 1.0 V (mA)        6.92     5.88     7.99
max_lv_v (V)                                 1.522    1.538    1.570
===========================================  =======  =======  =======

At the fast corner the bench prints no figure, because the tuning curve's first run (band 23 at 0.4 V) lasts 7 periods and its period measure found no fourth rise. The fast column's tuning figures (from ``vctrl`` down) come from a copy of the bench whose tuning runs last 9 periods and are measured from the fourth, as the band sweep's are, and its band sweep matches the bench's own run. That copy gives 219 MHz/V for kv_low_mhz_per_v at slow, where the 7-period run reads the 0.4 V point before the ring has settled.

The fine range is the least over the bands that touch 2.5 to 3.5 GHz. ``max_lv_v`` is the largest voltage from any terminal of the thin-oxide devices (the two followers and the band switches) to VSS over the tuning curve. The tuning curve at typical is the curve that a behavioural model of the ring should follow. The VDDA current includes the bias block, the regulator, ``vtoi``, the ring and the ring buffer.

=========  ===============  ==================  ====================  =================
vctrl (V)  Frequency (GHz)  ``op`` swing (mV)   Branch B swing (mV)   VDDA current (mA)
=========  ===============  ==================  ====================  =================
0.4        2.875            130                 366                   5.36
0.6        2.951            161                 394                   5.83
0.8        3.024            192                 410                   6.36
1.0        3.090            225                 419                   6.92
1.2        3.148            256                 426                   7.50
1.4        3.199            291                 433                   8.09
1.6        3.242            324                 438                   8.70
=========  ===============  ==================  ====================  =================

The plot below shows both ends of every band and the tuning curve at each corner. You can redraw it from the logs of the three runs with ``python3 scripts/plot_ring.py doc/ring_tuning.png typical=RUN/run.log slow=RUN/run.log fast=RUN/run.log``.

.. image:: ../ring_tuning.png

``benches/blocks/ring.sp`` runs the same three blocks from an ideal 1.8 V VREG with the bias block in place, at band 12 and 1.0 V. Drift is taken from runs at -40 °C and 125 °C on each corner's process. It takes 15 s to 18 s of CPU time a corner.

===================================  =======  =======  =======
Figure (``benches/blocks/ring.sp``)  typical  slow     fast
===================================  =======  =======  =======
f_ghz                                3.179    2.581    4.027
amp_ring_mv, at ``op``               224      188      237
vreg_ma, ring and ring buffer        6.20     5.24     7.19
ksup_mhz_per_v, VREG 1.80 to 1.85 V  -8.4     -4.1     -15.2
drift_ppm_per_k                      -142     -82      -198
max_lv_v (V)                         1.519    1.523    1.514
===================================  =======  =======  =======

The plate resistors lower their resistance when hot (rhigh, -2300 ppm/K), so they load the ring more and speed it up. The same bench with the plates left floating gave -157, -95 and -213 ppm/K in the same work tree.

Band plate level
----------------

The ring deck of the loop bench (bias, regulator, ``vtoi``, ring and ring buffer with 8.16 µm cap_cmim loads, the same as ``slow_state_start`` in ``scripts/loop.tcl``) was run at the slow corner in band 6 (bits 0, 3 and 4 off) with ``vctrl`` at 1.0 V for 1.5 µs at a T/50 step, once with floating plates and once with the 50 kΩ resistors. The frequency is taken over 20 periods from each time. Every figure is schematic.

=============================================  ===============  ==============
Figure (ring deck, slow, band 6, 1.0 V)        Floating plates  50 kΩ to VSS
=============================================  ===============  ==============
Frequency from 10 ns (GHz)                     3.04173          3.05031
Frequency from 500 ns (GHz)                    3.04335          3.05046
Frequency from 1.5 µs (GHz)                    3.04507          3.05064
Change, 10 ns to 500 ns (ppm)                  +533             +49
Change, 10 ns to 1.5 µs (ppm)                  +1096            +110
Bit 0 and bit 4 plates at 1.5 µs (mV)          +13.7, +17.6     -0.8, -0.6
CPU time (s)                                   1045             1093
=============================================  ===============  ==============

The resistors hold the plates within 1.1 mV of VSS. The remaining 110 ppm does not come from the plates, which end 1.6 mV lower than at 500 ns and would slow the ring, and its source was not traced. Band 6 runs 0.28% faster than with floating plates, because the resistors' load through the band capacitors outweighs their own capacitance (1.7 fF each).

An opening switch pulls its plate down with its channel charge and gate edge. In the same deck with the band stepped from 22 to 6 at 15 ns, so that bit 4 opens, the bit-4 plate fell to -92 mV, was at -8.6 mV 5 ns later and within 1.2 mV of VSS 20 ns later. The frequency was 665 ppm low 5 ns after the step, 135 ppm low 30 ns after it and settled by 55 ns. With floating plates the bit-4 plate stayed near -40 mV and the ring ran about 860 ppm slow for the rest of the 80 ns run. Band search waits 128 ns after each trial band before it counts. Each run took about 50 CPU s.

The resistors cost some swing at the bottom of the span. At slow the least branch B swing fell from 205 mV to 196 mV and Kv at 0.4 V from 230 MHz/V to 219 MHz/V (9-period copy of ``benches/ring.sp`` with and without them). A 100 kΩ resistor would halve this cost, but it would add 3.3 fF to each plate and double the settling time.

Crossings
---------

The crossings of the specification's ranges are defined in ``scripts/corners.tcl`` and run with ``make crossings``. slow_cold is ss MOS with wcs resistors, capacitors and HBT at 2.375 V, 1.14 V and -40 °C. fast_hot is ff with bcs at the same low supplies and 125 °C. ss_bcs and ff_wcs pair one MOS corner with the opposite passives and HBT at 2.5 V, 1.2 V and 25 °C. Every figure is schematic. The block bench ran once at each crossing. The band sweep of ``benches/ring.sp`` was run there too (``tclsh scripts/blocksim.tcl benches/ring.sp slow_cold RUNDIR``), because coverage, fine range and Kv come only from it, and its top frequencies set the dividers' test frequencies in ``scripts/crossings.tcl``. These runs were made before the band plates got their resistors.

=============================================  =========  ========  ========  ========
Figure                                         slow_cold  fast_hot  ss_bcs    ff_wcs
=============================================  =========  ========  ========  ========
f_ghz, band 12 at 1.0 V (block bench)          2.612      3.892     3.957     2.608
amp_ring_mv (block bench)                      252        187       218       233
vreg_ma (block bench)                          5.99       6.28      6.78      5.73
ksup_mhz_per_v (block bench)                   -10.8      -4.0      -8.3      -8.1
drift_ppm_per_k (block bench)                  -94        **-226**  **-234**  -77
max_lv_v, V (block bench)                      **1.615**  1.557     1.527     1.505
CPU time, s (block bench)                      19         17        16        16
f_min_ghz (``benches/ring.sp``)                1.583      2.479     2.447     1.578
f_max_ghz                                      3.971      5.745     5.871     4.018
overlap_pct                                    6.45       8.55      9.90      8.15
Fine range, bands in 2.5 to 3.5 GHz (%)        10.1       10.3      11.9      11.6
Band that holds 3.0375 GHz                     6          23        23        6
vctrl at 3.0375 GHz (V)                        0.715      1.007     0.900     0.757
kv_low_mhz_per_v                               391        **141**   377       387
kv_high_mhz_per_v                              **157**    275       218       216
Ring swing at ``op``, 0.4 V (mV)               150        90        127       135
Ring swing at ``op``, 1.6 V (mV)               361        277       314       339
amp_b_min_mv                                   362        235       367       307
VDDA current, that band at 1.0 V (mA)          6.65       7.05      7.57      6.39
max_lv_v, V (``benches/ring.sp``)              **1.671**  1.546     1.562     1.519
CPU time, s (``benches/ring.sp``)              214        197       184       201
=============================================  =========  ========  ========  ========

The bold figures miss their budget:

- The drift at a fixed band and control is -226 ppm/K at fast_hot and -234 ppm/K at ss_bcs, over 200 ppm/K. Both have bcs passives and HBT, as the fast corner (-212 ppm/K) has, while the two crossings with wcs passives and HBT drift by -77 ppm/K to -94 ppm/K, so the drift follows the passive and HBT corner rather than the MOS corner.
- At slow_cold the thin-oxide voltage reaches 1.615 V in the block bench and 1.671 V in the band sweep, over 1.6 V. A probe copy of the block bench at slow_cold with ``vctrl`` at 1.6 V gave 1.671 V on ``itune`` (the gate of the ring's tuning follower), 1.616 V on ``ib_rbuf`` (the ring buffer's follower), 1.569 V on ``ib_ptat`` and 1.50 V on the follower drains. The cold ss VTH of the followers and the cold VBE of the mirrors add on these pins, and the ``itune`` pin rises with the tuning current. The ``itune`` pin needs about 80 mV less at the top of the span, for example from a wider follower or a lower emitter resistor in the tuning mirror. This was not tried.
- Kv falls to 141 MHz/V at the bottom of the span at fast_hot and to 157 MHz/V at the top at slow_cold, below 190 MHz/V. At fast_hot the ring's swing at 0.4 V is only 90 mV, so the ring sits near its oscillation threshold there, and branch B gives 235 mV peak to peak (0.12 V amplitude into 100 fF).

Coverage holds at every crossing. f_min at fast_hot is 2.479 GHz, 0.8% under the 2.5 GHz limit, and the least overlap is 6.45% at slow_cold. Note that the ring's top is 3.97 GHz at slow_cold, 5.75 GHz at fast_hot, 5.87 GHz at ss_bcs and 4.02 GHz at ff_wcs, which sets the test frequency of the dividers at each crossing.

Temperature sweep
-----------------

``benches/blocks/tempsweep.sp`` runs the ring with the bias block, the regulator, ``vtoi`` and the ring buffer, as in ``benches/ring.sp``. It picks a band at one end of the temperature range as the band search does (filter at its 1.0 V preset, five binary steps on the frequency at 1.0 V, then the nearer of the two bands around the channel) and then holds that band at the other end. The channel is 3.0375 GHz (N = 24.3). At both temperatures it measures the frequency at 0.4 V, 1.0 V and 1.6 V. The margin is the distance from the channel to the far end of the fine range at the other temperature, in percent of the channel, so a negative margin would mean that the loop loses lock while the chip warms or cools. You can run it with ``make tempsweep``. Every figure is schematic, at each corner's process and supply with the temperature set by the deck. The sweep was run before the band plates got their resistors.

===================================================  ========  ========  ========
Figure (``benches/blocks/tempsweep.sp``)             typical   slow      fast
===================================================  ========  ========  ========
Warming: band picked at -40 °C                       14        7         24
Frequency at 1.0 V, -40 °C (GHz)                     3.030     3.030     3.027
Fine range at -40 °C (GHz)                           2.831     2.834     2.825
                                                     to 3.144  to 3.142  to 3.139
Frequency at 1.0 V, 125 °C (GHz)                     2.961     2.954     2.959
Fine range at 125 °C (GHz)                           2.803     2.797     2.800
                                                     to 3.127  to 3.117  to 3.128
warming_far_margin_pct, top at 125 °C (%)            2.96      2.60      2.98
Cooling: band picked at 125 °C                       13        6         23
Frequency at 1.0 V, 125 °C (GHz)                     3.035     3.041     3.023
Fine range at 125 °C (GHz)                           2.872     2.877     2.860
                                                     to 3.206  to 3.208  to 3.196
Frequency at 1.0 V, -40 °C (GHz)                     3.110     3.126     3.095
Fine range at -40 °C (GHz)                           2.905     2.924     2.887
                                                     to 3.227  to 3.241  to 3.209
cooling_far_margin_pct, bottom at -40 °C (%)         4.36      3.74      4.94
Drift at 1.0 V, warming and cooling (ppm/K)          -138      -151      -136
                                                     and -150  and -170  and -143
CPU time (s)                                         108       102       102
===================================================  ========  ========  ========

The held band reaches the channel at the far end of the temperature range at every corner, with at least 2.6% of the channel to spare (warming at slow). Warming uses the upper part of the fine range, and that part is the smaller one, because Kv falls towards the top of the span and the 1.0 V preset puts the channel 6.7% to 7.0% above the bottom of the band but only 3.3% to 3.5% below its top at -40 °C. If the drift grows (an extracted ring, or the -230 ppm/K of the crossings above), the warming case is the first to fail. A band rule in the logic that picks the lower of the two candidate bands when the channel lies in the top third of one of them, or a preset below 1.0 V for the search, would balance the two margins. The temperature sweep at the crossings of process with opposite passives was not run.

Design failures
---------------

- The sg13_lv_nmos followers on VREG had 1.8 V from drain to bulk, and their gates (the ``itune`` and ``ib_ptat`` pins) reached 1.72 V and 1.64 V. sg13_hv_nmos followers raised the pins to 1.86 V and 2.09 V, which leaves the V-to-I's output mirror no room. The followers are lv again, with their drains fed through a 3.6 kΩ rppd, and the emitter resistors of both mirrors were halved with larger tails (Nx=6 and Nx=4), which brings the pins to 1.2 V to 1.56 V.
- At the fast corner the tuning curve flattens above about 60 µA of ``itune`` (4 MHz/µA at 75 µA against 13 MHz/µA at 25 µA, ideal current source, band 21), so Kv at the top of the span stays near 150 MHz/V. The slow corner needs at least about 35 µA for a 0.25 V swing at the buffer. The ``vtoi`` range (25 µA to 59 µA at slow, 35 µA to 81 µA at fast) runs the opposite way, so no fixed ratio and offset in the ring meets both ends with a 7.5 % fine range.
- With 7 ring periods a run, band 30 at 0.4 V at the fast corner had not started oscillating by the fourth rise of the measure, so the sweep failed. Each run now lasts 9 periods and is measured from the fourth.
- The first tail mirrors were plain npn diodes. At the slow corner the base current of the three tails took about half of ``itune``, the tails ran at half current and the ring did not oscillate at 0.4 V. An NMOS follower now drives the mirror bases.
- With plain rppd loads, the ring drifted by -584 ppm/K at typical, and the PTAT share alone could not correct it, because the frequency moves by only about 0.13 % for 1 % of tail current. A quarter of each load is now rhigh.
- With the first mirrors a PTAT share of 0.45 mA a tail lifted the swing at the slow corner but cut the fine range there to 7.5 % in the bands near 2.5 GHz, and the least overlap fell to 4.8 %. The low-degeneration mirrors leave more fine range at slow (10 %), so the share was raised from 0.3 mA to about 0.4 mA. This took Kv at the bottom of the span at slow from 180 to 205 MHz/V and the ring's swing there from 72 mV to 96 mV.
- The bottom plates of the band capacitors had no DC path while their switches were off. The operating point put them at 0 V, and once the ring swung, the drain junctions of the off switches pumped them up while only leakage pulled them back. On the loop bench's ring deck at slow in band 6 the plates rose 14 mV to 18 mV in 1.5 µs and the ring sped up by 1096 ppm, still rising at the end, so the loop bench had to carry the plates' settled state into the whole deck. A plate also kept the charge that its switch left on it when it opened. Every plate now has a 50 kΩ rhigh to VSS (see Band plate level).
- Starting the transient from ``.ic`` on the ring nodes made the operating point fail at the fast corner. The benches kick ``op`` with a current pulse instead.
- A single run per band that stepped ``vctrl`` from 0.4 V to 1.6 V read the high end 8 % low. The follower in ``vtoi`` charges its node with 5 µA, so a 1.2 V step takes tens of nanoseconds. Each end of the span now gets its own run.

Open issues
-----------

- Kv in the band that holds 3.0375 GHz falls to 155 MHz/V at the top of the span at the fast corner, below 190 MHz/V. The fine range is still 10.3 % there, and the loop's crossover at that point is about 2 MHz (see the sampler's note), but the curve is not linear. The cause is described under design failures.
- At the slow corner the ring's swing at the bottom of the span is 91 mV at ``op`` and branch B gives 196 mV peak to peak into 100 fF (0.10 V amplitude), against the 0.2 V amplitude wanted at the sampler. With the real sampler as the load the amplitude is about 0.16 V (``benches/blocks/sampler.sp``).
- ``max_lv_v`` is 1.570 V at the fast corner, which leaves only 30 mV against the 1.6 V limit.
- Raising the PTAT share and the mirror ratio at low current lifted f_min at the fast corner to 2.461 GHz, which leaves 1.6 % against the 2.5 GHz limit.
- The drift at a fixed band and control is -198 ppm/K at the fast corner, only 2 ppm/K inside the 200 ppm/K limit, and 14 ppm/K of that margin comes from the plate resistors. It was -177 ppm/K with the first mirrors and a 0.3 mA PTAT share, so the larger share at low degeneration does not compensate as before.
- The tuning curve of ``benches/ring.sp`` runs 7 periods a point, so at the fast corner its 0.4 V run found no fourth rise and the bench printed no figure. Its runs need 9 periods, measured from the fourth, as the band sweep has.
- With ``vctrl`` at 1.6 V the ring, bias, regulator, ``vtoi`` and ring buffer draw 8.70 mA from VDDA at typical and 10.05 mA at fast.

Not run
-------

No noise analysis, no impulse sensitivity, no mismatch and no extracted netlist were run on the ring. The supply sensitivity was taken with an ideal VREG, so it does not include the regulator.
