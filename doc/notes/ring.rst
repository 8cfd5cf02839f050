Ring oscillator
===============

The ring is a three-stage differential CML oscillator on npn13G2, supplied from VREG (1.8 V). Each stage is an npn13G2 pair (Nx=1) with resistive loads and a tail current that is the sum of a tuning share mirrored from ``itune`` and a PTAT share mirrored from ``ib_ptat``. A 5-bit binary-weighted band of cap_cmim capacitors sits on each of the six outputs, and each capacitor's bottom plate is switched to VSS by an sg13_lv_nmos driven from ``b0`` to ``b4``. Stage 3 drives ``op``/``on`` into the ring buffer.

How it works
------------

Each output node sees its load resistor, a fixed 127 fF cap_cmim, the band capacitors and the input of the next stage. The band unit is 9.9 fF (2.57 µm square), so the full band adds 307 fF to a node, and the frequency falls from about 4.6 GHz at band 0 to about 1.9 GHz at band 31 at the typical corner. Each switch is scaled with its capacitor (2 µm to 32 µm wide, minimum length), so every bit has the same on-resistance times capacitance. Each bottom plate also has a 50 kΩ rhigh (0.5 µm by 16.8 µm) to VSS, which sets its DC level while its switch is off. With every bit off the resistors add about 2% to an output's load conductance. A higher code adds capacitance and lowers the frequency.

The fine tuning comes from the tail current. A larger current gives a larger swing, the next stage switches sooner, and the frequency rises. The tail current runs from about 0.8 mA to 1.7 mA over the span at typical. The curve is steep at low current and flattens at high current, most at cold, so the gain (Kv) is larger at the bottom of the span than at the top except at hot corners. The tuning share is ``itune`` mirrored by an npn13G2 diode with a 2.1 kΩ emitter resistor into three Nx=6 tails with 75 Ω each. The PTAT share is ``ib_ptat`` mirrored by a diode with 7.8 kΩ into three Nx=4 tails with 225 Ω each, 0.43 mA a tail at typical. The degeneration is low so that the input pins stay below 1.6 V, and the tails are larger than the current ratio, so the mirror gives relatively more current at the bottom of the span. The PTAT share keeps the ring's differential swing above 0.2 V with ``vctrl`` at 0.4 V at the hot corners, where the ring would otherwise sit near its oscillation threshold, and it cancels part of the slowdown when hot. An sg13_lv_nmos follower drives the bases of each mirror. Without it, the tail base currents took about half of ``itune`` at the slow corner. Both followers take their drain current ``dh`` from VREG through one 3.6 kΩ rppd, which holds the drains below 1.6 V. The ``itune`` follower is 32 µm wide so that its gate (the ``itune`` pin) stays below 1.6 V at slow_cold with ``vctrl`` at 1.6 V.

The ``itune`` and ``ib_ptat`` sources sit on VDDA and can be up before VREG. The followers then have no drain supply, nothing draws the pin currents, and both pins would rise to VDDA, which no thin-oxide gate and no npn13G2 diode can take. An sg13_lv_pmos clamp from each pin to VSS, with its gate on ``dh`` and its n-well on the pin, sinks the pin current whenever ``dh`` is more than one threshold below the pin. In operation ``dh`` sits above both pins, and the clamps carry less than 0.1 nA (operating points at slow_cold and fast_hot at both ends of the span). Every terminal of a clamp stays below 1.6 V, because the clamp holds its own source.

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
itune      in          tuning current from ``vtoi``, 23 µA to 84 µA, pin at 0.95 V to 1.55 V
ib_ptat    in          20 µA at 27 °C, PTAT, pin at 1.17 V to 1.48 V
b0 ... b4  in          band code, LSB first, 1.2 V CMOS, gate load only
op, on     out         stage 3 output into the ring buffer, common mode about 1.68 V
=========  ==========  ============================================================

Results
-------

Every figure below is schematic. The band sweep comes from ``benches/ring.sp``, which runs the ring with the bias block, the regulator, ``vtoi`` and the ring buffer, and loads the buffer with 100 fF a side on each branch. It runs 64 transients of 9 periods, measured from the fourth, and a 7-point tuning curve of the band that holds 3.0375 GHz. The runs below were made with ``tclsh scripts/blocksim.tcl benches/ring.sp CORNER RUNDIR``, which writes the same corner header as the sign-off, and took 353 s at typical, 359 s at slow, 331 s at fast of CPU time on a loaded machine. The ring swing (``swing_low_v``, ``swing_high_v``) is the differential peak-to-peak voltage of ``op`` minus ``on`` at the ring's output, in the band that holds 3.0375 GHz. ``swing_low_min_v`` is the least of it at 0.4 V over the bands that touch 2.5 to 3.5 GHz. The branch B swing is single-ended peak to peak at ``sp``.

