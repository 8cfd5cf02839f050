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
ap, an   in           ring buffer branch A, CML about 1.5 V common mode, 0.25 V a side
ib_out   in           20 µA bias, sunk into an NMOS diode (0.65 to 0.77 V)
OUTP     out          CML clock, in phase with ``ap``
OUTN     out          CML clock, in phase with ``an``
=======  ===========  ==========================================================

Results
-------

All figures are schematic, from ``benches/blocks/outbuf.sp``. The bench drives ``ap`` and ``an`` with 0.25 V sines at 1.5 V common mode through 150 Ω each, takes ``ib_out`` from the bias block, and loads the outputs with 100 Ω differential and 150 fF a side. The swing is the peak-to-peak differential voltage at the load over the last 4 ns of a 12 ns run, and the supply current is the mean over the same window.

=====================  =========  =========  =========
Figure                 typical    slow       fast
=====================  =========  =========  =========
out_swing_2g5_mvppd    590        542        638
out_swing_3g5_mvppd    614        566        661
in_swing_3g5_mvppd     997        992        999
supply_ma              6.49       5.76       7.30
out_cm_v (V)           1.85       1.74       1.97
=====================  =========  =========  =========

The swing is above the 440 mVppd limit at every corner, with 126 mV of margin at the slow corner. The supply current follows the rppd spread of ``ib_out``. The bench takes about 6 s of CPU time at each corner.

The same deck was also run at two crossings of the specification ranges, with the header of the slow or fast corner edited for temperature and supply:

=====================================  ====================  ====================  =========
Crossing                               out_swing_2g5_mvppd   out_swing_3g5_mvppd   supply_ma
=====================================  ====================  ====================  =========
slow models, -40 °C, VDDA 2.375 V      558                   583                   5.95
fast models, 125 °C, VDDA 2.375 V      616                   640                   6.99
=====================================  ====================  ====================  =========

Design failures
---------------

==================================================  ====================================================
Cause                                               Fix
==================================================  ====================================================
A tail of 325 units drew 6.63 mA at typical in      The tail was cut to 318 units.
switching, above the 6.5 mA budget.
The operating point at typical reported a singular  The bench sets node voltages near the balanced
matrix inside the pair.                             state before the operating point.
==================================================  ====================================================

Not run
-------

The bench drives the buffer from sine sources, not from the ring buffer. One run at typical outside the bench, with the project's bias, regulator, V-to-I, ring (band 0, ``vctrl`` at 1.6 V) and ring buffer, gave 552 mVppd at the load at 4.58 GHz from 615 mVppd at ``ap`` and ``an``. Duty-cycle error and the jitter added by the buffer were not measured, and no mismatch run was made.
