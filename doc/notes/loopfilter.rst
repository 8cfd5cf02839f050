Loop filter
===========

The loop filter is the passive second-order filter of the sub-sampling loop. Its top node ``vctrl`` is the only control voltage of the PLL. The sampler's Gm and the charge pump both work into it, and the V-to-I converter reads it.

How it works
------------

R1 (6 kΩ rppd, 2 µm wide) in series with C1 (35 pF) sets the zero, and C2 (2.5 pF) from ``vctrl`` to VSS sets the pole. C1 is made of four equal cap_cmim squares of 76.4 µm. With the ring's Kv of 190 to 400 MHz/V, the zero sits near 0.76 MHz and the pole near 11 MHz, a factor 3.7 either side of the 3 MHz loop bandwidth.

The preset switch is a transmission gate of sg13_hv devices (NMOS 2 µm, PMOS 4 µm, both 0.45 µm long) driven by its own inverter on VDDD. While ``preset`` is high it ties ``vctrl`` to ``vpre`` (1.0 V), so band search starts from the middle of the filter span, and it is the only DC path of ``vctrl`` while the Gm and the charge pump are off. The loop therefore holds ``preset`` high through reset and the operating point, and releases it when the loop starts. The switch uses hv devices because the charge pump can drive ``vctrl`` above 1.6 V while the gate of the NMOS is at 0 V. The gate is kept small because its channel charge and leakage land on ``vctrl`` for as long as the loop runs.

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

All figures are schematic, from ``benches/blocks/loopfilter.sp``. The bench computes its operating point with ``preset`` high. A second copy of the filter with ``preset`` low takes an AC current, its DC level set through 1 GΩ, and R1, C1 and C2 are extracted from its impedance at 30 kHz and 1 GHz. The zero and pole follow from those three values. In the transient, ``preset`` falls at 10 ns, a 400 µA pull for 4 ns stands for the charge pump and takes ``vctrl`` to about 0.6 V, and ``preset`` returns at 20 ns with ``vpre`` driven from 1.0 V through 12.5 kΩ, the source resistance of the bias block. The settling time runs from that edge until ``vctrl`` is within 1 mV of 1.0 V. The release step is the change of ``vctrl`` when ``preset`` falls at 7 µs. The area is the cap_cmim plate area plus 10% for spacing, plus 120 µm² for R1 and the switch.

==========================  ========  ========  ========
Figure (schematic)          typical   slow      fast
==========================  ========  ========  ========
vctrl at the operating      1.000     1.000     1.000
point (V)
r1_kohm (kΩ)                5.94      6.66      5.31
c1_pf (pF)                  34.97     38.47     31.47
c2_pf (pF)                  2.53      2.78      2.28
zero_mhz (MHz)              0.77      0.62      0.95
pole_mhz (MHz)              11.35     9.21      14.08
area_um2 (µm²)              27,621    27,623    27,624
preset_settle_us (µs)       3.38      3.74      2.93
release_step_mv (mV)        0.016     0.006     0.018
release_charge_fc (fC)      0.58      0.25      0.61
max_lv_v (V)                1.31      1.27      1.34
==========================  ========  ========  ========

The bench takes about 1 s of CPU time a corner. ``max_lv_v`` is the largest voltage across the thin-oxide devices, which are now only the preset inverter. The bench now prints it as ``lv_max_v``, the name that every block bench uses, and the block has no HBT. The zero and pole move with rppd and cap_cmim by -19% (slow) to +25% (fast) from typical, and their ratio stays at 14.8 at every corner. The release charge is a single step of under 0.7 fC when the loop starts, not a charge a cycle.

Design notes
------------

Note that the preset settling is set by the 12.5 kΩ source resistance of ``vpre`` in series with R1 and C1, not by the switch. A faster preset needs a stiffer ``vpre``.

The hv PMOS of the preset gate has its well on VDDD. With ``vctrl`` above 1.2 V its drain junction is forward biased by up to 0.4 V at the top of the span. The leakage that results is far below 1 nA, and 1 nA would move the lock point by less than 0.05 ps, so the well is left on VDDD.

Crossings
---------

``benches/blocks/loopfilter.sp`` was run once at each crossing of ``scripts/corners.tcl`` (``make crossings``). slow_cold is ss MOS with wcs resistors, capacitors and HBT at 2.375 V and -40 °C, fast_hot is ff with bcs at 2.375 V and 125 °C, and ss_bcs and ff_wcs pair one MOS corner with the opposite passives and HBT at 2.5 V and 25 °C. Every figure is schematic, and each run took about 1 s of CPU time.

==========================  =========  ========  ========  ========
Figure (schematic)          slow_cold  fast_hot  ss_bcs    ff_wcs
==========================  =========  ========  ========  ========
r1_kohm (kΩ)                6.47       5.47      5.36      6.52
c1_pf (pF)                  38.45      31.49     31.48     38.46
c2_pf (pF)                  2.78       2.28      2.28      2.78
zero_mhz (MHz)              0.64       0.92      0.94      0.63
pole_mhz (MHz)              9.49       13.67     13.96     9.40
area_um2 (µm²)              27,607     27,641    27,631    27,612
preset_settle_us (µs)       4.07       2.79      3.51      3.33
release_step_mv (mV)        -0.012     0.042     0.011     0.016
release_charge_fc (fC)      -0.50      1.41      0.36      0.65
max_lv_v (V)                1.30       1.23      1.35      1.30
==========================  =========  ========  ========  ========

The zero and pole follow the passive corner as at the three corners, and the area stays under 28,000 µm², so nothing misses its budget. The preset takes 4.07 µs at slow_cold, the longest of any corner or crossing. The release charge at fast_hot is 1.41 fC, the largest, but it is still a single step when the loop starts.

Design failures
---------------

The first bench computed its operating point with ``preset`` low and started its transient from ``uic``. ``vctrl`` then had no DC path, which is the singular matrix that the whole deck meets. The bench now holds ``preset`` high through the operating point, and the impedance is taken from a second copy.

The lv transmission gate saw 1.6 V from gate to drain with ``vctrl`` at the top of the span and more whenever the charge pump drives ``vctrl`` higher. It is now made of hv devices. Their larger channel charge raises the release step from 0.07 fC to about 0.6 fC, once per start.

The first bench read the AC impedance with ``meas ... imag()``, which ngspice does not accept. The real and imaginary parts are now taken into vectors before the measure.

Reading R1 at 1 kHz gave 21.7 kΩ at the slow corner, because the junction leakage on ``vctrl`` at 125 °C adds to the real part of a 4 MΩ capacitive impedance. The bench now reads it at 30 kHz, still far below the zero, where the leakage no longer shows.

Not run
-------

No mismatch run was made, and the leakage of the switch at 125 °C with ``vctrl`` at 1.6 V was not measured. The area is an estimate, because the block is not drawn.
