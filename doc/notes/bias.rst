Bias
====

The bias block is a current-mode bandgap on npn13G2 that supplies the reference voltage ``vbg``, the preset voltage ``vpre`` and the bias currents of every other block. It runs from VDDA alone and draws about 0.41 mA at typical.

How it works
------------

Two diode-connected npn13G2 devices (Q1 at Nx=1, Q2 at Nx=8 behind R1) each sit in parallel with an equal rppd resistor R3. An error amplifier with a PMOS input pair holds both tops at the same voltage by driving an NMOS that sinks the master current of the PMOS mirror. The current in each branch is then VBE/R3 plus the PTAT current ΔVBE/R1 (about 13.7 µA and 6.4 µA at typical). Because both terms are divided by rppd, every output current follows rppd over process and temperature. This is intended, since the CML loads that consume these currents are also rppd.

``vbg`` is one mirror copy into an rppd of the same kind (60 kΩ), so the rppd spread cancels. R3/R1 was set for a flat ``vbg``, which leaves the currents with the temperature coefficient of rppd (about -170 ppm/K). ``vbg`` is filtered by 20 kΩ and 2 pF and must only drive MOS gates. ``vpre`` is four copies (80 µA) into 12.5 kΩ, so the 37.5 pF loop filter behind the preset switch charges with a time constant near 0.5 µs.

Every output is a cascoded PMOS copy (sg13_hv_pmos). ``ib_ptat`` is mirrored from a copy of Q2 (Nx=10) at a ratio of 5:2, so it is 20 µA at 27 °C and proportional to absolute temperature.

Supply rejection
----------------

Every output, the ``vbg`` tap and the ``vpre`` tap hang on filtered copies of the mirror gate lines (``pgf``, ``ptgf`` and the cascode line ``pcf``). Each line is an RC ladder of rhigh and cap_cmim whose capacitors go to VDDA, not to VSS, so that at 10 MHz the gate follows VDDA and the gate-source voltage of each output stays still. The main gate lines ``pg`` and ``ptg`` have two sections of 100 kΩ and 1 pF, and the cascode line one. No DC current flows in the ladders, so they do not move the outputs.

All outputs count, not only the ones that feed the ring. ``ib_reg`` sets the tail of the regulator's error amplifier, and its ripple reaches VREG through that amplifier, so an unfiltered ``ib_reg`` alone put 3.3 mV of ripple on VREG at typical (see the design review).

The cascode bias diode has a W/L of 3/2, so that the PTAT output keeps its cascode in saturation with the ring's ``ib_ptat`` pin at 1.40 V at the slow corner. With the first W/L of 1/2 the cascode sat in triode there, and the PTAT output lost most of the rejection that the filters give.

Start-up
--------

The core has a second stable state near 12 µA in which neither diode conducts and both tops sit at I·R3. The start-up therefore senses the copy of Q2, which carries nothing in that state. While the copy is dead, a PMOS (2 µm by 1 µm) lifts the gate of the master driver, and it lets go once Q2 conducts. The sense node ``su`` carries 200 fF so that the release is not abrupt. The core reaches full current once VDDA is above about 1.8 V at typical.

The start-up acts on any ramp of VDDA, including a step from zero. On a fast ramp the core is conducting within 110 ns at every corner, and the gate-line filters would then take about 3 µs more to follow it. To avoid that wait, NMOS switches short every filter resistor while the start-up is active. Their gate ``sn`` is the inverse of ``su`` delayed by 400 kΩ and 2 pF, so the switches open about 0.8 µs after the start-up has let go, when the core has settled. In normal operation ``sn`` is at VSS and the switches are off.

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

All figures are schematic, from ``benches/blocks/bias.sp`` unless named otherwise. The bench ramps VDDA from 0 V to its corner value in 10 µs, loads the ten outputs with NMOS or npn13G2 diodes, loads ``vbg`` with a PMOS gate and loads ``vpre`` with the loop filter behind a closed preset switch. A ready time is the moment, counted from the start of the ramp, after which the signal stays within 1% of its final value. A settling time is the ready time minus the 10 µs ramp, so a negative value means that the signal had settled before VDDA reached its final value. The supply rejection is the AC ratio from VDDA to ``vbg`` at the corner voltage, and the current ripple is that of ``ib_out`` per volt on VDDA.

=========================  ==========  =========  =========
Figure                     typical     slow       fast
=========================  ==========  =========  =========
vbg_v (V)                  1.1998      1.2084     aborted
vpre_v (V)                 1.003       1.009      aborted
idd_ma (mA)                0.415       0.381      aborted
ib_reg_ua and the others   20.10       18.03      aborted
ib_ptat_ua                 19.85       23.98      aborted
vbg_ready_us               9.17        9.97       aborted
vbg_settle_us              -0.83       -0.03      aborted
ib_out_settle_us           -0.99       -0.29      aborted
vpre_settle_us             -0.24       0.22       aborted
vbg_psrr_1mhz_db           32.3        32.6       33.2
vbg_psrr_10mhz_db          34.4        34.9       33.6
ib_out_ua_per_v_10mhz      0.46        0.39       0.02
max_lv_v (V)               1.20        1.14       1.26
=========================  ==========  =========  =========

