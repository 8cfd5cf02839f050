Ring buffer
===========

The ring buffer takes one stage output of the ring (``ip``/``in``) and drives two separate CML branches from VREG. Branch A (``ap``/``an``) feeds the prescaler and the output buffer. Branch B (``sp``/``sn``) feeds the sampler alone, so the hold capacitor that the sampler switches every reference cycle never loads the output path. Each branch is an npn13G2 pair (Nx=1) with rppd loads and an npn13G2 tail (Nx=7) of about 1.05 mA, so the buffer draws 2.1 mA from VREG in all.

How it works
------------

The input pair is driven directly from the ring output, whose common mode is near 1.68 V. On branch A the loads (about 600 Ω) hang straight from VREG, and their own drop sets the output common mode at 1.48 V to 1.53 V for the DC-coupled prescaler and output buffer. Their value is set by the swing at 3.5 GHz at the slow corner with the ring at the bottom of the span, which is where the output buffer has the least drive. Branch B has 500 Ω loads, also straight from VREG, and its common mode does not matter because the sampler is AC-coupled. The larger branch A loads raise the Miller capacitance that the branch's pair puts on the ring, but ``benches/blocks/sampler.sp`` at the slow corner gave the same Kd with the earlier loads to within 0.4% (1.097 µA/rad against 1.093 µA/rad at the bottom of the span).

The tails mirror ``ib_rbuf`` (20 µA) at a ratio of about 52. The mirror input is an npn13G2 diode with a 7.5 kΩ emitter resistor, and the tails are Nx=7 so that the area ratio makes up for the low degeneration. An sg13_lv_nmos follower supplies the base current of the two tails, because at the slow corner that base current would otherwise take a large part of the 20 µA reference. The follower's drain is fed from VREG through about 6 kΩ of rppd, so that it stays below 1.6 V (1.45 V to 1.53 V), and the low emitter drop keeps the ``ib_rbuf`` pin at 1.32 V to 1.51 V. Both limits are for the thin-oxide follower. A 100 fF cap_cmim holds the drain at its DC level, because the pairs' common emitters move at twice the ring frequency and, with the ring at the top of the span, kicked the drain up to 1.59 V at the fast corner.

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

The figures are schematic and come from ``benches/ring.sp`` (ring, bias, regulator, ``vtoi`` and ring buffer, each branch loaded with a 100 fF cap_cmim a side). Swing is single-ended peak to peak.

==========================================================  =======  ======  ======
Figure (``benches/ring.sp``)                                typical  slow    fast
==========================================================  =======  ======  ======
Branch B swing, band holding 3.0375 GHz, at 0.4 V (mV)      370      214     474
Branch B swing, band holding 3.0375 GHz, at 1.6 V (mV)      439      334     533
Least branch B swing, bands in 2.5 to 3.5 GHz (mV)          335      206     441
Least branch A swing, 420 Ω loads, 2.5 to 3.5 GHz (mV)      310      194     400
==========================================================  =======  ======  ======

The branch A row was taken with the earlier 420 Ω loads and has not been run again. ``benches/blocks/outbuf.sp`` runs the ring buffer fed from a sine through 333 Ω at the ring's swing at ``op``, with the real prescaler and output buffer on branch A and 100 fF a side on branch B:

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

The ring buffer was run at the crossings of ``scripts/corners.tcl`` inside ``benches/ring.sp`` (100 fF a side on each branch) and ``benches/blocks/outbuf.sp`` (real prescaler and output buffer on branch A). slow_cold is ss MOS with wcs resistors, capacitors and HBT at 2.375 V and -40 °C, fast_hot is ff with bcs at 2.375 V and 125 °C, and ss_bcs and ff_wcs pair one MOS corner with the opposite passives and HBT at 2.5 V and 25 °C. Every figure is schematic. The CPU times are in the ring's and the output buffer's notes.

==========================================================  =========  ========  ========  ========
Figure                                                      slow_cold  fast_hot  ss_bcs    ff_wcs
==========================================================  =========  ========  ========  ========
Branch B swing, band holding 3.0375 GHz, at 0.4 V (mV)      398        251       399       336
Branch B swing, band holding 3.0375 GHz, at 1.6 V (mV)      449        393       473       403
Least branch B swing, bands in 2.5 to 3.5 GHz (mV)          362        235       367       307
Branch A swing, 3.5 GHz, ring at 0.4 V (mV, outbuf)         338        270       453       357
Branch A swing, 3.0375 GHz, ring at 0.4 V (mV, outbuf)      372        293       481       392
VREG current of the ring buffer (mA, outbuf)                2.07       1.94      2.25      1.91
Largest thin-oxide voltage (V, ``ib_rbuf``)                 **1.616**  1.562     1.533     1.509
==========================================================  =========  ========  ========  ========

The follower's gate (the ``ib_rbuf`` pin) misses the 1.6 V limit at slow_cold: 1.615 V in ``benches/blocks/ring.sp``, 1.616 V in ``benches/blocks/outbuf.sp``, and the band sweep reaches 1.671 V on a thin-oxide pin of the ring or the ring buffer. The cold ss VTH of the follower and the cold VBE of the mirror add on that pin. The pin needs about 20 mV less at that crossing, for example from a wider follower with a lower VGS. This was not tried. Branch B is weakest at fast_hot, where the ring's own swing at the bottom of the span is 90 mV.

Design failures
---------------

- The follower on VREG had 1.8 V from drain to bulk, and its gate (the ``ib_rbuf`` pin) reached 1.69 V at the fast corner, both above the 1.6 V allowed on thin-oxide devices. An sg13_hv_nmos follower raised the pin by about 0.35 V, which the bias output cannot give. The follower now has a series rppd in its drain, and the emitter resistor was halved with Nx=7 tails to keep the ratio.
- The shared 110 Ω level shift on branch B cost swing that the AC-coupled sampler does not need. Branch B now has 500 Ω loads from VREG.

- With a plain npn diode at the mirror input, the base current of the two 1 mA tails took a large part of the 20 µA reference at the slow corner. An NMOS follower now supplies it.
- Branch A gave 174 mVpp a side at 3.5 GHz at the slow corner with the ring at the bottom of the span, and the output buffer then gave 433 mVppd against the 440 mVppd aimed for. Trials on a copy at slow showed that more tail current with lower loads (Nx=8, 364 Ω) lost swing (168 mVpp), while 500 Ω gave 187 mVpp and 600 Ω 200 mVpp at the same current. The loads are now about 600 Ω straight from VREG, and the level-shift rppd is gone.
- With the ring at the top of the span at the fast corner, the follower's drain rose to 1.593 V in the transient against 1.50 V at DC. A 100 fF cap_cmim on the drain holds it at 1.52 V.
- The first tails gave 1.86 mA in all at typical instead of 2.1 mA, because the ΔVBE between the diode and the tails is larger than the emitter resistor ratio allows for. The emitter resistors were shortened, and the common-mode resistor with them, to keep the output at about 1.47 V.

Not run
-------

``benches/ring.sp`` has not been run with the 600 Ω loads. With the ring at the top of the span the branch A pair's base is estimated to rise about 0.5 V above its collector at the slow corner, which was not examined further. No noise, mismatch or extracted run was made.
