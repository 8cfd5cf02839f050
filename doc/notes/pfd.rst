PFD
===

The PFD compares the reference clock ``clk`` with the divider output ``div`` for the frequency-locked helper. It drives the charge pump's ``up`` and ``dn`` only when the phase error exceeds a dead zone of about 0.4 ns, and it raises a sticky flag ``esc`` when the error exceeds about 1.2 ns. It is built from three kit flip-flops, its own gates, rppd, cap_cmim and two npn13G2 on VDDD.

How it works
------------

Two sg13g2_dfrbp_1 flip-flops with D tied high are clocked by ``clk`` and ``div``. When both are set, or while ``clr`` is high and ``en`` low, a complex gate pulls ``rsta`` low, and an inverter, 11 kΩ of rppd into 18 fF of cap_cmim and a second inverter pass it on as the active-low reset ``rstb``. The kit flip-flops need this delay in their reset path to reset reliably. The internal outputs ``qu`` and ``qd`` therefore form an ordinary tri-state PFD whose net pulse, ``qu`` AND NOT ``qd``, is as wide as the phase error.

With ``en`` low, ``clr`` also holds both flip-flops in reset, so the PFD has a defined state at the operating point and through the logic's reset, band search and fault states. With ``en`` high, ``clr`` clears only ``esc``, and the flip-flops keep their pairing of the edges through the escapes of the frequency lock. The flip-flops leave reset about 0.35 ns after ``clr`` falls or ``en`` rises (typical). The logic changes both on ``clk``'s falling edge, so the first comparison pairs each ``div`` edge with its nearest ``clk`` edge. Released just after a ``clk`` rising edge instead, the ``clk`` flip-flop misses that edge, a ``div`` edge that follows it is taken first, and the PFD drives ``dn`` for most of a reference period while the ring is slow (the row for a release after the rising edge below).

Each internal output also passes through a delay of an inverter, 20 kΩ of rppd into about 14 fF of cap_cmim, and a second inverter. ``up`` is the AND of ``en``, ``qu``, ``qd`` inverted and the delayed ``qu`` (a NAND4 and an inverter), and ``dn`` is its mirror image. The delayed copy starts the output pulse one dead zone after the error begins, and the other flip-flop ends it, so an error shorter than the dead zone never reaches the pump and a longer one gives a pulse that is shorter by the dead zone.

The escape window is a second RC from each flip-flop (20 kΩ into about 43 fF), sensed by the base of an npn13G2 whose collector has a 50 kΩ rppd load to VDDD. An inverter threshold would let the window follow the CMOS corner together with the RC. The base-emitter voltage falls by about 2 mV/K, so at the slow corner (125 °C) the threshold is lower and at the fast corner (-40 °C) higher, which cancels most of the spread of rppd, cap_cmim and the gates. The collector draws about 24 µA only while an error is open beyond the window. An error that is still open when the collector falls produces a pulse through a NOR3, and the two NOR3 outputs clock an sg13g2_dfrbpq_1 with D tied high through a NOR2 and an inverter. ``esc`` stays set until ``clr`` resets that flip-flop.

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
clr        in          1 clears ``esc``, and holds both flip-flops in reset while ``en`` is 0
up         out         raise ``vctrl``, pulse width is the error minus the dead zone
dn         out         lower ``vctrl``
esc        out         sticky, set by an error beyond about 1.2 ns
=========  ==========  ==========================================================

Results
-------

All figures are schematic, from ``benches/blocks/pfd.sp`` (``tclsh scripts/blocksim.tcl benches/blocks/pfd.sp CORNER DIR``). The bench computes its operating point with ``clr`` high and ``en`` low, then drives ``clk`` and ``div`` at 125 MHz through sg13g2_buf_2 cells, with ``div`` offset by a different phase error in each cycle. ``up`` and ``dn`` drive the charge pump itself (k = 21, output held at 1 V). The dead zone is 0.9 ns minus the width of the output pulse for a 0.9 ns error, taken at 0.6 V. The escape flag is read at the end of the cycle with the given error, and 1 means set. The escape window runs from ``qu`` (or ``qd``) rising to the npn collector falling in the 1.4 ns cycles. The flag needs a short pulse beyond that to set, so the error at which it sets is a little longer than the window.

