Ring buffer
===========

The ring buffer takes one stage output of the ring (``ip``/``in``) and drives two separate CML branches from VREG. Branch A (``ap``/``an``) feeds the prescaler and the output buffer. Branch B (``sp``/``sn``) feeds the sampler alone, so the hold capacitor that the sampler switches every reference cycle never loads the output path. Each branch is an npn13G2 pair (Nx=1) with rppd loads and an npn13G2 tail (Nx=7) of about 1.05 mA, so the buffer draws 2.1 mA from VREG in all.

How it works
------------

The input pair is driven directly from the ring output, whose common mode is near 1.68 V. On branch A the loads (about 600 Ω) hang straight from VREG, and their own drop sets the output common mode at 1.48 V to 1.53 V for the DC-coupled prescaler and output buffer. Their value is set by the swing at 3.5 GHz at the slow corner with the ring at the bottom of the span, which is where the output buffer has the least drive. Branch B has 500 Ω loads, also straight from VREG, and its common mode does not matter because the sampler is AC-coupled. The larger branch A loads raise the Miller capacitance that the branch's pair puts on the ring, but ``benches/blocks/sampler.sp`` at the slow corner gave the same Kd with the earlier loads to within 0.4% (1.097 µA/rad against 1.093 µA/rad at the bottom of the span).

The tails mirror ``ib_rbuf`` (20 µA) at a ratio of about 50. The mirror input is an npn13G2 diode with a 7.5 kΩ emitter resistor, and the tails are Nx=7 so that the area ratio makes up for the low degeneration. A 16 µm sg13_lv_nmos follower supplies the base current of the two tails, because at the slow corner that base current would otherwise take a large part of the 20 µA reference. The follower's drain ``dh`` is fed from VREG through about 7.3 kΩ of rppd, so that it stays below 1.6 V, and the low emitter drop and the wide follower keep the ``ib_rbuf`` pin below 1.53 V. Both limits are for the thin-oxide follower. A 100 fF cap_cmim holds ``dh`` near its DC level, because the pairs' common emitters move at twice the ring frequency and kick it up by about 55 mV at fast_hot.

The bias can deliver ``ib_rbuf`` before the regulator has brought VREG up. The follower then has no drain supply, and the pin would rise to VDDA (2.51 V at typical), above the limits of the follower's gate and of the diode's VCE. An sg13_lv_pmos clamp from the pin to VSS, with its gate on ``dh`` and its n-well on the pin, sinks the pin current while ``dh`` is low, so the pin stays near one threshold above ``dh``. Once VREG is up, ``dh`` sits above the pin and the clamp carries less than 1 pA (operating points at slow_cold and fast_hot).

The other two ring stages carry a dummy copy of the buffer's input devices inside the ring, so all three stages see the same load.

Ports
-----

=========  ==========  =====================================================
Port       Direction   Description
=========  ==========  =====================================================
VREG       supply      1.8 V from the regulator
VSS        supply      ground
ip, in     in          ring stage output, common mode about 1.65 V
ib_rbuf    in          20 µA bias, sunk into the buffer's own npn diode
ap, an     out         branch A, to the prescaler and the output buffer
sp, sn     out         branch B, to the sampler only
=========  ==========  =====================================================

Results
-------

The figures are schematic. The first table comes from ``benches/ring.sp`` (ring, bias, regulator, ``vtoi`` and ring buffer, each branch loaded with a 100 fF cap_cmim a side), run with ``scripts/blocksim.tcl`` at each corner. Swing is single-ended peak to peak.

===================================================  =======  ====  ====
Figure (``benches/ring.sp``)                         typical  slow  fast
===================================================  =======  ====  ====
Least branch A swing, 2.5 to 3.5 GHz (mV)            376      253   485
Least branch B swing, 2.5 to 3.5 GHz (mV)            353      241   446
Branch B swing, band holding 3.0375 GHz, 0.4 V (mV)  388      262   479
Branch B swing, band holding 3.0375 GHz, 1.6 V (mV)  438      338   523
===================================================  =======  ====  ====

The second comes from ``benches/blocks/ring.sp`` (ideal 1.8 V VREG, band 12) at the corners and the crossings of ``scripts/corners.tcl``. Its device maxima, which include the ring buffer's follower, clamp and npn13G2 devices, are in the ring's note.

=======================================  =======  =====  =====  =========  ========  ======  ======  =============
Figure (``benches/blocks/ring.sp``)      typical  slow   fast   slow_cold  fast_hot  ss_bcs  ff_wcs  fast_hot_high
=======================================  =======  =====  =====  =========  ========  ======  ======  =============
Branch A swing, band 12 at 1.0 V (mV)    446      369    484    508        352       434     456     354
Branch B swing, band 12 at 1.0 V (mV)    414      342    450    469        328       404     422     330
Branch A common mode (V)                 1.505    1.537  1.483  1.486      1.546     1.507   1.508   1.546
VREG current, ring and ring buffer (mA)  6.45     5.55   7.40   6.20       6.62      7.08    5.94    6.67
=======================================  =======  =====  =====  =========  ========  ======  ======  =============