At the fast corner the transient stops with a time step too small at 5.34 µs (VDDA at 1.39 V), where the start-up lets go, with a VBIC device of the testbench's output diodes reporting a NaN temperature. The AC figures of that column come from the operating point at the corner voltage, which converges. The same ramp of the same bias passes in ``benches/blocks/railramp.sp`` at the fast corner, where the outputs are loaded by the regulator and the ring. The bypass of the ``ptg`` ladder triggers it: without that bypass the bench passes (``vbg_v`` 1.1937 V, ``ib_ptat_ua`` 17.20), but then the 1 ns and 100 ns ramps of ``railramp.sp`` stop in the same way at the fast corner. The settling times are later than before by about 1 µs because of the gate-line filters, and every one is still before or within 0.25 µs of the end of the 10 µs ramp. The bench takes about 1.5 s of CPU time at each corner.

The start-up is measured in ``benches/blocks/railramp.sp`` (see the regulator note for the whole table). ``startup_fire`` is the moment at which ``su`` crosses half of VDDA, counted from the moment both rails are within 5% of nominal. ``vbg_settle`` is the moment after which ``vbg`` stays within 1% of its final value, counted the same way.

=========================  ==========  =========  =========
Figure                     typical     slow       fast
=========================  ==========  =========  =========
startup_fire_1ns_ns        67          110        43
startup_fire_100ns_ns      46          87         21
vbg_settle_1ns_us          1.45        1.56       0.73
vbg_settle_100ns_us        1.43        1.53       0.72
vbg_settle_10us_us         -0.34       0.44       -1.21
=========================  ==========  =========  =========

The start-up fires within 110 ns on every ramp and corner. ``vbg`` then waits for the bypass to open and for the ladders, so it is within 1% about 1.5 µs after the rails, inside the 2 µs that the start sequence allows.

The same deck was also run at two crossings of the specification ranges, with the header of the slow or fast corner edited for temperature and supply, before the gate-line filters were added. These runs were not repeated:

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
This note and ``doc/design_failures.rst`` said     The runs that were judged ended 80 to 100 ns after the ramp.
that the bandgap does not start from a zero state  The bandgap did start, slowly: ``vbg`` was within 1% after 0.92
on a ramp of 100 ns or less. That was wrong.       to 0.99 µs, because the start-up PMOS (1 µm by 4 µm) charged
                                                   the 2 pF amplifier capacitor with a few µA. It is now 2 µm by
                                                   1 µm, and the start-up fires within 110 ns.
10 mV of ripple at 10 MHz on VDDA moved the ring   Every output gate line is filtered to VDDA (see Supply
by 11.4 ps pk-pk through the bias alone at         rejection).
typical, mostly through ``ib_ptat`` (17.7 µA/V)
and ``ib_reg`` (3.3 mV on VREG),
as the design review records.
The filter ladders delayed every output by about   NMOS switches short the ladders while the start-up is active.
3 µs after a fast ramp (``vbg`` within 1% after
3.0 µs, ``railramp.sp``, typical).
PMOS bypass switches turned off long before the    The switches are NMOS, driven by an inverter from the delayed
start-up had let go, because the gate lines sit    start-up node.
1.2 V to 1.6 V below VDDA.
With 1 pF on the bypass delay the switches opened  The delay capacitor is 2 pF, and ``vbg`` is within 1% after
at 0.5 µs, while the core still overshot, and      about 1.5 µs.
``vbg`` read 1.38 V at 0.6 µs.
At the slow corner the PTAT output cascode sat     The cascode bias diode was widened from 2 µm to 3 µm.
in triode with the ring's pin at 1.40 V, and
``ib_ptat`` kept most of its ripple.
A start-up PMOS of 4 µm by 1 µm overshot at the    The start-up PMOS is 2 µm by 1 µm.
fast corner: the core fell back into its false
state after the release, the start-up fired
again, and a 1 ns ramp stopped with a time step
too small at 243 ns.
At the fast corner the 10 µs ramp of ``bias.sp``   Open. Without the bypass of the ``ptg`` ladder ``bias.sp``
stops with a time step too small at 5.34 µs        passes, but the 1 ns and 100 ns ramps of ``railramp.sp`` then
(VDDA 1.39 V), where the start-up lets go.         stop at the fast corner, so the bypass was kept.
=================================================  ================================================================

Not run
-------

No mismatch or Monte Carlo run was made, so the offset of the error amplifier and the spread of ``vbg`` from device mismatch are not known. Noise of ``vbg`` and of the currents was not simulated. The fast-corner failure of the 10 µs ramp on ``bias.sp`` is open.
