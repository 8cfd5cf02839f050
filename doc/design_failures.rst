Design failures
===============

Each entry gives a failure met while the loop was put together, its cause and the fix or its present state. The failures met inside one block are kept in that block's note under ``doc/notes/``.

Whole-chip operating point
--------------------------

The closed-loop deck with every block on transistors finds no DC operating point in ngspice. Plain Newton, gmin stepping, source stepping and the transient operating point all fail at the typical corner, and KLU reports singular nodes in the prescaler's latches (``xpre.t3m``, ``xpre.q2n``), in the V-to-I and in one DTC switch. Along the way a VBIC self-heating node of the bandgap reads NaN. The same deck converges without the PFD, or with the ring, V-to-I, prescaler and counters replaced by their stand-ins, and each block converges on its own testbench. The options tried were ``rshunt`` from 1e9 to 1e12 Ohm, ``cshunt=1e-15``, ``noopiter``, ``gminsteps``, ``itl1``, KLU, ``.nodeset`` of every node from the stand-in deck's solution, and the PFD's own operating point held through ``.ic``. None converged reliably, and a setting that converged once failed after a later edit of an unrelated block.

Cause, as far as it was traced: the chip holds several bistable parts (the prescaler's CML latches, the kit flip-flops of the counters and the PFD, the comparator's latch), the reference buffer's CMOS input rests at its switching threshold when REF is idle, and the loop filter node has no DC path while the Gm and the charge pump are off. Each of these is harmless alone.

State: the ten-cycle run on transistors alone cannot start yet, so the rows that it feeds stay in ``signoff/pending``. The settling run (ring, V-to-I and dividers as stand-ins) converges with ``.option noopiter``. The next step is a defined DC state for each bistable part (a reset or a weak pull on the latch nodes that the design can keep), a preset of the loop filter through its own switch at the start, and a supply ramp that the bias survives (next entry).

Ring stand-in off its set frequency
-----------------------------------

The first ring stand-in was a quadrature resonator (two integrators with amplitude control). With trap at 50 steps a cycle it ran about 0.13% away from its set frequency, which is the warping of the trapezoidal rule, (omega h) squared over 12. In the settling run that put the stand-in about 4 MHz off the transistor ring it was fitted to, and the loop slipped cycles at about 8 ps a reference cycle (CI run at typical and slow with a 150 ns settling time). The stand-in now integrates its phase from the frequency and takes the sine of it, which trap integrates exactly: a 100 ns run at a fixed control voltage gives 3.03750 GHz for a set 3.0375 GHz.

Start-up from a fast supply ramp
--------------------------------

An earlier version of this entry said that the bandgap does not start when both rails ramp in 1 ns or 100 ns. That was wrong. The runs behind it ended 80 to 100 ns after the ramp, and the bandgap did start, only slowly: ``vbg`` came within 1% about 0.9 to 1.0 us after the rails. The start-up device is now stronger and the filtered bias lines are shorted while the core starts, so the start-up fires 21 to 110 ns after the rails and VREG settles 0.6 to 1.4 us after both rails are within 5% of nominal (``benches/blocks/railramp.sp`` at typical, slow and fast, schematic). A start-up device twice as strong again let the core fall back into its false state at the fast corner, which is why the size stops there. The details are in the bias note.

Ring operating point in the ring's own deck
-------------------------------------------

The ring characterisation first used the whole top level with the reference path and the helper removed. Its operating point failed with the sampler and prescaler both present, and after a later edit also with the output buffer. The loop bench now fits the ring on a deck like the ring bench (bias, regulator, V-to-I, ring and ring buffer with their input loads as cap_cmim), which converges with ``noopiter``.

CPU time
--------

The plan estimated 45 to 60 CPU minutes for a closed loop of about 650 devices over 1.7 us. The settling run, which has fewer devices because the ring, V-to-I and dividers are stand-ins, takes about 4.5 s of CPU for each nanosecond at the typical corner (5 ps steps at most), so its 1.27 us take about 95 minutes. Each PSP device costs about 9 us a Newton iteration, and the logic's output buffers alone add about 60 PSP devices. Because the run is over the 30 minutes that CI aims at for a corner, CI runs the same procedure with a 150 ns settling time (``-settle 150``) and prints its figures under ``settle_`` names only, and the full settling run is ``make loop-settle``.
