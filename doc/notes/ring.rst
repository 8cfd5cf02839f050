Ring oscillator
===============

The ring is a three-stage differential CML oscillator on npn13G2, supplied from VREG (1.8 V). Each stage is an npn13G2 pair (Nx=1) with resistive loads and a tail current that is the sum of a tuning share mirrored from ``itune`` and a PTAT share mirrored from ``ib_ptat``. A 5-bit binary-weighted band of cap_cmim capacitors sits on each of the six outputs, and each capacitor's bottom plate is switched to VSS by an sg13_lv_nmos driven from ``b0`` to ``b4``. Stage 3 drives ``op``/``on`` into the ring buffer.

How it works
------------

Each output node sees its load resistor, a fixed 127 fF cap_cmim, the band capacitors and the input of the next stage. The band unit is 9.9 fF (2.57 µm square), so the full band adds 307 fF to a node, and the frequency falls from about 4.6 GHz at band 0 to about 1.9 GHz at band 31 at the typical corner. Each switch is scaled with its capacitor (2 µm to 32 µm wide, minimum length), so every bit has the same on-resistance times capacitance. A higher code adds capacitance and lowers the frequency.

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

Every figure below is schematic. The band sweep comes from ``benches/ring.sp``, which runs the ring with the bias block, the regulator, ``vtoi`` and the ring buffer, and loads the buffer with 100 fF a side on each branch. It runs 64 transients and a 7-point tuning curve of the band that holds 3.0375 GHz in 2 to 3 CPU minutes a corner (119 s at typical, 156 s at slow, 172 s at fast). Swings are single-ended peak to peak, taken at ``ap``, ``sp`` and ``op``.

===========================================  =======  =======  =======
Figure (``benches/ring.sp``)                 typical  slow     fast
===========================================  =======  =======  =======
f_min_ghz, band 31 at 0.4 V                  1.934    1.633    2.457
f_max_ghz, band 0 at 1.6 V                   4.800    3.859    6.012
overlap_pct, least in 2.5 to 3.5 GHz         9.07     7.44     8.17
Fine range, bands in 2.5 to 3.5 GHz (%)      11.8     10.0     10.3
Band that holds 3.0375 GHz                   13       6        23
vctrl at 3.0375 GHz (V)                      0.873    1.016    0.836
kv_low_mhz_per_v, 0.4 V to 0.6 V             383      205      407
kv_high_mhz_per_v, 1.4 V to 1.6 V            216      260      154
Ring swing at ``op``, 0.4 V (mV)             131      96       144
Ring swing at ``op``, 1.6 V (mV)             327      291      346
Least branch B swing, 2.5 to 3.5 GHz (mV)    335      206      441
VDDA current, that band at 1.0 V (mA)        6.92     5.88     8.00
max_lv_v (V)                                 1.575    1.575    1.570
===========================================  =======  =======  =======

The fine range is the least over the bands that touch 2.5 to 3.5 GHz. ``max_lv_v`` is the largest voltage from any terminal of the thin-oxide devices (the two followers and the band switches) to VSS over the tuning curve. The tuning curve at typical is the curve that a behavioural model of the ring should follow. The VDDA current includes the bias block, the regulator, ``vtoi``, the ring and the ring buffer.

=========  ===============  ==================  ====================  =================
vctrl (V)  Frequency (GHz)  ``op`` swing (mV)   Branch B swing (mV)   VDDA current (mA)
=========  ===============  ==================  ====================  =================
0.4        2.863            131                 370                   5.36
0.6        2.940            163                 396                   5.83
0.8        3.013            194                 411                   6.36
1.0        3.079            227                 421                   6.92
1.2        3.138            259                 428                   7.50
1.4        3.188            294                 435                   8.09
1.6        3.232            327                 439                   8.70
=========  ===============  ==================  ====================  =================

The plot below shows both ends of every band and the tuning curve at each corner. You can redraw it from the logs of the three runs with ``python3 scripts/plot_ring.py doc/ring_tuning.png typical=RUN/run.log slow=RUN/run.log fast=RUN/run.log``.

.. image:: ../ring_tuning.png

``benches/blocks/ring.sp`` runs the same three blocks from an ideal 1.8 V VREG with the bias block in place, at band 12 and 1.0 V. Drift is taken from runs at -40 °C and 125 °C on each corner's process. It takes 13 s to 17 s of CPU time a corner.

