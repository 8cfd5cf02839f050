PFD
===

The PFD compares the reference clock ``clk`` with the divider output ``div`` for the frequency-locked helper. It drives the charge pump's ``up`` and ``dn`` only when the phase error exceeds a dead zone of about 0.43 ns, and it raises a sticky flag ``esc`` when the error exceeds about 1.2 ns. It is built from kit standard cells, rppd and cap_cmim on VDDD and draws about 45 µA at 125 MHz.

How it works
------------

Two sg13g2_dfrbp_1 flip-flops with D tied high are clocked by ``clk`` and ``div``. When both are set, an sg13g2_nand2_1 resets them through an sg13g2_dlygate4sd1_1. The kit flip-flops need this delay in their reset path to reset reliably. The internal outputs ``qu`` and ``qd`` therefore form an ordinary tri-state PFD whose net pulse, ``qu`` AND NOT ``qd``, is as wide as the phase error.

Each internal output also passes through a delay of an sg13g2_inv_2, 20 kΩ of rppd into 4.6 fF of cap_cmim, and an sg13g2_inv_1. ``up`` is the AND of ``en``, ``qu``, ``qd`` inverted and the delayed ``qu`` (one sg13g2_and4_1), and ``dn`` is its mirror image. The delayed copy starts the output pulse one dead zone after the error begins, and the other flip-flop ends it, so an error shorter than the dead zone never reaches the pump and a longer one gives a pulse that is shorter by the dead zone.

A second stage of the same kind (20 kΩ into 32 fF) delays the delayed copy again, to between 1.0 and 1.4 ns at typical. An error that is still open when it arrives produces a pulse through two sg13g2_nand3_1 and an sg13g2_nand2_1, which clocks an sg13g2_dfrbpq_1 with D tied high. ``esc`` stays set until ``clr`` resets that flip-flop.

While ``en`` is 0, ``up`` and ``dn`` stay low, but the flip-flops and the escape detector keep running, so ``esc`` still works with the charge pump off.

Ports
-----

=========  ==========  ==========================================================
Port       Direction   Description
=========  ==========  ==========================================================
VDDD       supply      1.2 V
VSS        supply      ground
clk        in          reference clock from refbuf, rising edge active
div        in          divider output, rising edge active
en         in          1 lets ``up`` and ``dn`` reach the charge pump
clr        in          1 clears ``esc``
up         out         raise ``vctrl``, pulse width is the error minus the dead zone
dn         out         lower ``vctrl``
esc        out         sticky, set by an error beyond about 1.2 ns
=========  ==========  ==========================================================

Results
-------

All figures are schematic, from ``benches/blocks/pfd.sp``. The bench drives ``clk`` and ``div`` at 125 MHz through sg13g2_buf_2 cells, with ``div`` offset by a different phase error in each cycle, and loads ``up`` and ``dn`` with the charge pump's gating cells. The dead zone is 0.9 ns minus the width of the output pulse for a 0.9 ns error, taken at 0.6 V. The escape flag is read at the end of the cycle with the given error, and 1 means set.

============================  ==========  ==========  ==========
Figure                        typical     slow        fast
============================  ==========  ==========  ==========
Dead zone, up (ns)            0.432       0.567       0.333
Dead zone, dn (ns)            0.433       0.569       0.334
up peak, 0.25 ns error (V)    0.001       0.001       0.001
dn peak, 0.25 ns error (V)    0.001       0.001       0.001
esc after a 1.0 ns error      0           0           1
esc after a 1.4 ns error      1           0           1
esc after clr                 0           0           0
esc after a -1.4 ns error     1           0           1
up peak with en = 0 (V)       0.001       0.001       0.001
dn peak with en = 0 (V)       0.000       0.000       0.001
VDDD current (µA)             47.7        44.4        51.9
============================  ==========  ==========  ==========

Design notes
------------

The first sizing, with 26 fF in the dead-zone delay, gave a dead zone of 0.85 ns. About 0.3 ns of the delay comes from the flip-flop outputs, the inverters and the resistor's own capacitance, and the capacitor adds about 21 ps per fF. The dead zone was then set near 0.43 ns at typical, so that the slow and fast corners stay inside 0.3 to 0.6 ns.

The escape window misses its corners. Its delay follows rppd times cap_cmim and the CMOS corner, which spread it by roughly -25% and +30%, so at the fast corner a 1.0 ns error already sets ``esc`` and at the slow corner a 1.4 ns error does not. A window of 1.2 ns within ±15% needs a delay that does not depend on the product of two ±10% passives, for example one counted from a faster clock. In lock the error at the PFD is expected to stay below the dead zone, so the narrower window at the fast corner should raise no false flag, and the wider one at the slow corner reports a loss of lock later.

Not run
-------

The dead zone was not swept finely near its edge, and no mismatch or extracted run was made. The bench has no case with ``div`` missing for a whole cycle.
