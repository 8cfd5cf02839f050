Loop filter
===========

The loop filter is the passive second-order filter of the sub-sampling loop. Its top node ``vctrl`` is the only control voltage of the PLL. The sampler's Gm and the charge pump both work into it, and the V-to-I converter reads it.

How it works
------------

R1 (6 kΩ rppd, 2 µm wide) in series with C1 (35 pF) sets the zero, and C2 (2.5 pF) from ``vctrl`` to VSS sets the pole. C1 is made of four equal cap_cmim squares of 76.4 µm. With the ring's Kv of 190 to 400 MHz/V, the zero sits near 0.76 MHz and the pole near 11 MHz, a factor 3.7 either side of the 3 MHz loop bandwidth.

The preset switch is a transmission gate of sg13_lv devices (NMOS 1 µm, PMOS 2 µm, both at minimum length) with its own sg13g2_inv_1 on VDDD. While ``preset`` is high it ties ``vctrl`` to ``vpre`` (1.0 V), so band search starts from the middle of the filter span. The gate is kept small because its channel charge and leakage land on ``vctrl`` for as long as the loop runs.

Ports
-----

=======  =========  ==========================================================
Port     Direction  Description
=======  =========  ==========================================================
VDDD     supply     1.2 V, for the preset inverter and the PMOS well
VSS      supply     ground
vctrl    inout      filter top node, 0.4 V to 1.6 V
vpre     in         1.0 V preset voltage, loaded only by the preset switch
preset   in         1 connects ``vctrl`` to ``vpre``
=======  =========  ==========================================================

Results
-------

All figures are schematic, from ``benches/blocks/loopfilter.sp``. The bench drives ``vctrl`` with an AC current and extracts R1, C1 and C2 from the impedance at 1 kHz and 1 GHz. The zero and pole follow from those three values. The preset run starts ``vctrl`` and the C1 node at 0.4 V, asserts ``preset`` through a kit buffer at 10 ns and drives ``vpre`` from 1.0 V through 12.5 kΩ, the source resistance of the bias block. The settling time is counted from the preset edge until ``vctrl`` is within 1 mV of 1.0 V. The release step is the change of ``vctrl`` when ``preset`` falls at 7 µs. The area is the cap_cmim plate area plus 10% for spacing, plus 120 µm² for R1 and the switch.

==========================  ========  ========  ========
Figure (schematic)          typical   slow      fast
==========================  ========  ========  ========
r1_kohm (kΩ)                5.92      6.65      5.28
c1_pf (pF)                  34.97     38.47     31.47
c2_pf (pF)                  2.53      2.78      2.28
zero_mhz (MHz)              0.77      0.62      0.96
pole_mhz (MHz)              11.39     9.22      14.17
area_um2 (µm²)              27,620    27,622    27,623
preset_settle_us (µs)       4.86      5.64      4.15
release_step_mv (mV)        0.002     -0.072    0.005
release_charge_fc (fC)      0.07      -2.95     0.18
==========================  ========  ========  ========

The bench takes about 1 s of CPU time a corner. The zero and pole move with rppd and cap_cmim by -19% (slow) to +25% (fast) from typical, and their ratio stays at 14.8 at every corner.

Design notes
------------

Note that the preset settling is set by the 12.5 kΩ source resistance of ``vpre`` in series with R1 and C1, not by the switch. A faster preset needs a stiffer ``vpre``.

The PMOS of the preset gate has its well on VDDD. With ``vctrl`` above 1.2 V its drain junction is forward biased by up to 0.4 V at the top of the span. The leakage that results is far below 1 nA, and 1 nA would move the lock point by less than 0.05 ps, so the well is left on VDDD.

Design failures
---------------

The first bench read the AC impedance with ``meas ... imag()``, which ngspice does not accept. The real and imaginary parts are now taken into vectors before the measure.

Reading R1 at 1 kHz gave 21.7 kΩ at the slow corner, because the junction leakage on ``vctrl`` at 125 °C adds to the real part of a 4 MΩ capacitive impedance. The bench now reads it at 30 kHz, still far below the zero, where the leakage no longer shows.

Not run
-------

No mismatch run was made, and the leakage of the switch at 125 °C with ``vctrl`` at 1.6 V was not measured. The area is an estimate, because the block is not drawn.