After 98 ns the bench releases ``clr`` four times, each time 0.25 ns after a ``clk`` edge, with ``div`` 1.0 ns from ``clk``. The widths of ``up`` and ``dn`` above 0.6 V are summed over the two reference cycles after ``clr`` falls, and ``esc`` is read at their end. In the first release ``en`` stays high. In the other three ``en`` falls as ``clr`` rises and rises as ``clr`` falls, after a rising edge of ``clk`` with ``div`` late, and after a falling edge (as the logic drives both) with ``div`` late and then early. A correct pairing gives two pulses of 1.0 ns minus the dead zone in the right direction and no flag.

============================  ==========  ==========  ==========
Figure                        typical     slow        fast
============================  ==========  ==========  ==========
qu, qd and esc at the         0           0           0
operating point (V)
Dead zone, up (ns)            0.404       0.514       0.322
Dead zone, dn (ns)            0.399       0.508       0.314
up peak, 0.25 ns error (V)    0.001       0.001       0.001
dn peak, 0.25 ns error (V)    0.001       0.001       0.001
Escape window, up (ns)        1.160       1.234       0.980
Escape window, dn (ns)        1.161       1.241       0.980
esc after a 1.0 ns error      0           0           0
esc after a 1.4 ns error      1           1           1
esc after clr                 0           0           0
esc after a -1.4 ns error     1           1           1
up peak with en = 0 (V)       0.000       0.000       0.000
dn peak with en = 0 (V)       0.000       0.000       0.000
clr with en high, after a     1.18, 0, 0  0.98, 0, 0  1.38, 0, 0
rising edge, div late: up,
dn (ns), esc
clr and en after a rising     0, 6.60, 1  0.49, 0, 0  0, 6.69, 1
edge, div late: up, dn (ns),
esc
clr and en after a falling    1.19, 0, 0  0.98, 0, 0  1.38, 0, 0
edge, div late: up, dn (ns),
esc
clr and en after a falling    0, 1.19, 0  0, 0.99, 0  0, 1.37, 0
edge, div early: up, dn
(ns), esc
VDDD current (µA)             58.8        57.9        62.4
max_lv_v (V)                  1.41        1.33        1.47
============================  ==========  ==========  ==========

The release after a rising edge pairs the late ``div`` edge with the next ``clk`` edge at typical and fast, 6.6 ns of ``dn`` where 1.2 ns of ``up`` is right, and sets the flag. At slow the flip-flops leave reset after the first late ``div`` edge too, so that comparison is lost and the next pairs correctly. The logic therefore never releases the flip-flops just after a rising edge of ``clk``.

``max_lv_v`` is the spread between the highest and the lowest voltage on the block's nodes, an upper bound for the voltage across any thin-oxide device. The bench prints it as ``lv_max_v``, the name that every block bench uses, together with ``vce_max_v`` and ``vbe_rev_max_v`` of the two escape sensors XQe1 and XQe2, whose collectors and bases stay within VDDD. The VDDD current is the mean from 4 to 100 ns. The block has 136 MOS devices (68 of its own and the two sg13g2_dfrbp_1) and two npn13G2.

Design notes
------------

The escape window spreads by -16% (fast) to +6% (slow) around typical, against roughly -25% to +30% with an inverter threshold. Both escape checks pass at every corner, but the margins are small: at the fast corner the window is 0.98 ns, so a 1.0 ns error leaves the collector falling about 20 ps before the error closes, too short to set the flag, and at the slow corner the 1.4 ns error sets it with about 0.16 ns to spare. The dead zone at the fast corner is 0.31 ns, close to its 0.3 ns limit.

