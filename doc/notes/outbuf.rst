Output buffer
=============

The output buffer is a single CML stage on npn13G2 that drives the ADC clock input (100 Ω differential and 150 fF a side) from ring buffer branch A. It runs from VDDA and draws 6.5 mA at typical.

How it works
------------

An npn13G2 pair (Nx=4 each) takes ``ap`` and ``an`` directly and switches the tail current into two 200 Ω rppd loads, which hang from VDDA through a common 20 Ω. The tail is an NMOS mirror of ``ib_out`` at 318:1. Because ``ib_out`` is the bandgap voltage over an rppd in the bias block, the tail scales inversely with rppd and the drop across the collector loads stays constant over process, so the output common mode moves only with VDDA. The external 100 Ω does not track rppd, so the differential swing still falls by about 8% at the slow corner.

With 6.5 mA fully switched, the DC differential swing into the load is about 520 mVppd. At typical and fast the bench shows more than that at 3.5 GHz, most likely because the emitter node of the pair moves at twice the clock frequency and its capacitance adds to the tail current near each peak.

The input of one side loads ``ap`` or ``an`` with about 39 fF (small-signal at balance, wire included), below the 60 fF a side allowed for the ring buffer, so no pre-driver is used. With branch A at 1.48 V to 1.53 V the pair emitters sit at 0.58 V (fast) to 0.74 V (slow) at the operating point, which keeps the tail NMOS in saturation.

Device ratings
--------------

The off side of the pair has its collector at the high output level and its emitter at the tail, about 0.58 V at fast. Its collector peaked 1.64 V above the tail at the fast corner with the loads tied straight to VDDA, over the npn13G2's 1.6 V. The common 20 Ω lowers both outputs by about 0.14 V and leaves the swing alone, because the total current through it does not change. An npn13G2v pair (Nx=4, le = 1.0 µm) was tried instead and loaded branch A so heavily that its swing fell from 554 mVpp to 93 mVpp a side at fast.

A series drop protects the pair only while the tail runs. Before the bias fires, VREG and the ring buffer are off, ``ap`` and ``an`` sit at 0 V and both outputs at VDDA. A divider of two 357 kΩ rhigh resistors then holds the tail at half of VDDA, and a 0.45 pF cap_cmim in series with 250 Ω makes it follow a 1 ns ramp of VDDA. The capacitor lifts the tail to about 0.55 of the ramp at slow and more at fast, which keeps both the pair's collector-emitter voltage and the tail itself (the mirror's drain and the pair's reverse VBE) within 1.6 V. The tail mirror is lv, and the divider keeps its drain within 1.6 V in the same state. In operation the divider adds about 4 µA to the tail.

Ports
-----

=======  ===========  ==========================================================
Port     Direction    Description
=======  ===========  ==========================================================
VDDA     supply       2.5 V
VSS      supply       ground
ap, an   in           ring buffer branch A, CML near 1.5 V
ib_out   in           20 µA bias, sunk into an NMOS diode (0.65 to 0.77 V)
OUTP     out          CML clock, in phase with ``ap``
OUTN     out          CML clock, in phase with ``an``
=======  ===========  ==========================================================

Results
-------