========================================  =======  =====  =====
Figure (``benches/ring.sp``)              typical  slow   fast
========================================  =======  =====  =====
f_min_ghz, band 31 at 0.4 V               1.968    1.641  2.493
f_max_ghz, band 0 at 1.6 V                4.821    3.897  6.025
overlap_pct, least in 2.5 to 3.5 GHz      7.93     6.71   7.22
Fine range, bands in 2.5 to 3.5 GHz (%)   11.1     10.0   9.7
band_3g, band that holds 3.0375 GHz       14       7      24
vctrl_3g, at 3.0375 GHz (V)               0.999    1.165  0.951
kv_low_mhz_per_v, 0.4 V to 0.6 V          335      213    354
kv_high_mhz_per_v, 1.4 V to 1.6 V         196      233    143
swing_low_v, that band at 0.4 V           0.297    0.254  0.309
swing_high_v, that band at 1.6 V          0.675    0.608  0.706
swing_low_min_v, bands in 2.5 to 3.5 GHz  0.295    0.247  0.306
amp_b_min_mv, branch B                    353      241    446
idda_ma, that band at 1.0 V               7.18     6.21   8.22
vce_max_v, tuning curve                   1.214    1.082  1.289
lv_max_v, tuning curve                    1.483    1.493  1.464
========================================  =======  =====  =====

The fine range is (f at 1.6 V minus f at 0.4 V) over f at 0.4 V, the least over the bands that touch 2.5 to 3.5 GHz. ``vce_max_v`` is the largest collector-emitter voltage of every npn13G2 in the ring and the ring buffer, and ``lv_max_v`` the largest voltage across any pair of terminals of every thin-oxide MOS there (followers, clamps and band switches), both over the tuning curve's runs. Each is printed with its device. The VDDA current includes the bias block, the regulator, ``vtoi``, the ring and the ring buffer. The tuning curve at typical is the curve that a behavioural model of the ring should follow.

=========  ===============  ===============  ===================  =================
vctrl (V)  Frequency (GHz)  Ring swing (mV)  Branch B swing (mV)  VDDA current (mA)
=========  ===============  ===============  ===================  =================
0.4        2.848            297              388                  5.66
0.6        2.915            355              405                  6.12
0.8        2.980            415              416                  6.63
1.0        3.038            478              423                  7.18
1.2        3.089            543              429                  7.76
1.4        3.134            608              434                  8.35
1.6        3.174            675              438                  8.95
=========  ===============  ===============  ===================  =================

The plot below shows both ends of every band and the tuning curve at each corner. You can redraw it from the logs of the three runs with ``python3 scripts/plot_ring.py doc/ring_tuning.png typical=RUN/run.log slow=RUN/run.log fast=RUN/run.log``.

.. image:: ../ring_tuning.png

``benches/blocks/ring.sp`` runs the same three blocks from an ideal 1.8 V VREG with the bias block in place, at band 12. It sweeps ``vtoi`` in DC, takes the pole of ``itune`` in AC, and runs transients at 0.4 V, 0.6 V, 1.0 V, 1.4 V and 1.6 V, at 1.0 V with VREG at 1.85 V, and at 1.0 V at -40 °C and 125 °C on each corner's process for the drift. Each transient lasts 7 ns and is measured from 4.5 ns. The device maxima cover every transient. It took 78 s at typical, 85 s at slow, 100 s at fast of CPU time.

===================================  =======  ======  ======
Figure (``benches/blocks/ring.sp``)  typical  slow    fast
===================================  =======  ======  ======
f_ghz, 1.0 V                         3.208    2.614   4.049
swing_low_v, 0.4 V                   0.297    0.248   0.308
swing_high_v, 1.6 V                  0.675    0.601   0.702
kv_low_mhz_per_v                     355      182     479
kv_high_mhz_per_v                    211      205     202
vreg_ma, ring and ring buffer        6.45     5.55    7.40
ksup_mhz_per_v, VREG +50 mV          -9.8     -5.4    -15.2
drift_ppm_per_k                      -99      -39     -152
itune_low_ua, 0.4 V                  28.8     23.3    34.3
itune_high_ua, 1.6 V                 71.2     58.6    83.4
xmp1_vsd_low_v                       1.573    1.557   1.669
xmp1_vsd_high_v                      0.379    0.363   0.475
vtoi_pole_mhz                        55       33      82
vce_max_v                            1.335    1.389   1.289
vbe_rev_max_v                        -0.423   -0.369  -0.453
lv_max_v                             1.523    1.533   1.519
===================================  =======  ======  ======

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