``benches/blocks/outbuf.sp`` runs the ring buffer fed from a sine through 333 Ω at the ring's swing at ``op``, with the real prescaler and output buffer on branch A and 100 fF a side on branch B. Its figures below were taken before the follower was widened and the clamp added, and were not run again. The tail currents did not change (1.0 mA each at typical).

==========================================================  =======  ======  ======
Figure (``benches/blocks/outbuf.sp``)                       typical  slow    fast
==========================================================  =======  ======  ======
Branch A swing, 3.5 GHz, ring at 0.4 V (mV)                 405      199     543
Branch A swing, 3.0375 GHz, ring at 0.4 V (mV)              437      222     571
Branch A swing, 3.5 GHz, ring at 1.6 V (mV)                 530      385     635
Branch A common mode at op (V)                              1.502    1.530   1.480
VREG current of the ring buffer (mA)                        2.06     1.66    2.46
==========================================================  =======  ======  ======

The VREG current did not change with the new loads, because the tails are the same.

With the real sampler and comparator as its load, branch B gives 0.17 V to 0.25 V amplitude a side over the corners and the span (``benches/blocks/sampler.sp``, where the ring is replaced by a sine through 333 Ω). At the slow corner with ``vctrl`` at 0.4 V this is below the 0.2 V wanted at the sampler.

The swing is lowest at the slow corner with ``vctrl`` at 0.4 V. The ring's own swing is small there (96 mV at ``op``), so the input pairs are not fully switched. This is described in the ring's note.

Crossings
---------

The block bench at the crossings is in the second table of the results. The rows below come from ``benches/blocks/outbuf.sp`` (real prescaler and output buffer on branch A) and were taken before the follower was widened and the clamp added. They were not run again.

==========================================================  =========  ========  ========  ========
Figure (``benches/blocks/outbuf.sp``)                       slow_cold  fast_hot  ss_bcs    ff_wcs
==========================================================  =========  ========  ========  ========
Branch A swing, 3.5 GHz, ring at 0.4 V (mV)                 338        270       453       357
Branch A swing, 3.0375 GHz, ring at 0.4 V (mV)              372        293       481       392
VREG current of the ring buffer (mA)                        2.07       1.94      2.25      1.91
==========================================================  =========  ========  ========  ========

Design failures
---------------

- The follower on VREG had 1.8 V from drain to bulk, and its gate (the ``ib_rbuf`` pin) reached 1.69 V at the fast corner, both above the 1.6 V allowed on thin-oxide devices. An sg13_hv_nmos follower raised the pin by about 0.35 V, which the bias output cannot give. The follower now has a series rppd in its drain, and the emitter resistor was halved with Nx=7 tails to keep the ratio.
- The shared 110 Ω level shift on branch B cost swing that the AC-coupled sampler does not need. Branch B now has 500 Ω loads from VREG.

- With a plain npn diode at the mirror input, the base current of the two 1 mA tails took a large part of the 20 µA reference at the slow corner. An NMOS follower now supplies it.
- Branch A gave 174 mVpp a side at 3.5 GHz at the slow corner with the ring at the bottom of the span, and the output buffer then gave 433 mVppd against the 440 mVppd aimed for. Trials on a copy at slow showed that more tail current with lower loads (Nx=8, 364 Ω) lost swing (168 mVpp), while 500 Ω gave 187 mVpp and 600 Ω 200 mVpp at the same current. The loads are now about 600 Ω straight from VREG, and the level-shift rppd is gone.
- With the ring at the top of the span at the fast corner, the follower's drain rose to 1.593 V in the transient against 1.50 V at DC. A 100 fF cap_cmim on the drain holds it at 1.52 V. At fast_hot the drain still reached 1.607 V in the block bench, so the drain resistor was lengthened from 6.2 kΩ to 7.3 kΩ.
- The 4 µm follower put the ``ib_rbuf`` pin at 1.613 V at slow_cold. The follower is now 16 µm wide, and the pin sits at 1.526 V there.
- On a 1 ns rail ramp the bias delivered ``ib_rbuf`` before VREG was up, and the pin rose to VDDA (2.51 V at typical), across the follower's gate and the mirror diode's collector. An sg13_hv_nmos follower would not help, because the pin then sits about 0.35 V higher in operation, beyond the bias output's compliance at slow_cold (its cascode source is at 2.04 V there), and the diode's VCE would still see VDDA during the ramp. The sg13_lv_pmos clamp on ``dh`` now holds the pin (see How it works).
- The first tails gave 1.86 mA in all at typical instead of 2.1 mA, because the ΔVBE between the diode and the tails is larger than the emitter resistor ratio allows for. The emitter resistors were shortened, and the common-mode resistor with them, to keep the output at about 1.47 V.

Not run
-------

``benches/blocks/outbuf.sp`` was not run again after the follower was widened and the clamp added. The 1 ns ramp case was run at typical only, in run-folder decks (bias, regulator, ``vtoi``, ring and ring buffer with the ring unkicked, once with the real regulator and once with VREG held at 0 V for 2 µs and raised over 200 ns), and gave at most 1.50 V on a thin-oxide pair and 1.29 V of VCE. The rail-ramp bench of the sign-off was not run. With the ring at the top of the span the branch A pair's base is estimated to rise about 0.5 V above its collector at the slow corner, which was not examined further. No noise, mismatch or extracted run was made.