All figures are schematic, from ``benches/blocks/outbuf.sp``. The bench drives each buffer from the real ring buffer, fed as the sampler bench feeds it: a sine on 1.68 V through 333 Ω (the ring's load resistance) at the amplitude that ``benches/ring.sp`` gives at ``op`` at the same corner. Three channels run side by side: 3.5 GHz and 3.0375 GHz with the ring at the bottom of the span (its weakest swing), and 3.5 GHz at the top of the span. The ring's swing is taken from the band that holds 3.0375 GHz in all three. Branch A of each ring buffer carries the real prescaler as its second load (divide by 4, its clock output into four kit flip-flops, reset released at 1 ns) and branch B a 100 fF cap_cmim a side. Each channel has its own bias block for ``ib_rbuf``, ``ib_pre`` and ``ib_out``, and the outputs are loaded with 100 Ω differential and 150 fF a side. The bench computes its operating point with the prescaler in reset. The swing is the peak-to-peak differential voltage at the load over the last 4 ns of a 12 ns run, and the currents are means over the same window. A second run starts from unpowered rails, raises VDDD in 1 ns, holds the bias, VREG and the ring buffers off, and ramps the output buffers' VDDA in 1 ns at 5 ns. Every column comes from the final circuit.

================================  ===========  ===========  ===========
Figure                            typical      slow         fast
================================  ===========  ===========  ===========
op_converged                      1            1            1
out_swing_3g5_low_mvppd           609          465          689
out_swing_3g04_low_mvppd          609          480          687
out_swing_3g5_high_mvppd          613          537          678
out_swing_mvppd (least)           609          465          678
branch_a_3g5_low_mvpp (a side)    406          201          544
supply_ma (output buffer)         6.45         5.69         7.32
tail at op (V)                    0.637        0.738        0.575
tail in the ramp, largest (V)     1.43         1.37         1.46
``vce_max_v`` (V)                 1.44         1.57         1.49
``vbe_rev_max_v`` (V)             1.43         1.37         1.46
``lv_max_v`` (V)                  1.43         1.37         1.46
================================  ===========  ===========  ===========

``vce_max_v`` and ``vbe_rev_max_v`` are the largest collector-emitter and reverse base-emitter voltage of the three buffers' npn13G2 pairs, and ``lv_max_v`` is the largest voltage between any two terminals of their tail mirrors, each at the device pins over every run of the bench. They no longer include the ring buffer's follower, which belongs to that block. At fast the pair peaks at 1.46 V in operation, against 1.64 V without the common 20 Ω. The pair's largest figure at slow, 1.57 V, comes from the ramp, where the outputs follow VDDA and the tail follows only part of it. The tail's own peak in the ramp sets both ``vbe_rev_max_v`` and ``lv_max_v``. The least swing is at the slow corner at 3.5 GHz with the ring at the bottom of the span. The output buffer draws 6.44 mA at typical, inside its 6.5 mA, and its tail falls with rppd to 5.68 mA at slow. That fall and the fixed external 100 Ω limit the swing at slow to about 464 mVppd by calculation, even with the pair fully switched.

Crossings
---------

``benches/blocks/outbuf.sp`` was run once at each crossing of ``scripts/corners.tcl`` (``make crossings``). slow_cold is ss MOS with wcs resistors, capacitors and HBT at 2.375 V, 1.14 V and -40 °C, fast_hot is ff with bcs at the same supplies and 125 °C, and ss_bcs and ff_wcs pair one MOS corner with the opposite passives and HBT at 2.5 V, 1.2 V and 25 °C. Every figure is schematic. These runs were made with the earlier 0.9 pF hold-up capacitor and before the ramp run had its own supply sequence, and they were not run again. The bench picks the ring's amplitude from the supply, so slow_cold and fast_hot ran with the slow corner's amplitude and the other two with the typical one. ``benches/ring.sp`` at the crossings gives 75 mV and 180 mV at slow_cold (the bench's drive is smaller, so the swing below is pessimistic there), 45 mV and 138 mV at fast_hot (6% below the drive), and within 5% of the drive at ss_bcs and ff_wcs.

==================================  =========  ========  ========  ========
Figure                              slow_cold  fast_hot  ss_bcs    ff_wcs
==================================  =========  ========  ========  ========
op_converged                        1          1         1         1
out_swing_3g5_low_mvppd             555        578       659       555
out_swing_3g04_low_mvppd            558        582       657       557
out_swing_3g5_high_mvppd            591        628       670       574
branch_a_3g5_low_mvpp (a side)      338        270       453       357
branch_a_3g04_low_mvpp (a side)     372        293       481       392
branch_a_3g5_high_mvpp (a side)     535        465       568       487
branch A common mode at op (V)      1.474      1.542     1.505     1.497
supply_ma (output buffer)           5.85       6.93      7.11      5.90
ringbuf_vreg_ma                     2.07       1.94      2.25      1.91
max_lv_v (V)                        **1.616**  1.562     1.533     1.509
CPU time (s)                        159        90        90        100
==================================  =========  ========  ========  ========

The least swing is 555 mVppd, above 440 mVppd at every crossing. ``max_lv_v`` misses at slow_cold: the gate of the ring buffer's thin-oxide follower (``ib_rbuf``) reaches 1.616 V, over 1.6 V, as in the ring's own bench there. The output buffer's current follows rppd and reaches 7.11 mA at ss_bcs, which is outside typical and has no budget of its own.

Design failures
---------------

==================================================  ====================================================
Cause                                               Fix
==================================================  ====================================================
A tail of 325 units drew 6.63 mA at typical in      The tail was cut to 318 units.
switching, above the 6.5 mA budget.
The operating point at typical reported a singular  The bench set node voltages near the balanced
matrix inside the pair (sine-driven bench).         state before the operating point. The bench now
                                                    runs from the ring buffer and needs no nodeset.
Driven by sines at branch A's weakest level (158    The bench now drives the buffer from the ring
mVpp a side at slow through 420 Ω), the buffer      buffer with the prescaler on branch A, which gave
gave 369 mVppd at slow.                             433 mVppd at slow. Branch A's loads were then
                                                    raised from 420 Ω to 600 Ω (see the ring buffer's
                                                    note), which gives 459 mVppd.
In a copy of the ring buffer at slow, a larger      Raising the load resistance, not the current, is
branch A tail (Nx=8) with 364 Ω loads gave 426      what lifts branch A's swing at 3.5 GHz.
mVppd against 433, because the degenerated mirror
gave only 2% more current.
The loads tied straight to VDDA put 1.64 V      A common 20 Ω lowers both outputs by about 0.14 V.
across the off side of the pair at fast (peak over  An npn13G2v pair (Nx=4, le = 1.0 µm) took branch A
the run).                                           from 554 mVpp to 93 mVpp a side at fast.
A 0.29 pF tail hold-up capacitor straight on the    The capacitor now sits behind a series rppd, and it
tail raised the swing at fast from 687 to 752 to    is 0.9 pF, because the pair's input capacitance to
781 mVppd, and with 0.45 pF behind 500 Ω the tail   the grounded bases doubles the tail node.
followed only a third of a 1 ns ramp (1.598 V on
the pair at slow).
With 0.9 pF the tail rose to 1.87 V in the ramp at  The capacitor is 0.45 pF, which leaves 1.37 V on
fast (1.81 V at typical), over 1.6 V on the tail    the tail and 1.57 V on the pair at slow. 0.3 pF
mirror and as reverse VBE on the pair.              left the pair at 1.66 V at slow.
With VDDD alone up, the ramp run's starting         The ramp run now starts with every rail at 0 V and
operating point did not converge at fast.           raises VDDD first.
==================================================  ====================================================

Not run
-------

The ring's swing at 3.5 GHz is taken from the band that holds 3.0375 GHz, not from the band that holds 3.5 GHz. Duty-cycle error and the jitter added by the buffer were not measured, and no mismatch run was made.