In lock the error at the PFD is expected to stay inside the dead zone, so a flag set near the edge of the window means a real loss of lock.

Crossings
---------

``benches/blocks/pfd.sp`` was run once at each crossing of ``scripts/corners.tcl`` (``make crossings``). slow_cold is ss MOS with wcs resistors, capacitors and HBT at 1.14 V and -40 °C, fast_hot is ff with bcs at 1.14 V and 125 °C, and ss_bcs and ff_wcs pair one MOS corner with the opposite passives and HBT at 1.2 V and 25 °C. Every figure is schematic, and each run took 38 s to 41 s of CPU time. These runs predate the gating of the reset by ``en`` and the four ``clr`` releases, and were not repeated.

============================  ==========  ==========  ==========  ==========
Figure                        slow_cold   fast_hot    ss_bcs      ff_wcs
============================  ==========  ==========  ==========  ==========
Dead zone, up (ns)            0.592       0.330       0.396       0.428
Dead zone, dn (ns)            0.569       0.327       0.385       0.426
Escape window, up (ns)        **1.758**   **0.817**   0.963       **1.388**
Escape window, dn (ns)        **1.765**   **0.815**   0.963       **1.391**
esc after a 1.0 ns error      0           **1**       0           0
esc after a 1.4 ns error      **0**       1           1           **0**
esc after clr                 0           0           0           0
esc after a -1.4 ns error     **0**       1           1           **0**
up and dn peak with en = 0    0.000       0.000       0.000       0.000
VDDD current (µA)             50.6        58.9        55.7        56.6
max_lv_v (V)                  1.41        1.32        1.44        1.40
============================  ==========  ==========  ==========  ==========

The escape window misses at three of the four crossings. It spans 0.82 ns to 1.76 ns, against 0.98 ns to 1.24 ns over the three corners. At slow_cold and ff_wcs a 1.4 ns error sets no flag, so a loss of lock would go unseen, and at fast_hot a 1.0 ns error sets it, so the lock detector would restart the sequence on an error that it should accept. The window is the rppd and cap_cmim time constant up to one VBE. At the three corners the cold VBE rises when the MOS and the RC are fast, so the two cancel in part, but at the crossings they add: wcs passives with a cold VBE give the longest window, bcs passives with a hot VBE the shortest. The dead zone stays within 0.3 ns to 0.6 ns everywhere, with 8 ps to spare at slow_cold.

Design failures
---------------

The first sizing, with 26 fF in the dead-zone delay, gave a dead zone of 0.85 ns. About 0.3 ns of the delay comes from the flip-flop outputs, the inverters and the resistor's own capacitance.

The escape delay of an inverter threshold on rppd and cap_cmim spread with the product of both passives and the CMOS corner, so at the fast corner a 1.0 ns error set ``esc`` and at the slow corner a 1.4 ns error did not. The window is now sensed by an npn base.

With the npn window at 1.29 ns at the slow corner, the flag, then an sg13g2_dfrbpq_1 clocked through a NOR2 and an inverter, missed the 0.1 ns pulse of a 1.4 ns error. The flag is now a NOR latch of the block's own devices with the late input nearest the output, and the window capacitor was trimmed to 43 fF.

The flip-flops had no defined state at the operating point (any of three states, with the slave latches bistable), and the bench ran with ``uic``. The reset gate now also takes ``clr``, the bench computes its operating point with ``clr`` high, and the flip-flops and the flag rest at 0.

Kit gates and delay cells (and4, nand3, nand2, inverters, a delay cell and the flag's flip-flop) made up 98 of the 166 devices. They were replaced by the block's own gates.

Not run
-------

The error at which ``esc`` sets was not swept, only checked at 1.0 and 1.4 ns. The dead zone was not swept finely near its edge, and no mismatch or extracted run was made. The bench has no case with ``div`` missing for a whole cycle.