===================================  =======  =======  =======
Figure (``benches/blocks/ring.sp``)  typical  slow     fast
===================================  =======  =======  =======
f_ghz                                3.167    2.568    4.011
amp_ring_mv, at ``op``               227      191      240
vreg_ma, ring and ring buffer        6.20     5.24     7.19
ksup_mhz_per_v, VREG 1.80 to 1.85 V  -9.0     -4.4     -13.8
drift_ppm_per_k                      -156     -95      -212
max_lv_v (V)                         1.554    1.542    1.555
===================================  =======  =======  =======

Design failures
---------------

- The sg13_lv_nmos followers on VREG had 1.8 V from drain to bulk, and their gates (the ``itune`` and ``ib_ptat`` pins) reached 1.72 V and 1.64 V. sg13_hv_nmos followers raised the pins to 1.86 V and 2.09 V, which leaves the V-to-I's output mirror no room. The followers are lv again, with their drains fed through a 3.6 kΩ rppd, and the emitter resistors of both mirrors were halved with larger tails (Nx=6 and Nx=4), which brings the pins to 1.2 V to 1.56 V.
- At the fast corner the tuning curve flattens above about 60 µA of ``itune`` (4 MHz/µA at 75 µA against 13 MHz/µA at 25 µA, ideal current source, band 21), so Kv at the top of the span stays near 150 MHz/V. The slow corner needs at least about 35 µA for a 0.25 V swing at the buffer. The ``vtoi`` range (25 µA to 59 µA at slow, 35 µA to 81 µA at fast) runs the opposite way, so no fixed ratio and offset in the ring meets both ends with a 7.5 % fine range.
- With 7 ring periods a run, band 30 at 0.4 V at the fast corner had not started oscillating by the fourth rise of the measure, so the sweep failed. Each run now lasts 9 periods and is measured from the fourth.
- The first tail mirrors were plain npn diodes. At the slow corner the base current of the three tails took about half of ``itune``, the tails ran at half current and the ring did not oscillate at 0.4 V. An NMOS follower now drives the mirror bases.
- With plain rppd loads, the ring drifted by -584 ppm/K at typical, and the PTAT share alone could not correct it, because the frequency moves by only about 0.13 % for 1 % of tail current. A quarter of each load is now rhigh.
- With the first mirrors a PTAT share of 0.45 mA a tail lifted the swing at the slow corner but cut the fine range there to 7.5 % in the bands near 2.5 GHz, and the least overlap fell to 4.8 %. The low-degeneration mirrors leave more fine range at slow (10 %), so the share was raised from 0.3 mA to about 0.4 mA. This took Kv at the bottom of the span at slow from 180 to 205 MHz/V and the ring's swing there from 72 mV to 96 mV.
- Starting the transient from ``.ic`` on the ring nodes made the operating point fail at the fast corner. The benches kick ``op`` with a current pulse instead.
- A single run per band that stepped ``vctrl`` from 0.4 V to 1.6 V read the high end 8 % low. The follower in ``vtoi`` charges its node with 5 µA, so a 1.2 V step takes tens of nanoseconds. Each end of the span now gets its own run.

Open issues
-----------

- Kv in the band that holds 3.0375 GHz falls to 154 MHz/V at the top of the span at the fast corner, below 190 MHz/V. The fine range is still 10.3 % there, and the loop's crossover at that point is about 2 MHz (see the sampler's note), but the curve is not linear. The cause is described under design failures.
- At the slow corner the ring's swing at the bottom of the span is 96 mV at ``op`` and branch B gives 206 mV peak to peak into 100 fF (0.10 V amplitude), against the 0.2 V amplitude wanted at the sampler. With the real sampler as the load the amplitude is about 0.16 V (``benches/blocks/sampler.sp``).
- ``max_lv_v`` is 1.570 V to 1.575 V, which leaves only 25 mV to 30 mV against the 1.6 V limit.
- Raising the PTAT share and the mirror ratio at low current lifted f_min at the fast corner to 2.457 GHz, which leaves 1.7 % against the 2.5 GHz limit.
- The drift at a fixed band and control is -212 ppm/K at the fast corner, over the 200 ppm/K limit. It was -177 ppm/K with the first mirrors and a 0.3 mA PTAT share, so the larger share at low degeneration does not compensate as before.
- With ``vctrl`` at 1.6 V the ring, bias, regulator, ``vtoi`` and ring buffer draw 8.70 mA from VDDA at typical and 10.05 mA at fast.

Not run
-------

No noise analysis, no impulse sensitivity, no mismatch and no extracted netlist were run on the ring. The crossings of process, supply and temperature beyond the three corners were not run. The supply sensitivity was taken with an ideal VREG, so it does not include the regulator.