The crossings of the specification's ranges are defined in ``scripts/corners.tcl``. slow_cold is ss MOS with wcs resistors, capacitors and HBT at 2.375 V, 1.14 V and -40 °C. fast_hot is ff with bcs at the same low supplies and 125 °C, and fast_hot_high is fast_hot at 2.625 V and 1.26 V. ss_bcs and ff_wcs pair one MOS corner with the opposite passives and HBT at 2.5 V, 1.2 V and 25 °C. Every figure is schematic. The block bench ran once at each crossing (102 s at slow_cold, 83 s at fast_hot, 81 s at ss_bcs, 78 s at ff_wcs, 91 s at fast_hot_high of CPU time).

===================================  =========  ========  ======  ======  =============
Figure (``benches/blocks/ring.sp``)  slow_cold  fast_hot  ss_bcs  ff_wcs  fast_hot_high
===================================  =========  ========  ======  ======  =============
f_ghz, 1.0 V                         2.631      3.959     4.011   2.633   3.943
swing_low_v, 0.4 V                   0.328      0.243     0.288   0.302   0.252
swing_high_v, 1.6 V                  0.741      0.579     0.647   0.693   0.588
kv_low_mhz_per_v                     292        303       457     284     302
kv_high_mhz_per_v                    126        336       268     170     327
vreg_ma, ring and ring buffer        6.20       6.62      7.08    5.94    6.67
ksup_mhz_per_v, VREG +50 mV          -10.0      -5.4      -12.6   -9.2    -6.6
drift_ppm_per_k                      -39        -163      -171    -24     -156
itune_low_ua, 0.4 V                  28.7       27.7      31.9    26.3    27.8
itune_high_ua, 1.6 V                 68.7       70.7      78.4    65.4    70.9
xmp1_vsd_low_v                       1.298      1.670     1.507   1.639   1.919
xmp1_vsd_high_v                      0.107      0.476     0.313   0.445   0.725
vtoi_pole_mhz                        70         40        58      53      40
vce_max_v                            1.395      1.283     1.387   1.285   1.283
vbe_rev_max_v                        -0.455     -0.367    -0.432  -0.419  -0.364
lv_max_v                             1.553      1.567     1.531   1.506   1.567
===================================  =========  ========  ======  ======  =============

The band sweep of ``benches/ring.sp`` was run at fast_hot and fast_hot_high with ``tclsh scripts/blocksim.tcl benches/ring.sp CROSSING RUNDIR``. Its top frequency sets the dividers' test frequency in ``scripts/crossings.tcl``.

========================================  ========  =============
Figure (``benches/ring.sp``)              fast_hot  fast_hot_high
========================================  ========  =============
f_min_ghz, band 31 at 0.4 V               2.506     2.494
f_max_ghz, band 0 at 1.6 V                5.803     5.810
overlap_pct, least in 2.5 to 3.5 GHz      7.96      7.84
Fine range, bands in 2.5 to 3.5 GHz (%)   10.5      10.4
band_3g, band that holds 3.0375 GHz       24        24
vctrl_3g, at 3.0375 GHz (V)               1.036     1.093
kv_low_mhz_per_v, 0.4 V to 0.6 V          211       215
kv_high_mhz_per_v, 1.4 V to 1.6 V         250       242
swing_low_v, that band at 0.4 V           0.238     0.248
swing_high_v, that band at 1.6 V          0.576     0.585
swing_low_min_v, bands in 2.5 to 3.5 GHz  0.237     0.246
amp_b_min_mv, branch B                    280       286
idda_ma, that band at 1.0 V               7.41      7.46
vce_max_v, tuning curve                   0.983     0.987
lv_max_v, tuning curve                    1.505     1.503
========================================  ========  =============

The swing at 0.4 V holds at least 0.2 V differential at every corner and crossing in band 12 and in the channel's band. Every npn13G2 stays below 1.6 V of VCE, no base-emitter junction is reverse biased, and every thin-oxide pair stays below 1.6 V. The drift at a fixed band and control is within 200 ppm/K everywhere, largest at ss_bcs (-171 ppm/K) and fast_hot (-163 ppm/K), where the passives and HBT are bcs. Kv at the top of the span in band 12 falls to 126 MHz/V at slow_cold, below 190 MHz/V.

At fast_hot f_min is 2.506 GHz, 0.25% over the 2.5 GHz limit, so the bands miss coverage at that crossing. 110% of the top frequency at fast_hot_high is 6.39 GHz, the dividers' test frequency there.

The block bench runs at fast_hot, ff_wcs and fast_hot_high were made while the band's top bit was 6% larger (see open issues). Band 12 has that bit off, so those runs are not affected beyond the off capacitor's small load.

