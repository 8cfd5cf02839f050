Ring buffer
===========

The ring buffer takes one stage output of the ring (``ip``/``in``) and drives two separate CML branches from VREG. Branch A (``ap``/``an``) feeds the prescaler and the output buffer. Branch B (``sp``/``sn``) feeds the sampler alone, so the hold capacitor that the sampler switches every reference cycle never loads the output path. Each branch is an npn13G2 pair (Nx=1) with rppd loads and an npn13G2 tail of about 1.05 mA, so the buffer draws 2.1 mA from VREG in all.

How it works
------------

The input pair is driven directly from the ring output, whose common mode is near 1.65 V. The loads hang from a shared rppd (about 110 Ω) that drops the output common mode to about 1.47 V without a larger load resistor, which would slow the output. The load resistors (about 420 Ω) were chosen for the swing into 100 fF a side at 3.5 GHz.

The tails mirror ``ib_rbuf`` (20 µA) at a ratio of about 52. The mirror input is an npn13G2 diode with a 15 kΩ emitter resistor. An sg13_lv_nmos follower supplies the base current of the two tails, because at the slow corner that base current would otherwise take a large part of the 20 µA reference.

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

The figures are schematic. Each branch is loaded with a 100 fF cap_cmim a side, which stands for the prescaler and output buffer inputs on branch A and for the sampler's coupling capacitor and switches on branch B. Swing is single-ended peak to peak. Both branches carry the same load, so they give the same figures.

==============================================  =======  ====  ====
Figure                                          typical  slow  fast
==============================================  =======  ====  ====
Swing at band 12 and 1.0 V (mV) [1]_            373      299   406
Common mode at band 12 and 1.0 V (V) [1]_       1.48     1.51  1.44
Least swing, bands in 2.5 to 3.5 GHz (mV) [2]_  290      85    384
Swing of the run nearest 3.5 GHz (mV) [3]_      290      293   384
Tail current, both branches (mA) [4]_           2.07     1.68  2.46
==============================================  =======  ====  ====

.. [1] ``benches/blocks/ring.sp``. Band 12 runs at 3.04 GHz at typical, 2.49 GHz at slow and 3.84 GHz at fast.
.. [2] ``benches/ring.sp``, both ends of the span in every band that touches 2.5 to 3.5 GHz.
.. [3] ``benches/ring.sp``: band 5 at 0.4 V (3.47 GHz) at typical, band 2 at 1.6 V (3.47 GHz) at slow, band 13 at 0.4 V (3.50 GHz) at fast.
.. [4] Operating point of ``benches/blocks/ring.sp``, from the tail emitter voltages.

The swing is lowest at the slow corner with ``vctrl`` at 0.4 V. The ring's own swing is small there, so the input pairs are not fully switched. This is described in the ring's note.

Design failures
---------------

- With a plain npn diode at the mirror input, the base current of the two 1 mA tails took a large part of the 20 µA reference at the slow corner. An NMOS follower now supplies it.
- The first tails gave 1.86 mA in all at typical instead of 2.1 mA, because the ΔVBE between the diode and the tails is larger than the emitter resistor ratio allows for. The emitter resistors were shortened, and the common-mode resistor with them, to keep the output at about 1.47 V.

Not run
-------

The buffer was not run with the real prescaler, output buffer or sampler attached, only with their estimated capacitance. No noise, mismatch or extracted run was made.
