Design failures
===============

Each entry gives a failure met while the loop was put together, its cause and the fix or its present state. The failures met inside one block are kept in that block's note under ``doc/notes/``.

Whole-chip operating point
--------------------------

The closed-loop deck with every block on transistors first found no DC operating point. Plain Newton, gmin stepping, source stepping and the transient operating point all failed, and a VBIC self-heating node of the bandgap read NaN. Two causes were found. The loop filter node had no DC path while the preset switch, the Gm and the charge pump were all off, which made the matrix singular. The prescaler's CML latches, with both clock inputs equal at DC, had no consistent latched state and relaxed to their balanced point, where the VBIC models meet a NaN. The first self-heating device to see the NaN reports it, not the latch.

The loop bench now holds the filter's preset high through the operating point and releases it at the start of the transient, so vctrl has a DC path, and ``.ic`` (without ``uic``) sets the filter to the run's start voltage. The prescaler's reset holds its first slave latch while ``rst_n`` is low, and ``clr`` holds the PFD's flip-flops, so these bistable parts rest in a defined state at the operating point. The bench seeds every node of the PLL with ``.nodeset`` from three partial solutions at the same corner:

- the deck without the prescaler,
- the bias alone with the prescaler's bias diode as its load (for ``ib_pre``),
- the prescaler alone and in reset, with a balanced clock at the ring buffer's common mode (for the prescaler's nodes and ``pclk``).

A node that floats in a partial deck is taken from the deck in which it is driven. The seed decks converge through gmin stepping at one corner and through plain Newton at another, so the bench tries three option sets in turn (``noopiter itl1=500``, then ``itl1=500``, then ``noopiter itl1=500 gmin=1e-10``) until all three decks converge. The whole deck then runs with ``itl1=500`` and without ``noopiter``, so that plain Newton, the only method on which a nodeset acts, runs first, with gmin and source stepping as the fallbacks. The bench prints ``op_converged`` and ``op_cpu_s``.

