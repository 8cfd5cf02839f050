Bias
====

The bias block is a current-mode bandgap on npn13G2 that supplies the reference voltage ``vbg``, the preset voltage ``vpre`` and the bias currents of every other block. It runs from VDDA alone and draws about 0.41 mA at typical.

How it works
------------

Two diode-connected npn13G2 devices (Q1 at Nx=1, Q2 at Nx=8 behind R1) each sit in parallel with an equal rppd resistor R3. An error amplifier with a PMOS input pair holds both tops at the same voltage by driving an NMOS that sinks the master current of the PMOS mirror. The current in each branch is then VBE/R3 plus the PTAT current ΔVBE/R1 (about 13.7 µA and 6.4 µA at typical). Because both terms are divided by rppd, every output current follows rppd over process and temperature. This is intended, since the CML loads that consume these currents are also rppd.

``vbg`` is one mirror copy into an rppd of the same kind (60 kΩ), so the rppd spread cancels. R3/R1 was set for a flat ``vbg``, which leaves the currents with the temperature coefficient of rppd (about -170 ppm/K). ``vbg`` is filtered by 20 kΩ and 2 pF and must only drive MOS gates. ``vpre`` is four copies (80 µA) into 12.5 kΩ, so the 37.5 pF loop filter behind the preset switch charges with a time constant near 0.5 µs.

Every output is a cascoded PMOS copy (sg13_hv_pmos). The outputs stay within 0.2% of their value for pin voltages from 0.4 V to 1.5 V at the slow corner. ``ib_ptat`` is mirrored from a copy of Q2 (Nx=10) at a ratio of 5:2, so it is 20 µA at 27 °C and proportional to absolute temperature.

Start-up
--------

The core has a second stable state near 12 µA in which neither diode conducts and both tops sit at I·R3. The start-up therefore senses the copy of Q2, which carries nothing in that state. While the copy is dead, a weak PMOS lifts the gate of the master driver, and it lets go once Q2 conducts. The sense node carries 200 fF so that the release is not abrupt. The core reaches full current once VDDA is above about 1.8 V at typical.

Ports
-----

=========  ===========  =====================================================
Port       Direction    Description
=========  ===========  =====================================================
VDDA       supply       2.5 V
VSS        supply       ground
vbg        out          1.20 V bandgap voltage, RC-filtered, gate loads only
vpre       out          1.0 V preset for the loop filter, 12.5 kΩ source
ib_reg     out          20 µA into the regulator
ib_vtoi    out          20 µA into the V-to-I converter
ib_ptat    out          20 µA at 27 °C, PTAT, into the ring
ib_rbuf    out          20 µA into the ring buffer
ib_ref     out          20 µA into the reference buffer
ib_dtc     out          20 µA into the DTC
ib_gm      out          20 µA into the sampler transconductor
ib_pre     out          20 µA into the prescaler
ib_cp      out          20 µA into the charge pump
ib_out     out          20 µA into the output buffer
=========  ===========  =====================================================

Each current output must be sunk into a diode-connected device to VSS whose pin sits between 0.6 V and 1.5 V.

Results
-------

All figures are schematic, from ``benches/blocks/bias.sp``. The bench ramps VDDA from 0 V to its corner value in 10 µs, loads the ten outputs with NMOS or npn13G2 diodes, loads ``vbg`` with a PMOS gate and loads ``vpre`` with the loop filter behind a closed preset switch. A ready time is the moment, counted from the start of the ramp, after which the signal stays within 1% of its final value. A settling time is the ready time minus the 10 µs ramp, so a negative value means that the signal had settled before VDDA reached its final value. The supply rejection is the AC ratio from VDDA to ``vbg`` at the corner voltage, and the current ripple is that of ``ib_out`` per volt on VDDA.

=========================  ==========  =========  =========
Figure                     typical     slow       fast
=========================  ==========  =========  =========
vbg_v (V)                  1.1999      1.2085     1.1937
vpre_v (V)                 1.003       1.009      0.999
idd_ma (mA)                0.414       0.380      0.456
ib_reg_ua and the others   20.10       18.03      22.42
ib_ptat_ua                 19.85       23.98      17.19
vbg_ready_us               7.27        8.04       6.71
ib_out_ready_us            6.49        7.05       6.01
vpre_ready_us              8.41        9.56       7.20
vbg_settle_us              -2.73       -1.96      -3.29
ib_out_settle_us           -3.51       -2.95      -3.99
vpre_settle_us             -1.59       -0.44      -2.80
vbg_psrr_1mhz_db           37.8        34.5       39.6
vbg_psrr_10mhz_db          29.3        31.1       27.5
ib_out_ua_per_v_10mhz      3.07        2.57       3.62
=========================  ==========  =========  =========

``vbg`` stays within 0.8% of 1.20 V at the three corners and at the two crossings below. The constant currents spread from -10% to +12% with rppd, as expected from bandgap over rppd. The bench takes about 3 s of CPU time at each corner.

The same deck was also run at two crossings of the specification ranges, with the header of the slow or fast corner edited for temperature and supply:

========================================  ========  ========  ===========  ===========  ==============
Crossing                                  vbg_v     vpre_v    ib_reg_ua    ib_ptat_ua   vbg_ready_us
========================================  ========  ========  ===========  ===========  ==============
slow models, -40 °C, VDDA 2.375 V          1.2034    1.006     18.50        14.04        7.05
fast models, 125 °C, VDDA 2.375 V          1.1912    0.996     21.72        29.42        8.07
========================================  ========  ========  ===========  ===========  ==============

Design failures
---------------

=================================================  ================================================================
Cause                                              Fix
=================================================  ================================================================
The first start-up pulled the mirror gate down,    The start-up lifts the driver gate instead, which brings the
but the cascode bias stayed high and held every    cascode bias and the mirror up together.
branch off.
The start-up released at 11 µA on total current,   The start-up senses the copy of Q2 instead of the total current.
and at -40 °C the core stayed in the state where
neither diode conducts (fast bench, 12 µA out).
The fast bench stopped with a time step too small  Wire loads of 50 fF were added on every output pin.
while the output nodes were floating.
At slow models and -40 °C the start-up sense node  A 200 fF cap_cmim on the sense node slows the release.
jumped within picoseconds and the transient
stopped with a time step too small.
The first ratio of R1 to R3 gave 8% of ``vbg``     R1 and R3 were rescaled for a flat ``vbg``.
drift from -40 °C to 125 °C.
=================================================  ================================================================

Not run
-------

No mismatch or Monte Carlo run was made, so the offset of the error amplifier and the spread of ``vbg`` from device mismatch are not known. Noise of ``vbg`` and of the currents was not simulated.
