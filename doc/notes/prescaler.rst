Prescaler
=========

The prescaler is a dual-modulus 4/5 divider of npn13G2 CML on VDDA. It is clocked by the ring buffer's branch A (``ap``/``an``), divides by 4 while ``mc`` is 0 and by 5 while ``mc`` is 1, and hands its output to the counters as the CMOS clock ``pclk`` on VDDD. It draws about 1 mA in all.

How it works
------------

Three master-slave flip-flops form the usual synchronous 4/5 state machine. Flip-flop 2 copies flip-flop 1 (D2 = Q1). Flip-flop 1 takes the NOR of Q2 and Q3, and flip-flop 3 takes Q2 AND ``mc``. Without flip-flop 3 the first two run as a divide-by-4 Johnson counter. When ``mc`` is 1, Q3 holds flip-flop 1 off for one more input cycle, which makes the cycle five input periods long.

Each latch is a clock pair over an NMOS tail of 140 µA, a tracking pair and a cross-coupled hold pair, with rppd collector loads of about 2.1 kΩ for a 0.3 V swing. The masters track while ``an`` is high and the slaves while ``ap`` is high, so every state change follows a rising edge of ``ap``. The latch outputs drive the next stage directly, without emitter followers. This is possible because the clock pairs sit at the ring buffer's 1.5 V common mode, which leaves about 0.6 V across each tail.

The two gates are folded into the master latches of flip-flops 1 and 3 to avoid a third level of series gating. In each, two tracking transistors in parallel (Q2 and Q3, or Q2 inverted and ``mc`` inverted) face one transistor on ``vref``, a replica of the mid-swing level made by 40 µA in a 1.75 times longer rppd. The single-ended decision has ±150 mV of margin.

``mc`` is a 1.2 V CMOS signal. An hv NMOS pair, driven by ``mc`` and by its inverse from an sg13g2_inv_1, steers 60 µA into an rppd load on VDDA and gives ``mc`` inverted at CML levels.

``pclk`` is Q2 inverted. The CML swing is AC-coupled through 54 fF of cap_cmim into a small CMOS inverter on VDDD, whose input is biased through 30 kΩ of rhigh from a diode-connected replica at its own trip point. A second inverter and an sg13g2_buf_2 restore full CMOS levels.

Timing of the modulus control
-----------------------------

The modulus is decided at the rising edge of ``ap`` on which Q2 falls, because that edge loads Q3 from Q2 AND ``mc``. ``pclk`` rises on that same edge. A change of ``mc`` caused by a ``pclk`` edge therefore has four input periods, less the setup of flip-flop 3 (about 0.9 ns at 3.85 GHz), to reach flip-flop 3 before the next decision, and it never races the current one. The counters are designed around this one-cycle pipeline. At the slow corner the output stage alone takes 0.43 ns of that time.

Ports
-----

=========  ==========  ============================================================
Port       Direction   Description
=========  ==========  ============================================================
VDDA       supply      2.5 V, CML core and modulus level shift
VDDD       supply      1.2 V, CMOS output stage
VSS        supply      ground
ap, an     in          ring buffer branch A, CML on VREG, common mode about 1.5 V
mc         in          modulus control, 1.2 V CMOS, 1 divides by 5
ib_pre     in          20 µA bias, sunk by an NMOS diode (pin about 0.73 V)
pclk       out         CMOS clock on VDDD, rises once per 4 or 5 input cycles
=========  ==========  ============================================================

Results
-------

All figures are schematic, from ``benches/blocks/prescaler.sp``. The bench drives two copies of the prescaler from sines of 0.25 V amplitude per side at 1.5 V common mode through 300 Ω, one at 2.5 GHz and one at 3.85 GHz, loads each ``pclk`` with three sg13g2_dfrbpq_1 clock inputs (the counters have four, and their bench uses the real counters), and switches ``mc`` from 0 to 1 at 20 ns. Each ratio is the mean over four output cycles. The currents, swing and input load are taken at 3.85 GHz.

===============================  ==========  ==========  ==========
Figure                           typical     slow        fast
===============================  ==========  ==========  ==========
Ratio, mc = 0, 2.5 GHz           3.99        3.98        3.99
Ratio, mc = 1, 2.5 GHz           5.01        5.00        5.00
Ratio, mc = 0, 3.85 GHz          3.99        4.03        3.99
Ratio, mc = 1, 3.85 GHz          5.01        5.01        5.00
VDDA current (mA)                0.895       0.802       0.938
VDDD current (mA)                0.109       0.093       0.132
Total current (mA)               1.005       0.895       1.071
Latch swing, single-ended (V)    0.306       0.329       0.273
Input load a side (fF)           37.5        42.4        33.1
ib_pre pin (V)                   0.74        0.84        0.65
===============================  ==========  ==========  ==========

The ratios differ from 4 and 5 by a few hundredths because the AC coupling is still settling after the bias start and after the change of duty cycle at the switch of ``mc``. Its time constant is 1.7 ns. The input load includes the 5 fF of wire load on each input. It meets the ring buffer's budget of 40 fF a side at typical and fast, but not at the slow corner (42 fF), where the base capacitance of the six clock pairs is larger.

Design notes
------------

The first version biased the tails from units of W = 1 µm and L = 2 µm. Their 0.7 pF of gate capacitance took 25 ns to charge from the 20 µA of ``ib_pre``, so the bench saw no tail current at all. Units of 0.5 µm by 1 µm keep the same pin voltage and charge in a few nanoseconds.

The first output bias resistor of 100 kΩ gave a 5 ns time constant and the counters miscounted for 20 ns after power-up. 30 kΩ keeps the corner near 100 MHz, well below the lowest output frequency of 500 MHz, and settles in about 10 ns.

The first output stage used an inverter of 0.6 µm and 0.3 µm. At the slow corner it could not follow the 0.96 GHz output at 3.85 GHz with ``mc`` at 0 and dropped every other edge (ratio 8.3). Doubling both inverters fixed it at a cost of up to 50 µA from VDDD.

ngspice finds no DC operating point for this block together with kit flip-flops on ``pclk``. Both gmin stepping and source stepping fail. The benches therefore start from a supply ramp with ``uic``. A closed-loop deck that includes this block needs the same start.

Not run
-------

With ``mc`` driven by the counters instead of a static source, the divider miscounts at 3.85 GHz at the slow corner (see the counters note). It counts correctly at 3.0375 GHz at every corner and at 3.85 GHz at typical (ratios 20 to 26).

No mismatch or extracted run was made. The prescaler was not run with the real ring buffer as its source. The CML-to-CMOS stage adds an edge shift of about 10 ps when the duty cycle changes between 4 and 5, which moves ``div`` by the same amount. This was not measured at the closed-loop level.
