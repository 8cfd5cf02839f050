Ring oscillator
===============

The ring is a three-stage differential CML oscillator on npn13G2, supplied from VREG (1.8 V). Each stage is an npn13G2 pair (Nx=1) with resistive loads and a tail current that is the sum of a tuning share mirrored from ``itune`` and a PTAT share mirrored from ``ib_ptat``. A 5-bit binary-weighted band of cap_cmim capacitors sits on each of the six outputs, and each capacitor's bottom plate is switched to VSS by an sg13_lv_nmos driven from ``b0`` to ``b4``. Stage 3 drives ``op``/``on`` into the ring buffer.

How it works
------------

Each output node sees its load resistor, a fixed 127 fF cap_cmim, the band capacitors and the input of the next stage. The band unit is 9.9 fF (2.57 µm square), so the full band adds 307 fF to a node, and the frequency falls from about 4.6 GHz at band 0 to about 1.9 GHz at band 31 at the typical corner. Each switch is scaled with its capacitor (2 µm to 32 µm wide, minimum length), so every bit has the same on-resistance times capacitance. A higher code adds capacitance and lowers the frequency.

The fine tuning comes from the tail current. A larger current gives a larger swing, the next stage switches sooner, and the frequency rises. The tail current runs from about 0.6 mA to 1.5 mA over the span at typical. The curve is steep at low current and flattens near 1.6 mA, so the gain (Kv) is about 1.7 times as large at the bottom of the span as at the top. The tuning share is ``itune`` mirrored at a ratio of about 23 by an npn13G2 diode with a 4.2 kΩ emitter resistor and three Nx=2 tails with 150 Ω each. The PTAT share is ``ib_ptat`` mirrored at about 15 into three Nx=1 tails, about 0.3 mA each at 27 °C. An sg13_lv_nmos follower drives the bases of each mirror. Without it, the tail base currents took about half of ``itune`` at the slow corner.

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
itune      in          tuning current from ``vtoi``, 25 µA to 81 µA, pin at 1.27 V to 1.72 V
ib_ptat    in          20 µA at 27 °C, PTAT, pin at 1.59 V to 1.64 V
b0 ... b4  in          band code, LSB first, 1.2 V CMOS, gate load only
op, on     out         stage 3 output into the ring buffer, common mode about 1.65 V
=========  ==========  ============================================================

Results
-------

Every figure below is schematic. The band sweep comes from ``benches/ring.sp``, which runs the ring with the bias block, the regulator, ``vtoi`` and the ring buffer, and loads the buffer with 100 fF a side on each branch. It runs 64 transients and a 7-point tuning curve of the band that holds 3.0375 GHz in about 3 CPU minutes a corner. Swings are single-ended peak to peak, taken at ``ap`` and ``sp``.

=======================================  =======  =======  =======
Figure (``benches/ring.sp``)             typical  slow     fast
=======================================  =======  =======  =======
f_min_ghz, band 31 at 0.4 V              1.882    1.583    2.379
f_max_ghz, band 0 at 1.6 V               4.561    3.692    5.686
overlap_pct, least in 2.5 to 3.5 GHz     8.22     6.07     7.69
Band that holds 3.0375 GHz               12       5        21
vctrl at 3.0375 GHz (V)                  1.003    1.092    0.776
Kv at 0.4 V to 0.6 V (MHz/V)             341      257      398
Kv at 1.4 V to 1.6 V (MHz/V)             201      233      148
Least buffer swing, 2.5 to 3.5 GHz (mV)  290      85       384
VDDA current, that band at 1.0 V (mA)    6.56     5.58     7.58
=======================================  =======  =======  =======

The fine range is 11.6 % to 12.0 % in every band at typical, 9.0 % to 9.8 % at slow and 10.3 % to 10.8 % at fast. The tuning curve of band 12 at typical is the curve that a behavioural model of the ring should follow. The VDDA current includes the bias block, the regulator, ``vtoi``, the ring and the ring buffer.