With the present blocks the whole deck converges at typical, slow and fast in 5 to 153 CPU s (loop bench, schematic). At slow the prescaler's seed deck first failed with every option set, with a VBIC NaN reported in the prescaler's ``xq1a``. Its operating point had in fact converged, and it was the first transient step of 1 ps that failed at the initial time point at 125 C. The seed decks and the whole deck's operating point now take their solution from a transient whose first step is 10 ps, which gives the same solution at typical and fast and converges at slow. An earlier version of the deck failed at slow in the whole deck's own operating point instead (236 CPU s, with the NaN in the bandgap's ``xq1``), and that version also used the 1 ps step. Where the whole deck still finds no operating point, the bench makes the settling run on the ring deck's fit, prints its figures and then fails with the reason.

Partial deck without the prescaler
----------------------------------

The deck without the prescaler, run with plain Newton first, met the VBIC NaN in the bandgap and then failed in gmin stepping, source stepping and the transient operating point. With ``noopiter`` it converges in 11 CPU s at typical, so the first option set of the seed decks uses ``noopiter``, and only the whole deck runs plain Newton first.

Nodesets under KLU
------------------

The transient runs use KLU, which cannot create a matrix entry for a nodeset. The first transistor run with the whole deck's solution as its nodesets printed "The needed element doesn't exist in the matrix, but KLU mode cannot create a new element" and ran no analysis. The nodes concerned join only kit resistors (the ring's load taps ``h1p`` to ``h3n`` and the ring buffer's ``ca`` and ``cb``), and the nodes inside a resistor cell are in the same case. The bench finds such nodes in the netlist it is given and leaves them unseeded, and they follow their neighbours. Top-level nodes are not seeded either, because the sources fix them.

KLU in the small decks
----------------------

When KLU was first turned on for every deck of the loop bench, the operating points of the small decks came out as nan. These are the two DTC runs at codes 0 and 255 that preset the gain and the three ring runs that fit the stand-in, and their transients then measured nothing. These decks and the seed decks now run without KLU. KLU serves the alignment, settling and transistor runs and the whole deck's ring fit, where the time goes. The DTC bench with mismatch does without KLU for a like reason (see the DTC note).

Gm enabled at the operating point
---------------------------------

The transistor run started in lock failed its operating point at typical (NaN in the bandgap after every fallback), although the alignment run, seeded from the same solution, converged at once. The only difference was the sampler's Gm, enabled through the operating point in the run in lock and disabled in the deck that gave the seeds. The Gm is now enabled by the bench as the preset opens, 20 to 50 ps into the transient, so every transistor run starts from the seeded operating point.

Settling run with the Gm enabled
--------------------------------

The settling run also enabled the Gm through its operating point. At fast its operating point failed, while the alignment run, the same deck with the Gm off, converged. The settling run now enables the Gm as the preset opens, as the transistor run does.

Ring stand-in off its set frequency
-----------------------------------

The first ring stand-in was a quadrature resonator (two integrators with amplitude control). With trap at 50 steps a cycle it ran about 0.13% away from its set frequency, which is the warping of the trapezoidal rule, (omega h) squared over 12. In the settling run that put the stand-in about 4 MHz off the transistor ring it was fitted to, and the loop slipped cycles at about 8 ps a reference cycle (CI run at typical and slow with a 150 ns settling time). The stand-in now integrates its phase from the frequency and takes the sine of it, which trap integrates exactly. A 100 ns run at a fixed control voltage gives 3.03750 GHz for a set 3.0375 GHz.

Ring operating point in the ring's own deck
-------------------------------------------

The ring characterisation first used the whole top level with the reference path and the helper removed. Its operating point failed with the sampler and prescaler both present, and after a later edit also with the output buffer. The loop bench now makes its first fit of the ring on a deck like the ring bench (bias, regulator, V-to-I, ring and ring buffer with their input loads as cap_cmim), which converges with ``noopiter``. Where the whole deck has an operating point, the stand-in is then refitted on it (next entry).

Transistor ring off the stand-in's frequency
--------------------------------------------

The settling run locked at typical (``settle_locked = 1``, 2.9 ps static error, vctrl 0.9771 V), but a transistor run started at that filter voltage did not hold lock. Its ring ran at 3.0325 GHz instead of 3.0375 GHz (1650 ppm low), the phase error fell by about 12 ps a reference cycle, and one cycle slipped at 155 ns before the loop had moved vctrl by the 17 mV needed, so the correction sign read wrong (``locked = 0``, loop bench, typical, schematic). The stand-in had been fitted on the ring's own deck, where cap_cmim loads stand in for the prescaler, output buffer and sampler, and that deck puts the channel 17 mV lower than the whole deck does.

The bench now refits the stand-in on the whole transistor deck. Two open-loop runs of the whole deck, started from its operating point, at the channel voltage of the first fit plus and minus 50 mV give the frequency and Kv, and the channel voltage is taken from the line through them. The settling run uses this fit and hands its filter voltage and phase offset to the transistor run. With the refit the transistor run holds lock at typical and fast (locked = 1, 13.0 and 12.2 ps of static error, loop bench, schematic). At slow the whole deck's channel voltage agrees with the ring deck's within 0.1 mV, and the transistor run there still fails its correction sign, so the slow corner's fault lies elsewhere.

Code timing of the fractional accumulator
-----------------------------------------

The DTC code was the combinational product of the accumulator, updated on REF's rising edge, and the gain, latched on sclk's falling edge 195 to 268 ps later. The co-simulation has zero delay and showed no fault, but in silicon the DTC would take a half-settled code. The code for an edge is now registered with the accumulator on REF's rising edge, computed from the next accumulator state over a whole reference cycle, retimed on REF's falling edge, and copied on sclk's falling edge about 4 ns later. The carry is registered beside it, so carry and code still come from one accumulator state, both one reference cycle later than before. The bench's edge alignment measures the phase and needs no change. An Icarus test (``tests/cases/loopmeasure/fracacc_tb.sv``) checks over 60 edges at N = 24.3 that each sampling edge lands on the ring edge that the divider counts, that a shift of ``acc_init`` moves every code by the gain times the shift, and that the copy's source settles at least 3 ns before sclk falls.

Start-up from a fast supply ramp
--------------------------------

An earlier version of this entry said that the bandgap does not start when both rails ramp in 1 ns or 100 ns. That was wrong. The runs behind it ended 80 to 100 ns after the ramp, and the bandgap did start, only slowly, with ``vbg`` within 1% about 0.9 to 1.0 us after the rails. The start-up device is now stronger and the filtered bias lines are shorted while the core starts, so the start-up fires 21 to 110 ns after the rails and VREG settles 0.6 to 1.4 us after both rails are within 5% of nominal (``benches/blocks/railramp.sp`` at typical, slow and fast, schematic). A start-up device twice as strong again let the core fall back into its false state at the fast corner, which is why the size stops there. The details are in the bias note.

CPU time
--------

The plan estimated 45 to 60 CPU minutes for a closed loop of about 650 devices over 1.7 us. The first settling run, which has fewer devices because the ring, V-to-I and dividers are stand-ins, took about 4.5 s of CPU for each nanosecond at the typical corner (5 ps steps at most), so its 1.27 us would have taken about 95 minutes. Each PSP device cost about 9 us a Newton iteration, and the logic's output buffers alone added about 60 PSP devices. Because the run was over the 30 minutes that CI aims at for a corner, CI ran the same procedure with a 150 ns settling time, which could not show settling.

Settling run within its CPU budget
----------------------------------

After the first cuts the settling run still cost 3.3 to 3.5 CPU s a simulated ns at typical. KLU now serves every large transient of the loop bench, the settling time is 600 ns, and the logic's output buffers that drove the removed counters' ratio inputs are gone from the settling deck. The run recorded in the loop bench's note took 2.35 CPU s a simulated ns at typical. The step stays at T_ring/50 with trap, because a larger step or gear moved the sampling edge by 1.3 to 2.3 ps. CI now runs the loop bench with its full settling time.

Settling run stopped at the fast corner
---------------------------------------

After the ring buffer's branch A loads were raised to about 600 Ohm (for the output swing at slow), the settling run at fast stopped at 478 ns with a time step too small in branch A's input pair (``xrbuf.xqap``), with KLU and trap at T_ring/50 (sign-off run of the loop bench, schematic). The same bench had run to the end at fast before that change and locked. The larger loads put branch A's pair closer to saturation at the fast corner, which is the first thing to check. It is not mended yet, so the loop's rows at fast stay in ``signoff/pending``.
