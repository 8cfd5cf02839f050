Output buffer
=============

The output buffer is a single CML stage on npn13G2 that drives the ADC clock input (100 Ω differential and 150 fF a side) from ring buffer branch A. It runs from VDDA and draws 6.5 mA at typical.

How it works
------------

An npn13G2 pair (Nx=4 each) takes ``ap`` and ``an`` directly and switches the tail current into two 200 Ω rppd loads to VDDA. The tail is an NMOS mirror of ``ib_out`` at 318:1. Because ``ib_out`` is the bandgap voltage over an rppd in the bias block, the tail scales inversely with rppd and the drop across the collector loads stays constant over process, so the output common mode moves only with VDDA. The external 100 Ω does not track rppd, so the differential swing still falls by about 8% at the slow corner.

With 6.5 mA fully switched, the DC differential swing into the load is about 520 mVppd. The bench shows more than that at 2.5 and 3.5 GHz, most likely because the emitter node of the pair moves at twice the clock frequency and its capacitance adds to the tail current near each peak.

The input of one side loads ``ap`` or ``an`` with about 39 fF (small-signal at balance, wire included), below the 60 fF a side allowed for the ring buffer, so no pre-driver is used. With a 1.5 V input common mode the pair emitters sit between 0.6 V (fast, -40 °C) and 0.73 V (fast, 125 °C), which keeps the tail NMOS, at about 0.3 V of overdrive, in saturation.

Ports
-----

=======  ===========  ==========================================================
Port     Direction    Description
=======  ===========  ==========================================================
VDDA     supply       2.5 V
VSS      supply       ground
ap, an   in           ring buffer branch A, CML near 1.47 V
ib_out   in           20 µA bias, sunk into an NMOS diode (0.65 to 0.77 V)
OUTP     out          CML clock, in phase with ``ap``
OUTN     out          CML clock, in phase with ``an``
=======  ===========  ==========================================================

Results
-------

All figures are schematic, from ``benches/blocks/outbuf.sp``. The bench computes its operating point (seeded near balance with ``.nodeset``), then drives ``ap`` and ``an`` as ring buffer branch A does at its weakest, 158 mVpp a side (its least swing over the bands at the slow corner, from the ring buffer's note), from 1.47 V through 420 Ω, the branch's load resistance. This drive is used at every corner. ``ib_out`` comes from the bias block, and the outputs are loaded with 100 Ω differential and 150 fF a side. The swing is the peak-to-peak differential voltage at the load over the last 4 ns of a 12 ns run, and the supply current is the mean over the same window.

=====================  =========  =========  =========
Figure                 typical    slow       fast
=====================  =========  =========  =========
out_swing_2g5_mvppd    474        383        550
out_swing_3g5_mvppd    464        369        546
in_swing_3g5_mvppd     280        264        292
supply_ma              6.31       5.63       7.07
max_lv_v (V)           0.72       0.82       0.65
=====================  =========  =========  =========

The swing misses the 440 mVppd limit at the slow corner with this drive. The bench takes about 3 s of CPU time at each corner. ``max_lv_v`` is the highest voltage on the nodes of the lv tail mirror, whose sources are at VSS.

Runs at the slow corner outside the project (copies of the circuit in the build folder) show where the swing is lost. With 0.25 V amplitude a side the buffer gives 542 to 566 mVppd, and with 125 mV amplitude 465 mVppd, so the pair is not switched fully by 158 mVpp a side. A tail of 370 units (6.5 mA at slow) gives 405 to 424 mVppd, and input pairs of Nx = 2, 3, 6 and 8 give 302 to 408 mVppd, so neither fixes it alone. Branch A needs about 250 mVpp a side at the slow corner, or the buffer needs a pre-driver.

Design failures
---------------

==================================================  ====================================================
Cause                                               Fix
==================================================  ====================================================
A tail of 325 units drew 6.63 mA at typical in      The tail was cut to 318 units.
switching, above the 6.5 mA budget.
The operating point at typical reported a singular  The bench sets node voltages near the balanced
matrix inside the pair.                             state before the operating point.
Driven with 0.25 V a side, the bench showed 566     Open. The bench now drives at branch A's level,
mVppd at slow, but branch A gives 158 mVpp a side   and a pre-driver or more swing from branch A is
there, and the buffer then gives 369 mVppd.         needed.
==================================================  ====================================================

Not run
-------

The bench drives the buffer from sine sources at branch A's level, not from the ring buffer itself. One run at typical outside the bench, with the project's bias, regulator, V-to-I, ring (band 0, ``vctrl`` at 1.6 V) and ring buffer, gave 552 mVppd at the load at 4.58 GHz from 615 mVppd at ``ap`` and ``an``. Duty-cycle error and the jitter added by the buffer were not measured, and no mismatch run was made.