Temperature sweep
-----------------

``benches/blocks/tempsweep.sp`` runs the ring with the bias block, the regulator, ``vtoi`` and the ring buffer, as in ``benches/ring.sp``. It picks a band at one end of the temperature range as the band search does (filter at its 1.0 V preset, five binary steps on the frequency at 1.0 V, then the nearer of the two bands around the channel) and then holds that band at the other end. The channel is 3.0375 GHz (N = 24.3). At both temperatures it measures the frequency at 0.4 V, 1.0 V and 1.6 V. The margin is the distance from the channel to the far end of the fine range at the other temperature, in percent of the channel, so a negative margin would mean that the loop loses lock while the chip warms or cools. You can run it with ``make tempsweep``. Every figure is schematic, at each corner's process and supply with the temperature set by the deck. The sweep was run before the band plates got their resistors, and it was not run again with the present PTAT share, followers and clamps.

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
- Both bias pins of the ring rose to VDDA (2.50 V at typical) on a 1 ns rail ramp, with the real regulator and with a VREG held low for 2 µs, while the V-to-I and the bias were already up. The followers had no drain supply, so nothing drew ``itune`` or ``ib_ptat``, and the followers' gates and the mirror diodes (VCE) saw the whole rail. An sg13_lv_pmos clamp from each pin to VSS with its gate on ``dh`` now holds both pins at about one threshold above ``dh``.
- At slow_cold with ``vctrl`` at 1.6 V the ``itune`` pin, the gate of the 4 µm tuning follower, reached 1.671 V. The follower is now 32 µm wide, and the pin reaches 1.55 V there.
- With the previous PTAT share (3.4 µm emitter resistors) the ring's differential swing at 0.4 V in band 12 was 0.171 V at fast_hot, and the drift there was -227 ppm/K. The share is now 0.43 mA a tail at typical, which gives 0.24 V and -163 ppm/K at fast_hot. The cost is a lower Kv at the bottom of the span and a channel band that moved up by one code (see the results).
- Starting the transient from ``.ic`` on the ring nodes made the operating point fail at the fast corner. The benches kick ``op`` with a current pulse instead.
- A single run per band that stepped ``vctrl`` from 0.4 V to 1.6 V read the high end 8 % low. The follower in ``vtoi`` charges its node with 5 µA, so a 1.2 V step takes tens of nanoseconds. Each end of the span now gets its own run.

Open issues
-----------

- Raising the PTAT share lifted f_min (band 31 at 0.4 V) from 2.461 GHz to 2.493 GHz at fast, 0.3% under the 2.5 GHz limit, and to 2.506 GHz at fast_hot, over it. A top bit 6% above 16 units brought f_min to 2.441 GHz at fast and 2.457 GHz at fast_hot, but it widened the step between bands 15 and 16, and the least overlap fell to 4.96% at fast and 6.00% at typical, so it was withdrawn. A smaller step of the top bit, or a share that is PTAT only above 25 °C, was not tried.
- Kv in the band that holds 3.0375 GHz falls to 143 MHz/V at the top of the span at the fast corner, below 190 MHz/V, and to about 125 MHz/V at slow_cold in band 12 of the block bench. The curve flattens at high tail current when cold, as described under design failures. The fine range is still 9.7% or more in every band that touches 2.5 to 3.5 GHz.
- The larger PTAT share lowered Kv at the bottom of the span in the channel's band from 379 to 335 MHz/V at typical and from 406 to 354 MHz/V at fast, and moved the channel up one band at each corner (14, 7 and 24), with ``vctrl`` at 3.0375 GHz now 1.00 V, 1.16 V and 0.95 V. Kv at the bottom rose at slow, from 188 (219 in a 9-period copy) to 213 MHz/V.
- The ``itune`` pin reaches 1.55 V at slow_cold with ``vctrl`` at 1.6 V, 50 mV inside the 1.6 V limit.
- ``benches/ring.sp`` took 330 s to 360 s of CPU time a corner and about 9.5 minutes of wall time on a loaded machine, close to the 10 minutes that the sign-off gives the bench. Two runs through ``signoff sim`` on the same machine were stopped at 10 minutes.
- With ``vctrl`` at 1.6 V the ring, bias, regulator, ``vtoi`` and ring buffer draw 8.95 mA from VDDA at typical.

Not run
-------

No noise analysis, no impulse sensitivity, no mismatch and no extracted netlist were run on the ring. The supply sensitivity was taken with an ideal VREG, so it does not include the regulator. The temperature sweep and the rail-ramp bench of the sign-off were not run with the present circuit. The 1 ns ramp case was run at typical only, in run-folder decks (see the ring buffer's note).
