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

After the ring buffer's branch A loads were raised to about 600 Ohm (for the output swing at slow), the settling run at fast stopped at 478 ns with a time step too small in branch A's input pair (``xrbuf.xqap``), with KLU and trap at T_ring/50 (sign-off run of the loop bench, schematic). The same bench had run to the end at fast before that change and locked. The loop had settled by then (vctrl within 0.5 mV of 0.809 V from 300 ns on, 674 mVppd at the output), and the stop fell on a REF falling edge, where the DTC code changes. The pair is not near saturation. At fast the stand-in drives its base to at most 1.68 V (1.563 V common mode, 120 mV amplitude), and its collector falls to about 1.16 V (1.47 V common mode, 1.05 mA in 600 Ohm), so the base-collector junction sees at most 0.53 V at -40 C. The stop is tied to the deck's event timing, not to the circuit. With the stand-in refitted on the settled ring (3.01202 GHz at 0.722 V instead of 3.00943 GHz) the run stopped at the same 478.192 ns with the same step of 8.2305e-24 s. With the logic's input bridges delayed by 10 ps instead of 1 ps it stopped at exactly 198.000 ns, on a falling edge of REF's PWL source, again with that step and in the same device. A breakpoint of the PWL source and an event of the bridges then land almost on one another, and the step collapses. The device that ngspice names is only the first one that fails to converge on that step. The same deck without KLU found no operating point (NaN at every node), so Sparse cannot stand in for KLU there. Solver options were then tried on the same deck, the stand-in refitted as above and the run extended to 1104 ns (settling time 830 ns). ``.option minbreak`` has no effect in this ngspice build. At 0.1 ps and at 1 ps the run stopped at the same point with a bit-identical record, and on a small test deck two PWL corners 10 fs apart were both hit with minbreak at 10 ps. A shunt of 1e12 Ohm on every node (``rshunt``) left the deck without an operating point. Gear went through 478 ns but stopped at exactly 870.000 ns, again on a falling edge of REF and in the same device. Trap damped slightly (``.option xmu=0.4``) ran to the end: ``locked = 1``, 2.98 ps static error, -65.5 dBc, 666 mVppd and vctrl at 0.8033 V over the last 32 cycles, in 40.7 CPU minutes (loop bench settling run, fast, schematic). Over 210 to 466 ns the damped run read 3.57 ps static error and 666.0 mVppd where plain trap read 4.00 ps and 674.2 mVppd, so the damping lowers the output swing by about 1%. Even the runs that finish print NaN warnings from the VBIC model's temperature limiting during the operating point's gmin stepping, so a NaN inside the model, rather than breakpoints landing close together, is the likely trigger. The loop bench runs the settling run and its alignment run with ``xmu=0.4`` at every corner. The transistor run took ``xmu=0.4`` too for one CI run, while the whole-deck runs that fit the stand-in did not, and at typical its ring then ran 19,000 ppm above the fit at the settled filter voltage (3.096 GHz at 0.836 V against 3.047 GHz at 0.862 V in the fit), so its phase error spread over 293 ps in ten cycles and ``locked`` read 0. The damping moves the transistor ring's frequency, so the transistor runs are back on plain trap, as the fits are. The same typical transistor deck on plain trap, cut to 32 ns, runs its ring at 3.03691 GHz over 8 to 20 ns and 3.03775 GHz over 20 to 32 ns (-195 and +84 ppm from the channel), with vctrl moving from 0.8349 to 0.8337 V as the loop pulls it (schematic, outside the sign-off). Because the stops follow the deck's event timing, this carries the fast run past 1 us but does not rule out a stop at another instant. It did not. On the present circuits the fast settling run, outside the sign-off with ``xmu=0.4`` and, after its operating point failed once, ``gmin=1e-13``, stopped at 198 ns with the same step of 8.2305e-24 s in the same device, and its operating point printed the VBIC model's warning about power dissipation and the heat sink. The thermal node of branch A's pair at fast is the next thing to examine.

Settling run stopped on REF breakpoints
---------------------------------------