=========  ===============  ===================  =====================
vctrl (V)  Frequency (GHz)  Branch swing (mV)    VDDA current (mA)
=========  ===============  ===================  =====================
0.4        2.839            313                  5.14
0.6        2.908            348                  5.59
0.8        2.975            365                  6.07
1.0        3.037            373                  6.56
1.2        3.091            378                  7.08
1.4        3.137            381                  7.59
1.6        3.178            383                  8.12
=========  ===============  ===================  =====================

The plot below shows both ends of every band and the tuning curve at each corner. You can redraw it from the logs of the three runs with ``python3 scripts/plot_ring.py doc/ring_tuning.png typical=RUN/run.log slow=RUN/run.log fast=RUN/run.log``.

.. image:: ../ring_tuning.png

``benches/blocks/ring.sp`` runs the same three blocks from an ideal 1.8 V VREG with the bias block in place, at band 12 and 1.0 V. Drift is taken from runs at -40 °C and 125 °C on each corner's process.

===================================  =======  =======  =======
Figure (``benches/blocks/ring.sp``)  typical  slow     fast
===================================  =======  =======  =======
f_ghz                                3.043    2.486    3.844
amp_ring_mv, at ``op``               205      163      221
vreg_ma, ring and ring buffer        5.86     4.95     6.80
ksup_mhz_per_v, VREG 1.80 to 1.85 V  4.5      2.4      2.8
drift_ppm_per_k                      -117     -49      -177
===================================  =======  =======  =======

Design failures
---------------

- The first tail mirrors were plain npn diodes. At the slow corner the base current of the three tails took about half of ``itune``, the tails ran at half current and the ring did not oscillate at 0.4 V. An NMOS follower now drives the mirror bases.
- With plain rppd loads, the ring drifted by -584 ppm/K at typical, and the PTAT share alone could not correct it, because the frequency moves by only about 0.13 % for 1 % of tail current. A quarter of each load is now rhigh.
- A PTAT share of 0.45 mA a tail lifted the swing at the slow corner but cut the fine range there to 7.5 % in the bands near 2.5 GHz, and the least overlap fell to 4.8 %. The share is back at 0.3 mA.
- Starting the transient from ``.ic`` on the ring nodes made the operating point fail at the fast corner. The benches kick ``op`` with a current pulse instead.
- A single run per band that stepped ``vctrl`` from 0.4 V to 1.6 V read the high end 8 % low. The follower in ``vtoi`` charges its node with 5 µA, so a 1.2 V step takes tens of nanoseconds. Each end of the span now gets its own run.

Open issues
-----------

- At the slow corner the swing at the bottom of the span is low. The ring buffer gives 85 mV at 0.4 V in the bands near 3 GHz (100 mV in band 5), against 0.2 V wanted at the sampler. It reaches 201 mV at 0.6 V and 250 mV at 0.8 V. The ring runs close to its oscillation threshold there, which is also what gives the fine range. A larger minimum current costs fine range and overlap at the slow corner.
- Kv in the band that holds 3.0375 GHz falls to 148 MHz/V at the top of the span at the fast corner, below the 190 MHz/V of the loop design. Kv near the lock point (0.78 V) is about 300 MHz/V there.
- The ``ib_ptat`` pin sits at 1.59 V to 1.64 V over the corners, above the 1.5 V for which the bias outputs are specified, because the NMOS follower adds a VGS to the diode. The ``itune`` pin reaches 1.72 V at the fast corner.
- With ``vctrl`` at 1.6 V the ring and ring buffer draw 7.3 mA from VREG at typical, 6.2 mA at slow and 8.5 mA at fast.

Not run
-------

No noise analysis, no impulse sensitivity, no mismatch and no extracted netlist were run on the ring. The crossings of process, supply and temperature beyond the three corners were not run. The supply sensitivity was taken with an ideal VREG, so it does not include the regulator.