The fast settling run on damped trap (``xmu=0.4``, and ``gmin=1e-13`` after its first operating point failed) stopped at exactly 198.000 ns, the start of a REF falling edge, with a step of 8.2305e-24 s and ``xrbuf.xqap`` named. Rerun alone from the same deck it stopped at the same instant in 483 CPU s (loop bench's settling deck, fast, schematic), so the stop is deterministic. The solution at 198.000 ns holds no NaN and no node near a limit. ngspice accepts the time point on the breakpoint and then fails Newton on the first step after it at every step size, from 0.66 ps down to the minimum step of 1e-11 times the maximum step (6.6e-23 s). The printed step of 8.2305e-24 s is one eighth of that minimum. No logic event lies near the stop (the last code change was at 195.69 ns and the last ring edge at 197.95 ns), so the bridges are not involved.

The stop moves with the deck's timing but stays on REF breakpoints. With every corner of REF's PWL moved 0.5 ps later, the deck stopped at 54.0005 ns, again at the start of a falling edge, now with the PFD's ``xqe1`` named (141 CPU s), and it stopped at the same instant without KLU. Over the same first 70 ns the shifted deck ran through on plain trap, on gear, with REF from a sine, with the HBTs' self-heating switched off (``selft=0``, as a test only), and with the same REF waveform given as a B-source ``pwl(time, ...)``, which sets no breakpoints. On the unshifted deck gear ran through 198 ns to 260 ns (683 CPU s), and so did damped trap with the B-source REF, to 221 ns (546 CPU s). The same waveform without breakpoints passes both instants on the same solver, so the trigger is ngspice's restart on a REF breakpoint (first order and a cut step), not a fault of the circuit. The pass without self-heating suggests that the VBIC thermal node takes part, but one pass of a stop this sensitive to timing proves little.

Gear is no fix. With the settling and alignment runs on gear the fast settling run went through to its end and locked (``settle_locked = 1``, 2.37 ps static error, -63.25 dBc, 685.9 mVppd, vctrl 0.79285 V, 24.8 CPU minutes, loop bench at fast with ``-error 0.02 -cycles 16``, schematic), but the typical settling run on gear stopped at exactly 150.000 ns, the start of a REF falling edge, in the PFD's ``xqe1`` with the same step (340 CPU s, same bench at typical). REF is now a B-source ``pwl`` of time with the same corners as before, so the decks have no REF breakpoints, and every run keeps its solver (damped trap for the settling decks, plain trap for the transistor decks). The B-source cost about the same CPU time a simulated ns as the PWL source (2.47 against 2.44 s on the fast deck). The DTC decks that preset the gain keep their periodic PWL source, because they are short and measure a difference of two runs. Once that source started at REF's mean level, the edge count of their delay measure, which began at zero, took REF's first rise at code 255 and not at code 0, and the bench stopped with a DTC delay that did not rise with its code (8.33 ns at code 0, 0.78 ns at code 255, fast). The measure now counts edges from 4 ns on and reads 325.9 and 778.3 ps, an LSB of 1.774 ps against 1.776 ps with the earlier PULSE source (DTC decks of the loop bench, fast, schematic). With REF from the B-source, the settling runs went through at all three corners in the CI run that the README names, and every transistor run locked.

Ring frequency creeping in the transistor run
---------------------------------------------

At slow the settling run locked, but the transistor run did not hold lock. Its phase error wandered over 31 ps in the ten cycles before the step and grew from 16 to 45 ps after it, and the correction sign read wrong (CI run of the loop bench, slow, schematic). The transistor ring's frequency crept up from the whole deck's operating point. On the ring's own deck at slow (band 6, vctrl 1.0 V, T_ring/50) it ran at 3.04178 GHz at 10 ns and 3.04357 GHz at 580 ns (+590 ppm), still rising by about 75 ppm every 100 ns. The regulator and the bias filters were not the cause, because VREG moved by less than 1 mV and the bias gate lines by less than 0.01 mV over the run. The cause is the bands that are switched off. At the operating point the ring is at rest and their bottom plates sit at 0 V. Once the ring swings, each off switch's drain junction pumps its plate up, and only leakage pulls it back, so the plates rise by 14 to 19 mV over 1.5 us and the ring speeds up by about 1000 ppm (band 6 has bits 0, 3 and 4 off). The whole deck's refit was made in the first 24 ns, so the transistor run drifted away from the stand-in's frequency. The bench now runs the ring's own deck for 1.5 us beside the whole deck's operating point and starts every whole-deck run at a set filter voltage with each slow node moved by its change on that deck (see the loop bench's note).

With the slow nodes handed over, the whole deck's channel at slow moved from 0.9999 V to 0.9861 V, and its Kv over plus and minus 50 mV from 301.8 to 256.8 MHz/V. A transistor run at slow, started at the CI settling run's filter voltage moved by the same 13.8 mV, read ``locked = 1`` with the right correction sign (16.6 ps static error, -54.8 dBc, 528.5 mVppd, 25.8 CPU minutes, loop bench, schematic). It still started about 700 ppm fast, so the error rose by about 6 ps a cycle over the ten cycles (50.4 ps pk-pk) before the loop pulled it back to 2 ps by the end of the step record. The likely cause is the fit, because the plates were handed over from the channel voltage to both fit runs, and the ring's frequency then bends between them (+2130 ppm at 0.936 V and +636 ppm at 1.036 V against the fit at rest). A narrower fit span, or the slow state run at each fit voltage, has not been tried.

The plates now have a DC path in the ring itself, a 50 kOhm rhigh from each bottom plate to VSS, so the ring holds its frequency from the operating point (+49 ppm after 500 ns and +110 ppm after 1.5 us at slow, against +533 and +1096 ppm with floating plates, ring deck, schematic). The bench's 1.5 us slow-state run and its hand-over were removed with that change, and a full slow loop bench on the new ring was first made in the CI run that the README names.

The transistor run's REF step also fell 1 ns after a REF edge. At slow the sampling edge comes 1.07 ns after REF, so the first row of the step response was the last edge before the step, and its error could never show the jump. The step now falls half a reference period after a REF edge.


Co-simulated logic missing in a run folder with capitals
--------------------------------------------------------

A loop bench run in a folder whose path held a capital letter ran every deck with ``d_cosim`` without its logic. ngspice folds the case of ``sim_args``, so Icarus could not open the compiled logic, printed "Unable to open input file" in the run's ``.progress`` file and left the bridges at their undefined level. The whole-deck runs then hung at the first time step. The bench now names the logic relative to the run folder, in which ngspice runs.

Operating points that end on NaN under KLU
------------------------------------------

In the CI run of the loop bench after the ring's band plates were tied and the comparator, bias and sampler changed, two decks that had converged before ended on NaN at every node. At slow the whole deck's ring run at 1.007 V lost its operating point while the run at 0.907 V converged, and at fast the settling run's alignment deck did. Putting back any one of the earlier comparator, bias or sampler subcircuits made the fast deck converge, and so did each of four option changes (``itl1=500``, ``gmin=1e-13``, ``reltol=5e-4``, or no ``noopiter`` with ``gminsteps=20``), about 13 CPU s a try. The failure follows the solver's path, not a circuit fault. With ``itl1=500`` alone the fast deck still lost its operating point once its transient ran its full length, so the option set is not a fix by itself. The settling decks now run with ``itl1=500``, and a settling deck whose operating point fails is run again with ``gmin=1e-13`` and then with ``reltol=5e-4``. A whole-deck ring run that fails is moved 15 mV towards the channel, twice at most. At slow the run at 1.007 V then went to 0.992 V and converged, and at fast the alignment and settling decks converged on their second try (loop bench outside the sign-off, schematic).

Sampling edges drifting at the start of the transistor run
----------------------------------------------------------

The transistor run's static error read 14.2 ps at typical and 26.4 ps at slow over its ten cycles before the step, while the same runs settled to about 5 ps at both corners by the end of the step record (loop bench outside the sign-off, plain trap, schematic). The phase error climbed from about 1 ps at the third sampling edge to 34 ps at slow within five cycles and then decayed with the filter's zero. Its step response therefore sat 11 ps (typical) and 23 ps (slow) below the level before the step, which the model read as a 39.6 % and 108.3 % disagreement. The cause is the reference buffer's AC-coupled input (0.38 pF into 15 kOhm, about 11 ns) and clock path (0.2 pF, about 23 ns). The loop bench's REF source rested at 0 V through the operating point, so the coupling capacitors charged towards REF's mean once it switched, and the delay from REF to the falling sclk rose from 384 ps at the third edge to 415 ps after ten (refbuf and DTC at code 0, typical, 17 edges). The DTC bench and the model bench already started REF at its mean level or waited six cycles, but the loop bench's REF source and its DTC decks did not. REF now rests at 0.6 V and falls half a period before its first edge, and the same deck then moves by 4.4 ps from the third edge to the seventeenth instead of 31 ps.

Device ratings
--------------

The repair of the HBT and thin-oxide ratings met these failures. Each block note gives its own figures.

- DTC tails on hv devices. Full-size sg13_hv_nmos tails placed straight on the emitter nodes raised the INL at typical from 0.72 to 9.7 ps, because their drain capacitance made the tail current overshoot as the pair switched (an ideal tail in place of XMT5 gave 4.3 ps). Series rppd drops under the tails, with small hv units for XMT5 and XMT8, brought it back to 1.19 ps. The small units then failed to track their 10u/2u mirror diode at ff and -40 C, so the tails carried far more current and the range fell to 159 ps at fast. The fix gives those tails a diode of their own geometry (DTC note).
- DTC bottom-plate clamps. On a 1 ns ramp of both rails the open bottom plates follow dp up before VDDD turns the refresh switches on. Clamps to the plates' bias level held nothing, because the plates' charge lifted that level. hv clamps to VSS gated from the VDDA side held the plates at about 1.1 V, but also held dp and dn down, so XQ62 reached 2.54 V at fast, and they were removed. A clamp must let the plates rise with dp, for example to a level that follows VDDA. This is open.
- Prescaler reset, second round. An npn13G2v cascode with its base at 0.62 VDDA kept both devices within rating but lost the operating point at typical and slow (VBIC NaN). An emitter return that sank 0.4 mA lost it at typical, most likely because q1n fell far enough to saturate the first slave's tracking device. The reset now keeps 0.3 mA into a local copy of rst_n with a 2.5 kOhm collector rppd. A plain inverter on its base gave a 2.09 V peak just after release, because the collector rose before the emitter, and a NAND of rst_n and its copy fixed that.
- Output buffer hold-up. The 0.9 pF hold-up capacitor on the tail lifted it to 1.87 V on a ramp at fast, so the tail mirror and the pair's reverse VBE passed 1.6 V. 0.45 pF holds every figure within 1.6 V at typical, slow and fast. The testbench's ramp run with VDDD alone up first found no operating point at fast, so it now starts with every rail at 0 V.
- DTC tail replicas. A DC sweep of a tail replica inside the DTC testbench found no solution through gmin or source stepping. The replicas now sit at fixed drain voltages and are read from the transient.
- Prescaler reset. An sg13_hv_nmos reset switch on q1n, and an hv MOS cascode over the npn13G2 reset device, both left the latches without a DC state at slow (VBIC NaN). An emitter return to rst_n lost the output buffer bench's operating point with three prescalers on one rst_n buffer. The npn13G2 reset was kept, and its VCE stays open (prescaler note).
- Prescaler gate clamps. An hv clamp driven by an RC pulse from VDDA turned on too late (1.96 V on the gate), and an lv clamp enabled while ib_pre is dead broke the operating point at ss_bcs, so neither was kept.
- Output buffer pair. An npn13G2v pair loaded the ring buffer's branch A from 554 to 93 mVpp a side. A common 20 Ohm drop in the loads holds the npn13G2 pair at 1.46 V VCE at fast instead.
- Hold-up capacitors on CML tails. Capacitors placed straight on the tails took switching current at each clock edge and the swings grew. A series resistor fixed it.
- Reference buffer on a ramp. The npn13G2v pair alone still saw 2.65 V on a 1 ns ramp, because the common-mode level lags about 25 ns. A tail hold-up fixed it.
- Bias pins on a ramp. The ring's and ring buffer's bias pins rose to VDDA while VREG lagged, because their followers had no drain supply yet. lv PMOS clamps gated by the followers' drain node hold them at 1.50 V at most.
- Ring near threshold when hot. The ring's swing fell to 0.171 V at fast_hot with -227 ppm/K of drift. A larger PTAT share of the tail fixed both, and moved the slowest band at fast_hot to 2.506 GHz, just above 2.5 GHz (ring note).
- V-to-I follower. XMP1 sat in triode at slow_cold because the follower's VSG set its drain. A lower follower current alone dropped the V-to-I's pole to 22 MHz once the follower's n-well was counted, so the follower became a wide short device at a higher current.

Rail-ramp bench with the whole VDDA load
----------------------------------------

The first rail-ramp runs with the reference buffer, DTC, prescaler and output buffer ended on the VBIC NaN in three ways. The prescaler's latches sat balanced while branch A of the ring buffer had no difference, the AC-coupled reference pair balanced while REF was held still, and the idle ring buffer of the 10 us setup was unpowered through the short ramps. The bench now pulls about 1 mA on one output of branch A until 8 ns after the ring's kick and 0.1 mA on the reference buffer's rp until REF's first edge, and the 10 us setup loads VREG with rppd dividers in place of branch A. At slow the 100 ns ramp still ends on NaN at 0.90 us in the ring buffer.

Sampler with hold capacitors
----------------------------

The larger hold node delayed the ring buffer, so the sampler testbench's fixed advance no longer bracketed the held zero and Kd read negative. A first pass now places each pair of channels on the ring's crossing with ``alter``, and the coupling's bias resistor went from 10 to 1 kOhm, because the 10 kOhm coupling settled too slowly for that pass. The Gm's source node floated at the window's opening and dumped charge into vctrl, and a gate of its own (``gate_q``) fixed that at the bottom of the span. Halving the comparator's input pair, so that the hold capacitor exceeds its gate, halved the transconductance ahead of the latch and raised the offset from 5.57 to 9.98 mV at typical (comparator note).

Loop bench start
----------------

The settling run's start error first read -8.2 ps, because the bench took it at cycle 0, whose sampling edge still carries the accumulator's reset code. It is now taken at cycle 3, the aligned edge (67.6 ps and 374 ppm at typical). The model's settling time first counted the residue pattern of N = 24.3 as a frequency error (up to 2.7 ps a ten-edge window, about 37 ppm) and read 648 ns in place of 360 ns on the test case. The locked plant's own errors are now subtracted. The model's loop part ran at a lower priority and held the settling run back by 239 s, so it now runs at the chain's priority.

Device limits in the loop bench
-------------------------------

The first short transistor run with the device-limit measure stopped with "gave no vcev_max_v", because the deck of that time held no npn13G2v and the measure rightly prints no figure for a class with no device. The bench now accepts a missing figure only when the measure reports that its class is empty, and that row then fails as unmeasured instead of stopping the whole bench.

Whole-rail ripple deck
----------------------

The first deck with every block on the rippled rail failed at parse time, because its band-code sources had the same names as the DTC's code sources. They were renamed. The whole-rail deck costs about 520 CPU s a run against 87 s for the old runs of the ring's rails, most of it in the sampler, comparator, DTC and charge pump, and two decks for the two sides cost more than one, so one deck serves both sides.

Loop runs 2.5 times dearer
--------------------------

In the CI run on e23770f the settling runs took 28.1, 34.7 and 39.2 CPU minutes (typical, slow, fast) for 400, 540 and 468 ns of settling, against 10.8, 9.7 and 12.4 minutes before, and the fast transistor run about 8.5 CPU s a simulated ns against 3.5. The fast settling deck wrote 87,154 time points for 566 ns, which is the 6.58 ps maximum step, so the step count is normal and each point costs about 2.5 times more. The settling run on the circuits before the rating repairs, with the new 0.2-period start, took 29 CPU minutes on a loaded machine. A 40 ns piece of the typical settling deck, operating point included, took 144 CPU s with the present blocks and 134 CPU s with the sampler, DTC, comparator, ring buffer, reference buffer, bias and output buffer of the commit before the repairs (one run each, outside the sign-off), so the blocks explain only a small part of it. The 0.2-period start, the bench's templates or the longer runs were not yet separated. The fast chain then takes over 90 minutes alone, so CI overruns its 90 minutes.

The loop bench of commit e5e58a5, whose CI run had given the 10.8 minutes above, was then run beside the present bench on this machine at typical with a 40 ns settling time (outside the sign-off). Its open-loop alignment run of 42 ns took 189 CPU s against the present bench's 149 s, and both settling decks had spent 6.1 and 6.3 CPU minutes when they were stopped at the same point. The same old deck costs as much as the new one here, so the rise is the machine's speed and not the decks, the start or the templates. A short DTC deck took 29 CPU s with about five runs on the machine and 32 s with ten, so the load adds only about 10%. The CPU budget cannot be won back inside the runs, so the transistor run no longer waits for the settling run: both start side by side from the whole deck's fit (see the loop bench's note), the step record is 12 cycles instead of 30, and the fast corner's runs go first. Started at the fitted channel with no phase offset, the slow transistor run's static window (cycles 19 to 26) drifted by 2.18 ps, over the bench's 2 ps, because its own loop locks 10.2 ps off where the settling run's locked 2.7 ps off (loop bench outside the sign-off, slow, schematic). The step now comes at cycle 33 and the window is cycles 25 to 32.

Divider counts of 26 and 23 at typical
--------------------------------------

The typical transistor run read ``count_ok = 0`` with counts of 24, 26, 23, 24, 26, 23 and so on, whose sums were right. The divider's rising edge trailed its launching ring edge by close to a whole ring period and lay 9 ps before the next ring crossing, and in each swallow cycle it came about 10 ps later, 1.3 ps after that crossing, so the measure gave the swallow cycle a count of 26 and the next one 23 (signoff sim of the loop bench at typical, schematic). The divider itself counted right. The measure now refers every edge to the middle of the ring cycle at the edges' median lag, which reads 24 and 25 at typical, slow and fast on the records of that run and of the slow and fast runs outside the sign-off, and in the CI run on 59c51e1, and still reads a slip of a whole ring cycle as a wrong count (tests of the loop measurements).

Rail-ramp stops at the bias start-up and the reset release
----------------------------------------------------------

In the CI run on e23770f the rail-ramp bench stopped at slow at 12.0 us and at fast at 56.5 ns, each with a time step too small. At fast the stop came on the 1 ns ramp as the bias fired and the reference buffer's tail mirror pulled its tail from 1.07 V to 0.5 V. On copies of the deck it stayed there with the DTC, prescaler and output buffer removed, and it ran through with the reference buffer removed, with its pair's self-heating switched off (``selft=0``, as a test only) or with a 1 ns step limit. At slow the stop came 15 ns into the release of the prescaler's reset, with every latch in a defined state. The stops follow the step sequence where many devices switch together, and any change of the circuit moves them. The likely mechanism is the VBIC model's thermal node: an iterate that takes the device temperature below 0 K returns NaN, and ngspice replaces a NaN only the first time, which every deck uses up at its operating point. Grids of 1 ns breakpoints over the start-ups and releases carried both stop points but stopped later (fast at 495 ns, slow at 2.002 us, typical at 5.72 us) and made the typical 10 us ramp cost about four times more, and damped trap (``xmu=0.4``) carried fast only to 104 ns, so neither was kept (signoff sim of the rail-ramp bench on copies, schematic).

On a fast ramp the bias fires 40 to 110 ns after the rails while VREG comes up about 1 us later, so every tail mirror on VDDA conducts while the ring buffer's branch A is still near 0 V. Repairs tried on copies of the circuits, and not yet in them because they were made after this commit's loop runs: a 200 kOhm bleed from each prescaler latch's emitter node to its tail and a diode-connected npn13G2 from VDDD on each of its six tails kept every prescaler clock pair within 1.6 V (was 2.15 V) with the block bench's ratios, delays and currents unchanged, and 40 fF from VDDA through 5 kOhm onto the DTC limiter's tail t6 brought the largest npn13G2v to 2.09 V (was 2.41 V) with dtc_range and dtc_inl still met at typical, slow and fast. Still open on those copies: the output buffer's pair at 2.50 V, because its mirror pulls the tail to VSS once the bias is up while its off side keeps only 0.14 V of margin at fast in operation, so it needs a bias that waits for VREG or an npn13G2v pair with a tail keeper; the prescaler's output-stage gates at 2.01 to 2.23 V through the coupling capacitors; and the DTC receiver's gates at 1.79 V before the level-shift sinks' gate node has charged.

PFD released just after a clk edge
----------------------------------

Lock from power-up ended in FAULT on some channels and start phases once the logic bench's plant reset its PFD on ``clr`` as the circuit does. ``clr`` held both PFD flip-flops in reset and fell just after a ``clk`` edge, because it came from registers clocked by ``clk``. The ``clk`` flip-flop missed that edge, so a ``div`` edge more than about 0.6 ns later was taken first and paired with the next ``clk``. The PFD then drove ``dn`` for most of a reference period although the ring was slow, set ``esc``, and every escape in FLL raised ``clr`` again and repeated the mispairing. On the bench's 16 ``clr`` cases (N = 24.3 and 24.0 on the band laws of typical, fast and slow_cold and on the model's own, four start phases each) the logic as it was gave 3 FAULT endings and 4 locks on the second try at 36.2 to 36.7 us, with vctrl pumped to about 0 V in the failed tries (logic bench, model). The PFD testbench shows the same on transistors: released 0.25 ns after a rising edge with ``div`` 1.0 ns late, it gives 6.6 ns of ``dn`` and no ``up`` over two reference cycles at typical, and sets the flag (schematic). The old plant kept its PFD state through ``clr``, so no bench had shown it.

The first repair moved ``clr`` to REF's falling edge alone. All 16 cases then locked at 18.2 to 18.7 us, but the lock-time runs on the model bench's loop-part figures at fast (``model.locktime``, outside the sign-off) did not lock N = 20 with fractions 0, 2^-24 and 2^-12 within 100 us. There the channel sits in band 31 near 0.42 V, 6% below the ring at the preset, and an escape every few cycles reset the PFD and wiped the pairing that lets it detect frequency. The same runs on the unrepaired logic locked N = 20 but failed N = 28 + 2^-12 and the band-edge channel.

The PFD's reset is now ``clr`` while ``en`` is low, so in FLL an escape's ``clr`` clears only the flag, and the logic registers ``clr`` and ``cpen`` on REF's falling edge, so the PFD leaves reset half a period before the next ``clk`` edge. Every one of the 11 lock-time channels then locked at the first try in 18.22 to 18.75 us on the loop-part figures of typical, fast and slow_cold (model, rail settling left out), and the logic bench gives 43 cases and 0 failures, four new cases at N = 20 on the fast band law among them. The loop decks hold ``cpen`` low and release ``clr`` 50 ps into the transient as before, so their operating point still has the PFD in reset.

Sign-off over its 90 minutes
----------------------------

The CI runs on 623be30 and 370887e took 104.5 and 105.8 minutes on 8 cores, against 81 minutes on 59c51e1 with the same decks but for four static devices in the PFD. The two later commits differ only in a test's helper and the documents, yet the second run's settling runs cost 7 to 12% more CPU time than the first's. Against 59c51e1 every loop run cost 20 to 41% more CPU time, and the model bench's decks that hold no PFD cost 18 to 50% more than the same decks outside the sign-off beside five other jobs, so the rise comes with the machine's load and not with the decks. While the model bench ran, 20 to 25 simulations shared the 8 cores (load average 14 to 26, read during both runs). The loop bench, the longest chain, ended 77 to 83 minutes into the run and the faults took 22 to 27 more. No change has been made for it yet. The faults phase reruns the whole model bench at three corners for ``bias_ptat_unfiltered``, which is the first place to cut.

The CI run on ced93dc, which changes only the calibration logic and the logic bench's cases, took 89.3 minutes (68.4 of spec items and 18.7 of faults), with load averages of 17.7 and 25.9 read twice in its first half hour, close to the earlier runs. Its settling runs took 24.0, 28.7 and 34.3 CPU minutes and its transistor runs 36.0, 33.2 and 47.9 (typical, slow, fast), 20 to 29% less than on 370887e with the same decks, so the run time follows the machine's speed from run to run. CI kept to its 90 minutes this time with almost no margin, so the cut named above is still needed.

Calibration just outside 2^-6 of an integer
-------------------------------------------

Lock cases at N = 23 + 2^-6 + 1e-4 and 23 + 1 - 2^-6 - 1e-4 (fraction words 0x040000 + 1678 and 0xFC0000 - 1678) with seeds 3, 5 and 7 failed five of six: four were still in CAL and one in CHECK at 40 us, and seed 3 at the first channel locked at 24.88 us with G 1.59% low (logic bench, model, commit a1617e9). No earlier lock case had a fraction just outside the burst's 2^-6. There the code ramps through its range in about 64 cycles and the loop tracks out the ramp, so only the wraps carry the gain error. A trace of the seed-5 case showed G swinging between about 158 and 190 codes (one ring period is 164) at the first step of one code for some 1200 cycles. After each wrap the phase error kept its sign for some 30 cycles, each of those cycles moved G by a whole code the same way, and so one wrap moved G by 10 to 20% and the windows of 64 updates never balanced. A Python copy of the calibration on ``model.plant`` (outside the sign-off, not kept) showed the same at 23 + 1 - 2^-6 - 1e-4: G alternated between about 132 and 166 codes from one window to the next.

A wider burst, to 2^-5, was tried first on a copy of the logic. The six cases then locked at 18.2 to 18.7 us, but at 23 + 2^-5 - 2^-24 with seeds 3, 5 and 7 and at 20 + 2^-5 - 2^-24 with seed 3 none locked within 40 us: the ring has to move 3.9 MHz to the integer channel and back, and at N = 23 the phase error ran through half a ring period after CAL, while at N = 20 the first try already failed in HANDOVER (logic bench plant, model). The burst therefore stays within 2^-6.

In the Python copy, over 16 fractions and 8 seeds at N = 23 on the typical plant, a 16-cycle mean alone removed the swing but left fraction 1/3 1.3% off, whose middle code sits at the mean; a G/8 band around the mean alone left 23 + 2^-6 + 1e-4 1.2% off; with both and a last step of 1/32 code the worst was 0.7%. On the logic bench's plant that calibration, still starting at one code, locked every boundary case, but CAL took up to 1188 cycles on the fast band law against its 1500-cycle limit. Starting at half a code instead, with the same last step, CAL took 385 to 847 cycles over 37 channels between 2^-6 + 1e-4 and 0.63 at N = 20 to 27 on the typical, fast and slow_cold band laws, every one locked within 40 us, and G was within 0.96% (runs on the logic bench's plant outside its case list, model).

The calibration now averages the code over 16 cycles, makes no update within G/8 of the mean, and steps from half a code down to 1/32 code, with G held in 8.5. The logic bench gives 53 cases and 0 failures, ten boundary cases among them (the two channels at three seeds, and at seed 3 on the fast and slow_cold band laws), which lock at 19.02 to 22.57 us with G within 0.66%. The lock-time runs on the model bench's loop-part figures (``model.locktime``, outside the sign-off, rail settling left out) give 19.73, 19.72 and 20.28 us at typical, fast and slow_cold, against 18.22 to 18.75 us before, since calibration now takes longer. Two figures of those 37 channels stay close to or outside their mark and were not changed here: N = 27.5 on the slow_cold band law calibrates 0.96% low, where the logic before gave 0.86% low, because only codes 0 and G/2 are used and the DTC's nonlinearity at G/2 sets the sign-LMS result; and N = 27 + 1 - 2^-6 - 1e-4 on that band law with seed 5 failed its first try in HANDOVER, before any calibration, and locked at 31.78 us on the second, as the logic before did at 30.98 us.
