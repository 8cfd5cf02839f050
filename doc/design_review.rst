Design review
=============

The plan was reviewed before any circuit was drawn, from the specification and the plan alone, and each finding below came with a concrete failing case (R1 to R23). A second reading of the plan added the cases S1 to S5, which were found by reading alone, with nothing simulated. The first closed loop on schematic was then reviewed from its netlists, notes and waveforms and from short runs on copies of its decks, which added R24 to R31, and a reading of the revised plan found R32 to R36 in the fixes themselves. The loop that then locked was reviewed again, which added R37 to R58. Every fix went into the plan, and no limit was eased.

The last column names the test or run that covers each finding, the corner it ran at and what it gave. A figure is schematic unless it is called a model figure. The model figures come from ``model/report.py`` on the first-cut typical figures in ``tests/cases/model/typical.json``, or from the logic bench, whose plant ``model.plant`` carries the same figures. A run that is not yet made says so and gives the reason, and the part that it waits for stands in ``signoff/pending``. The loop bench makes its transistor run at every corner.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 28 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - At N = 20.0, 24.0 or 28.0, or within about 2^-11 of an integer, the residue stands still or ramps slowly. The loop tracks the ramp, and sign-LMS on (r - 1/2) integrates the comparator's offset instead of the gain error, so the gain walks to a rail and lock is never declared. A preset gain instead leaves a sawtooth of the gain error times T_ring over root 12 (11.5 ps rms for 10% at 2.5 GHz).
     - Within 2^-6 of an integer, calibrate in a burst with the residue frozen, a PRBS choosing code G or 0, and correlate the comparator sign with the PRBS. Elsewhere the regressor is the sign of (r minus its running mean), with no update while r stands still.
     - The logic bench (cocotb on Icarus around ``model.plant``, typical, model) runs fractions 0, 2^-24, 2^-12, 0.37, 1/2 and 1 - 2^-24 at N = 20 and 28. Every case locks in 18.74 to 19.26 us with G within 0.73% of one ring period, and the bench reports 23 cases and 0 failures. The model's jitter sweep gives 3.04 ps at its worst channel, N = 20 + 2^-12 (model estimate, typical). The model bench sweeps the channels at typical, slow and fast, and its worst channel is N = 20 + 2^-12 at each (model).
   * - R2
     - high
     - 5 mA into 100 Ohm loads beside the 100 Ohm differential load gives 333 mVppd (321 at fast) against 400 mVppd.
     - 6.5 mA into 200 Ohm rppd loads with a tail that tracks the loads, at least 440 mVppd at every corner.
     - Row out_swing of the loop bench's transistor run gives 610, 528 and 648 mVppd (typical, slow, fast, loop bench transistor run, schematic). The output buffer testbench, driven from the real ring buffer with the prescaler on branch A, gives at least 603, 459 and 685 mVppd over its three channels (typical, slow, fast, schematic), after branch A's loads were raised to about 600 Ohm.
   * - R3
     - high
     - At the slow corner (2.375 V, 125 C) a 1.9 V regulator with a 5.1 to 6.3 mA load drops out, PSRR falls to 0 to 6 dB and ripple jitter reaches 9.5 to 19 ps pk-pk.
     - VREG of 1.8 V, dropout at most 0.3 V at 7.5 mA at the slow corner with its reference 2% high, CML stacks checked with VBE of 0.95 V at -40 C.
     - The regulator testbench gives a dropout of 0.128 V at 7.5 mA with the reference 2% high and 0.414 V of headroom at slow, and 31.7, 29.7 and 33.6 dB of rejection at 10 MHz (typical, slow, fast, schematic). In the ripple bench (``benches/blocks/ripple.sp``) the regulator's own path adds 0.13, 0.35 and 0.11 ps pk-pk (same corners, schematic, open loop). The model bench gives supply_jitter of 4.44, 6.53 and 2.92 ps pk-pk (typical, slow, fast, model).
   * - R4
     - high
     - The ring buffer's common mode (about 1.78 V) lies above the sampler's 1.2 V gate drive, so an NMOS switch never turns on and a PMOS switch's junction forward-biases.
     - The sampler AC-couples the ring tap through cap_cmim, biases it at about 0.35 V with rppd, and uses NMOS switches, with PMOS inputs in the Gm and comparator.
     - The loop bench closes the loop through the transistor sampler in both of its runs, and its lock figures are settle_locked = 1 at every corner and locked = 1 at typical and fast, while at slow the transistor run's correction sign reads wrong (loop bench, schematic). The sampler bench, driven from the ring buffer, gives Kd of 1.76 to 2.08, 1.13 to 1.93 and 1.93 to 2.02 uA/rad over the span (typical, slow, fast, schematic). The model bench takes Kd of 0.99, 0.88 and 0.94 uA/rad from its own sampler run, driven by the ring buffer at the channel (typical, slow, fast, schematic).
   * - R5
     - high
     - At the fast corner rppd and cap_cmim shrink a 440 ps DTC range to about 352 ps, below 400 ps.
     - Widest range at least 520 ps at typical, LSB at most 2.5 ps.
     - Row dtc_range of the DTC bench with mismatch (``benches/dtc.sp``, codes stepped as the loop steps them, five samples a corner) gives 531 to 546, 621 to 645 and 446 to 456 ps (typical, slow, fast, schematic), so it is met at every corner. The block bench gives a mean LSB of 2.11, 2.49 and 1.76 ps, and with mismatch the LSB reaches 2.56 ps in one sample at slow, just over 2.5 ps.
   * - R6
     - high
     - A write from N = 20.0 to 28.0 in lock, or heating from -40 to 125 C, restarts frequency lock in the old band, which cannot reach the channel, and the loop stays unlocked.
     - Loss of lock, an FLL timeout (12 us) or a write to N_int or the fraction restarts at band search, and two failed tries raise a fault flag.
     - In the logic bench (typical, model) a change from N = 20 to 28 in lock relocks at 3.5000 GHz after 16.66 us, an FLL that never settles gives two band searches and then the fault flag at 38.3 us, and warming from -40 to 125 C holds lock without a restart. The model bench's lock time does not include a channel change.
   * - R7
     - medium
     - At the fast corner near 2.5 GHz a 6.0% fine range leaves 4.4 to 4.8% band overlap against 5%.
     - Fine range at least 7.5% in every band (Kv at least 190 MHz/V over a 0.4 to 1.6 V span).
     - Row band_overlap of the ring bench gives 9.07, 7.44 and 8.17% (typical, slow, fast, schematic), and the fine range is at least 10.0% in every band that touches 2.5 to 3.5 GHz. Kv at the top of the span at fast is 154 MHz/V, below 190 MHz/V. The crossings sweep is not yet run, because its bench is not built.
   * - R8
     - medium
     - With the figures taken in the last 0.5 us after the phase step, the ring still moves by 11 to 35 ppm, so a 10 ppm lock test fails a working loop.
     - Settle 1.0 us, take the figures from the 32 cycles before the step, and record 48 cycles after it. Lock is a 10 ps peak-to-peak phase band and a mean frequency within 50 ppm.
     - The loop bench settles for 600 ns (see R31) and judges lock over the next 32 cycles with ``model/loopmeasure.py``, whose lock-decision tests in ``tests/test_loopmeasure.py`` run in ``make test``. The settling run gives settle_locked = 1 at typical, slow and fast, with 5.4, 8.5 and 2.6 ps of static error (loop bench settling run, schematic).
   * - R9
     - medium
     - In the lowest-Kv band with a 50 to 100 uA charge pump, the FLL crosses over near the filter zero with 29 to 39 degrees of phase margin.
     - Charge pump of about 9 uA times N_int (180 to 250 uA), off in lock.
     - The charge pump testbench gives 178.7 and 247.5 uA of up current at k = 20 and 28 at typical, 171.9 to 262.1 uA over the corners and the span, and under 3 fC in 1 us with the pump off (schematic). The logic bench's FLL brings every channel to lock on the typical model plant. The model bench gives lock times of 19.8, 18.8 and 18.7 us with the pump current and Kv measured at each corner (typical, slow, fast, model).
   * - R10
     - medium
     - A closed loop of about 650 devices over 1.7 us at 50 steps a ring cycle takes an estimated 45 to 60 CPU minutes a corner.
     - Measure the CPU time at typical first, and above 30 minutes use the settling run with a behavioural ring and dividers plus a transistor run started in lock.
     - The loop bench is split into a settling run with stand-in ring, V-to-I and dividers and a transistor run started in lock (R31, R34), and it prints the CPU minutes of each run. At typical the settling run takes 26.8 CPU minutes and the transistor run 24.2, and the whole bench 63.1 (loop bench, schematic).
   * - R11
     - high
     - The switch's track lag (Ron times Chold) shifts the held zero from the ring's crossing by 8 to 40 ps.
     - Ron times Chold at most 5 ps, inside the static-error budget.
     - The sampler bench gives Ron times Chold of 3.74, 5.04 and 3.18 ps (typical, slow, fast, schematic), so slow is 0.04 ps over 5 ps. Row static_error of the transistor run gives 13.0, 9.1 and 12.2 ps (typical, slow, fast, loop bench transistor run, schematic). The model bench does not print Ron times Chold.
   * - R12
     - low
     - The power table left out the reference buffer.
     - Counted.
     - Row power of the transistor run, which counts both rails of the PLL but not the logic's cells, gives 42.2 mW at typical (loop bench transistor run, schematic). The logic's share is not counted.
   * - R13
     - high
     - Near the right band the divider runs at about 125 MHz, so a REF-clocked synchroniser sees only the beat and every count reads low. A 1.2 ns escape pulse is missed by a plain synchroniser.
     - A small logic domain clocked by the divider counts over a window handed across from REF, and the PFD's escape flags are sticky until cleared.
     - In the logic bench (model) the divider at 0.9, 1.0 and 1.1 times 125 MHz counts 115 to 116, 128 and 140 to 141 in the window and the search takes the right band, and a single escape drops lock and restarts band search within 12 cycles. The PFD testbench sets its sticky flag after a 1.4 ns error and clears it with ``clr`` at typical, slow and fast (schematic).
   * - R14
     - high
     - With the comparator's sign one cycle late against the residue, sign-LMS drives the gain away for fractions with lag times fraction between 0.21 and 0.79.
     - The calibration pipeline is fixed: code from r_k before edge k+1, decision on edge k+1 captured before the next code change, update at k+2 with r_k.
     - In the logic bench (typical, model) fractions 0.37 and 0.5 at N = 20 and 28 lock with G within 0.2% of one ring period. With the planted one-cycle lag (``tests/faults/calibration_lag.patch``) 15 of the 23 cases fail, and the sign-off's fault check catches it.
   * - R15
     - high
     - The hold node switched every REF cycle on the branch that feeds the output buffer phase-modulates the output, up to -30 dBc at 50 fF.
     - The sampler has its own ring-buffer branch, and a dummy sampler in antiphase keeps that branch's load constant.
     - Row ref_spur of the transistor run gives -50.6, -53.9 and -47.4 dBc (typical, slow, fast, loop bench transistor run, schematic).
   * - R16
     - high
     - Stray charge into the filter shifts lock by 4.4 ps a femtocoulomb at 3 GHz. A Gm output node that drifts to a rail while off dumps 5 to 10 fC each enable.
     - The Gm's current is steered into a dummy node held at the filter voltage while off, the PFD is held off the CP switches while the CP is disabled, and the Gm window closes before the comparator fires.
     - The sampler bench gives a net charge of 0.40 to 0.60, 0.94 to 1.05 and 0.31 to 0.36 fC a cycle over the span (typical, slow, fast, schematic), which is over 0.5 fC at the top of the span at typical and at slow. The pump leaves 0.02 fC a cycle while it is off. The comparator fires 1.86, 2.24 and 1.51 ns after the hold edge, after the steering has ended at 1.40, 1.94 and 1.04 ns, so the margin is 0.46, 0.30 and 0.47 ns (sampler bench, schematic). Row static_error of the transistor run gives 13.0, 9.1 and 12.2 ps (typical, slow, fast, loop bench transistor run, schematic).
   * - R17
     - high
     - A code change at REF's falling edge lands while that edge moves through the DTC, and a switched bottom plate kicks the slow output, which can double-toggle the recovery stage.
     - REF rising is the active edge, the recovery stage inverts it, and the code changes only while the DTC is quiet, clocked from the delayed sampling clock.
     - The DTC bench with mismatch copies each code on sclk's falling edge from a register that moved after REF's falling edge, as the logic does, and gives 0.61 to 1.29, 0.54 to 1.96 and 0.73 to 1.42 ps of INL (typical, slow, fast, schematic, five samples), so row dtc_inl is met. The loop bench uses the same code timing, and its lock figures are settle_locked = 1 at every corner, and locked = 1 at typical and fast.
   * - R18
     - medium
     - At N = 24.3 the divider used the previous state's carry while the DTC used the current one, so the PFD saw a one-ring-period spike after every carry.
     - Carry and code from one accumulator state serve the same reference cycle.
     - The RTL takes carry and code from one accumulator state and registers N_int beside the carry. An Icarus test (``tests/cases/loopmeasure/fracacc_tb.sv``) checks over 60 edges at N = 24.3 that each sampling edge lands on the ring edge that the divider counts, and the logic bench sees no escape in 10,000 cycles at N = 24.3 (typical, model). The transistor run checks every divider count (count_ok) and gives count_ok = 1 at typical, slow and fast (loop bench transistor run, schematic).
   * - R19
     - medium
     - At 3.5 GHz one 1.5 mA buffer into 130 to 150 fF a side gives about 0.14 V, cutting the sampler's slope by about 45%.
     - Two ring-buffer branches sized for their own loads, power recounted, regulator dropout set at 7.5 mA.
     - The ring bench gives a least branch B swing of 335, 206 and 441 mVpp a side into 100 fF over 2.5 to 3.5 GHz, and the sampler bench, with the real sampler and comparator as the load, 171 to 255 mV amplitude at ``sp`` (typical, slow, fast, schematic). The regulator testbench gives 0.414 V of headroom at 7.5 mA at slow. Row power of the transistor run gives 42.2 mW at typical (loop bench transistor run, schematic).
   * - R20
     - medium
     - With a fixed tail current the ring drifts about -550 ppm/K, so a warm-up after lock uses up the fine range.
     - Band search aims at the middle of the fine range, a PTAT share of tail current holds the drift to 200 ppm/K, and loss of lock restarts at band search.
     - The ring's block bench gives a drift of -156, -95 and -212 ppm/K at a fixed band and control (typical, slow, fast, schematic), so fast is over 200 ppm/K. In the logic bench (typical, model) the loop holds lock without a restart while warming from -40 to 125 C. The drift at the crossings is not yet run, because the crossings bench is not built.
   * - R21
     - low
     - At the 0.4 V bottom of the span a thin-oxide NMOS V-to-I is nearly off, so the tail current and ring amplitude collapse.
     - PMOS input or an offset current, linear over the span, with at least 0.2 V of ring amplitude at the bottom.
     - The ring bench gives Kv of 383 and 216, 205 and 260, and 407 and 154 MHz/V at 0.4 and 1.6 V (typical, slow, fast, schematic), so fast misses 190 MHz/V at the top. Kd times Kv gives a crossover of 1.38 to 4.72 MHz over the corners and both ends. At the bottom of the span at slow the sampler sees 171 mV amplitude at ``sp``, below 0.2 V.
   * - R22
     - low
     - The prescaler's CMOS output, its modulus control and an asynchronously loaded ratio each cross a supply or clock domain.
     - CMOS output on VDDD, level-shifted modulus control, ratio double-buffered in the divider domain.
     - The counters bench, driven from the ring buffer at 110% of the ring's top frequency, counts every ratio from 20 to 28 right at typical, slow and fast (schematic). Ratio 29 is not run, because the bench's ratio stepper stops at 28. The counters draw 0.354 mW at fast, over their 0.3 mW budget.
   * - R23
     - low
     - A lock-time figure from one benign channel would hide R1.
     - Lock time is the worst over fractions 0, 2^-24, 2^-12, 1/2 and 1 - 2^-24 at N = 20 and 28 and a band-edge channel.
     - Row lock_time from ``model/locktime.py`` over 11 channels gives 19.8, 18.8 and 18.7 us (typical, slow, fast, model bench, model). The logic bench's channels lock in 18.74 to 19.26 us on the typical model plant.
   * - S1
     - high
     - At fraction 2^-12 the residue moves every cycle, so background updates run, and a 256-cycle running mean lags the ramp, giving sign(r - mean) = +1 on about 94% of cycles. The comparator's offset then walks G away after lock, and a 10% error at 2.5 GHz gives 11.5 ps rms.
     - Within 2^-6 of an integer, the background loop holds G after the burst.
     - The logic bench's case at fraction 2^-12 holds G at 157.56 codes, unchanged over 12,288 cycles past lock (typical, model).
   * - S2
     - high
     - With 5% overlap a channel midway between band centres sits 2.5% from the end of the fine range, and 200 ppm/K over 165 K is 3.3%, so warming from -40 to 125 C in lock exhausts the span.
     - Hold the drift to 100 ppm/K or design for at least 9% overlap.
     - The ring bench case that picks a band at one temperature extreme and checks the channel at the other is not yet run, because it is not built. The ring gives 9.07, 7.44 and 8.17% of overlap and -156, -95 and -212 ppm/K (typical, slow, fast, schematic), so at fast neither half of the fix holds.
   * - S3
     - high
     - The supply-jitter figure takes only the regulator and ring, yet a DTC that moves 2 ps/mV on VDDA adds about 5 ps at 10 MHz, taking the total to about 9 ps against 8 ps.
     - Measure the VDDA sensitivity of the reference buffer, DTC, bias, V-to-I and output buffer at each corner and include every path in supply_jitter_ps.
     - The ripple bench puts the ripple on the bias, regulator and V-to-I rails and gives 3.10, 3.80 and 2.08 ps pk-pk with all three rippled (typical, slow, fast, schematic, open loop). The model bench adds the DTC and reference buffer paths and gives supply_jitter of 4.44, 6.53 and 2.92 ps pk-pk (typical, slow, fast, model). Before the ripple bench existed, the model gave 10.5 ps on the first-cut typical figures (model estimate).
   * - S4
     - high
     - In the split loop bench, ten cycles started with aligned edges average a settling error, so a true 40 ps equilibrium reads as 18 ps.
     - Take the static error from the last eight cycles of the 48-cycle transistor run after the phase step, and fail the run if it is still drifting.
     - R34 replaced this fix. The transistor run starts from the settling run's filter voltage and phase offset and takes the static error from the ten cycles before the step, and the measurement has its unit tests. It gives 13.0, 9.1 and 12.2 ps (typical, slow, fast, loop bench transistor run, schematic).
   * - S5
     - medium
     - Lock time assumes 2 us for bias and regulator, but no bench ramps the rails. An 8 us start-up at a cold or slow corner puts lock past 40 us, and band search would measure a ring whose current is still rising.
     - A rail-ramp bench of bias, regulator and ring at every corner feeds its settling time into lock_time_us and sets the documented reset hold time.
     - The rail-ramp bench (``benches/blocks/railramp.sp``) puts VREG within 1% 0.63 to 1.36 us after both rails are within 5% on 1 ns and 100 ns ramps, and at -0.79 to 0.93 us on a 10 us ramp (typical, slow, fast, schematic). The model bench runs the 10 us ramp at each corner and adds its settling to lock_time, and the 10 us ramp of the bias testbench aborts at fast.

First loop on schematic
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 28 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R24
     - high
     - The deck with every block on transistors had no operating point, and gmin stepping, source stepping and the transient operating point all failed after 381 CPU s. Built up block by block, vctrl had no DC path while preset, Gm and charge pump were all off, and every block but the prescaler converged in 11 s. Adding the prescaler, whose CML latches rest at their balanced point with a static clock, drove a VBIC self-heating node of the bandgap to NaN. The prescaler, counters and PFD benches started from ``uic`` and so proved no operating point.
     - The filter's preset switch is closed from reset until the loop starts, so vctrl always has a DC path (on the bench, preset is high at the operating point and released at the start). Every bistable part gets a defined DC state, from a reset that the design keeps or an unbalancing nodeset on the bench, and every block bench computes its operating point.
     - Every block bench now computes its operating point, and none uses ``uic``. The loop bench seeds the whole deck from three partial decks, and the whole deck converges at typical, slow and fast in 4 to 98 CPU s (loop bench in CI, schematic). Started from the whole deck's solution at the settling run's filter voltage, the transistor run locks at every corner (count_ok and correction_sign_ok 1, 7.68, 7.78 and 6.82 ps of static error at typical, slow and fast, loop bench in CI, schematic).
   * - R25
     - medium
     - The bias note said that the bandgap does not start from zero on a ramp of 100 ns or less. It does start, slowly. With 1, 10 and 100 ns ramps vbg was within 1% after 0.92, 0.92 and 0.99 us (1.64 us on a 1 us ramp), and the runs that had been judged ended at 80 to 100 ns. A start-up device four times stronger gave 155 ns on a 100 ns ramp, but its 1 ns run aborted.
     - Correct the note and the pending row, make the start-up fire within about 200 ns on any ramp from 1 ns to 10 us, and hold the logic in reset until the bias is up.
     - The note and the pending row are corrected. The rail-ramp bench runs bias, regulator, V-to-I, ring and ring buffer on 1 ns and 100 ns ramps and bias and regulator on a 10 us ramp. The start-up fires 21 to 110 ns after both rails are within 5%, vbg settles within 1.56 us and VREG within 1.36 us (typical, slow, fast, schematic). The logic waits in its hold state for a fixed 250 REF cycles (2 us), not for a bias-good signal. The model bench feeds the 10 us ramp's settling time into lock_time at each corner.
   * - R26
     - high
     - The accumulator moved on clk's rising edge (139 to 246 ps after REF), and sclk's falling edge (334 to 514 ps after REF at code 0) copied the code from a combinational multiply of gain and residue with rounding and saturation. That left 195 to 268 ps for the multiply, which needs several ns at slow, so the DTC would take a half-settled code. A zero-delay co-simulation cannot show it.
     - Register the next code from the next accumulator state over a whole reference cycle and copy it at sclk's falling edge, with carry and code from one state, and let the flow time the transfer between the two clocks.
     - The code is now computed a cycle ahead, as R32 sets out. The Icarus test ``tests/cases/loopmeasure/fracacc_tb.sv`` checks over 60 edges at N = 24.3 that the code's source settles at least 3 ns before sclk falls and that each sampling edge lands on the ring edge that the divider counts. The logic bench at N = 24.3 sees no escape in 10,000 cycles (typical, model). The flow's setup slack is not yet run, because the flow is not built.
   * - R27
     - high
     - 10 mV of 10 MHz on VDDA moved the ring's edges by 18.8 ps pk-pk at typical and 21.5 ps at slow, open loop, against the 1 ps given to bias and V-to-I. The ripple came through the PMOS mirrors that set the ring's tail current (the bias's ib_ptat copy at 17.7 uA/V and the V-to-I's output at 9.8 uA/V), and the loop gives no help at 10 MHz. Through ib_reg alone the bias put 3.3 mV of ripple on VREG.
     - Filter the gate line of every bias output to VDDA far below 10 MHz and cascode the outputs, and treat the V-to-I as in R33. The ripple is taken as 10 mV amplitude.
     - The ripple bench gives 3.10, 3.80 and 2.08 ps pk-pk with all three paths rippled (typical, slow, fast, schematic, open loop), where the same ripple gave 18.8 ps at typical before the fix. The bias alone gives 1.17, 1.51 and 0.80 ps and the V-to-I alone 2.00, 2.47 and 1.36 ps, each over its 1 ps share. Row supply_jitter gives 5.62, 7.89 and 3.40 ps pk-pk (typical, slow, fast, model bench in CI, model).
   * - R28
     - medium
     - The sampler bench drove 0.25 V a side, but the ring buffer's sampler branch gave 0.187 V at typical and 85 mV at the bottom of the span at slow. Driven at 0.187 V the sampler gave Kd of 1.09 instead of 1.39 uA/rad, the crossover at slow fell to 1.0 to 1.1 MHz against 3 MHz, and a model fed the bench's Kd would be 1.3 to 1.8 times too fast.
     - Raise the branch's swing or the Gm so that the crossover stays near 3 MHz at every corner and both ends of the span, and measure Kd with the sampler driven from the ring buffer.
     - The sampler bench drives the sampler from its own ring buffer. With the ring bench's Kv it gives a crossover of 4.05 and 2.70, 1.38 and 3.01, and 4.72 and 1.87 MHz at 0.4 and 1.6 V (typical, slow, fast, schematic), so the bottom of the span at slow is still low. The model bench then read Kd with a sine fitted over the ring period, which the Gm's flat charge curve beyond about 30 ps pulled 40% below the slope at lock, so its crossover read 1.4 to 1.7 MHz. Kd is now fitted with the Gm's own tanh law, and the Gm's tail is 16 uA from the PTAT line. The model's loop part then gives Kd of 2.03, 1.49 and 1.95 uA/rad and a crossover at the channel of 3.21, 2.52 and 2.62 MHz (typical, slow, fast, model on schematic block runs, before the ring's band plates were tied; the model bench in CI gives 2.98, 2.60 and 2.91 MHz), and 3.85 and 2.38, 1.83 and 2.83, and 3.67 and 1.33 MHz at 0.4 and 1.6 V, so the ends of the span still need a flatter tuning curve. The step comparison is under R34.
   * - R29
     - medium
     - At the fast corner's operating point the prescaler's XMr had 2.50 V from drain to source, the DTC's thin-oxide tails 1.59 to 1.62 V and more on each swing, and the ring and ring-buffer followers on VREG 1.8 V from drain to bulk, against the 1.6 V that thin oxide may see.
     - Use hv devices or a series drop wherever a thin-oxide device can see more than 1.6 V at the fast corner.
     - Each block bench prints max_lv_v. At fast it gives 1.27 V for the prescaler (XMr behind 30 kOhm of rhigh), 1.39 V for the DTC (tails behind rppd drops), 1.570 V for the ring in ``benches/ring.sp`` and 1.520 V for the sampler with its ring buffer (schematic). The ripple bench still reads 1.79 to 1.81 V across the followers on VREG at every corner, and the rail-ramp bench 2.64 V from gate to bulk of the ring buffer's follower at fast while VREG is still low. Both are open.
   * - R30
     - medium
     - At slow the counters read ratios 21, 23 and 26 one low at 3.85 GHz, and the ring buffer gave the prescaler 293 mVpp a side near 3.5 GHz against the bench's 500 mVpp, so the FLL could not acquire the top channels.
     - A faster modulus-control path (an earlier tap, emitter followers) and a prescaler bench driven from the ring buffer.
     - ``pclk`` now comes from master 2, half an input cycle earlier. The counters bench, driven from the ring buffer at 110% of the ring's top frequency (5.02, 4.06 and 6.25 GHz), counts every ratio from 20 to 28 right at typical, slow and fast (schematic). Ratio 29 is not run.
   * - R31
     - high
     - The settling run cost 3.3 to 3.5 CPU s a simulated ns at typical. Its deck held 649 PSP devices, about two thirds of them inside kit cells, device evaluation took 85% of the time, and the step stayed at T/50, because gear or a longer step moved the sampling edge by 1.3 to 2.3 ps. A 1.27 us settling run took about 70 CPU minutes, and CI's 150 ns settling time could not show settling.
     - KLU in the transient runs and never in ``.noise``. Analog blocks draw their own small delay and gate elements instead of kit cells, and buffers that drive nothing go. The settling time is the model's predicted settling at the corner with 50% margin, at least 400 ns. At typical the settling run must fit in 40 CPU minutes and the transistor run in 30.
     - The DTC (149 to 81 PSP devices), sampler, comparator, PFD and charge pump draw their own gates, KLU serves every large transient, and the unused logic buffers are gone from the settling deck. The settling time comes from the model's loop part at each corner, the time to settle within 1 ps from 0.02 ring periods with 50% margin and at least 400 ns (400 ns at every corner in CI, model). REF comes from a B-source without breakpoints, which halved the cost of both runs. In CI the settling run takes 10.8, 9.7 and 12.4 CPU minutes and the transistor run 15.8, 13.9 and 19.6 (typical, slow, fast, loop bench, schematic).
   * - R32
     - high
     - R26's first fix registered the code on clk's rising edge. A kit flip-flop takes about 290 ps from clock to output at 1.08 V and 125 C, so with setup the code was ready about 580 ps after REF, while sclk falls at 514 ps plus 2.5 ps a code. At slow the copy kept the old code for codes below about 26, which is R14's lag and R18's split again, and fast kept under 50 ps of margin.
     - Compute the code for edge k+1 a cycle ahead, retime it on REF's falling edge, and copy it on sclk's falling edge about 4 ns later, so that nothing launched on REF's rising edge feeds the copy.
     - ``rtl/fracacc.sv`` works this way, and its Icarus test shows the code's source settled at least 3 ns before sclk falls over 60 edges at N = 24.3. The logic bench at N = 24.3 sees no escape in 10,000 cycles (typical, model). The flow's setup slack at slow is not yet run, because the flow is not built.
   * - R33
     - high
     - R27's gate-line filter on the V-to-I's output mirror would sit inside the loop. Bringing itune's share within 1 ps needs a pole at or below 1.6 MHz, which costs 62 to 69 degrees at 3 MHz against the filter's 61, so the loop would oscillate. VREG leaves the mirror no room either.
     - Filter only the bias outputs. The V-to-I gets a low-voltage cascoded output mirror on VDDA and a cascoded transconductor, with no pole below 30 MHz.
     - The V-to-I's slowest pole is at 75, 52 and 98 MHz (typical, slow, fast, schematic), and its share of the ripple is 2.00, 2.47 and 1.36 ps pk-pk, over 1 ps. The model bench gives supply_jitter of 4.44, 6.53 and 2.92 ps pk-pk and phase margins of 56.7, 58.1 and 50.3 degrees (typical, slow, fast, model). Whether its loop carries the V-to-I's measured pole was not checked. With the crossover raised to 2.6 to 3.0 MHz (R28), the DTC's share passes more of the loop at 10 MHz, and supply_jitter reads 5.62, 7.89 and 3.40 ps (model bench in CI, model), so slow keeps only 0.11 ps of margin. A wider receiver pair in the DTC cut the DTC's open-loop share at slow from 11.1 to 3.6 ps but stopped a mismatch sample of the DTC bench, so it was taken back (DTC note).
   * - R34
     - high
     - A transistor run started at the open-loop zero read the static offset at 46% of its final value over its first ten cycles, and the offset overshot to 117% at 150 to 200 ns. A 30 ps static error then read 14 ps and passed, and the step after twelve cycles landed on the overshoot.
     - Make the two runs in turn at each corner. The transistor run starts from the settling run's settled filter voltage and phase offset and averages ten cycles (one residue period at N = 24.3) before the step.
     - The loop bench hands the settled filter voltage and phase offset to the transistor run, and it refits the ring stand-in on the whole transistor deck, because the ring's own deck put the channel 1650 ppm off (``doc/design_failures.rst``). REF rests at its mean level through the operating point, because the reference buffer's AC coupling had moved the sampling edges by 31 ps over the first ten cycles and so the ten cycles before the step. Row static_error of the transistor run gives 7.68, 7.78 and 6.82 ps and row model_agreement 17.7, 27.6 and 5.8 % (typical, slow, fast, loop bench in CI, schematic against model).
   * - R35
     - high
     - CI did not fit in 60 minutes. The block runs of the model bench filled its 10 minutes and the loop bench repeated them, a 10 us rail ramp with the ring took 50 to 125 CPU minutes a corner, the transistor run 30 to 32 minutes and the DTC mismatch runs about 70, about 530 CPU minutes against the 480 that 8 cores give in an hour.
     - The 10 us ramp runs bias and regulator with the ring's DC load, and the ring runs only in the short ramps. The two loop runs stay within 35 and 30 CPU minutes, with 30 cycles recorded after the step, and CI within 75 minutes.
     - The sign-off's rail-ramp bench (``benches/railramp.sp``, 230 to 249 CPU s a corner) gates the start-up at 200 ns and VREG's settling at 2 us on every ramp, the block rail-ramp bench takes 14 to 18 CPU s a corner, the DTC bench with mismatch 72 to 89 CPU s a run and the logic bench about 35 CPU s. The transistor run records 30 cycles after the step. The loop bench prints the CPU minutes of each run, at most 12.4 for the settling run and 19.6 for the transistor run (fast, loop bench in CI, schematic). The model bench runs its decks at a lower priority beside the loop bench. The sign-off of the specification took 40 minutes of CI's wall time on 8 cores (CI run on e5e58a5; 43 minutes in the rerun on 7cee17d with other simulations on the machine).
   * - R36
     - medium
     - With a 10 us rail ramp VREG regulated only after 7.6 to 8.3 us, so with the 33 us sequence a lock time counted from the start of the ramp was 40.6 us against 40 us.
     - Count lock time from the moment both rails are within 5% of nominal, and state it in the datasheet.
     - ``model/locktime.py`` counts from the release of reset with both rails within 5% and adds the part of the rail-ramp settling that outlasts the 2 us bias hold. Row lock_time gives 19.8, 18.8 and 18.7 us (typical, slow, fast, model bench, model). The rail-ramp bench puts VREG within 1% at 0.12, 0.93 and -0.79 us after the rails on a 10 us ramp (typical, slow, fast, schematic). The project has no datasheet yet.

Locked loop
-----------

The loop that locked on transistors at every corner was read again by three readers, each with one question: the circuits as a PLL designer reads them, whether every loop and model figure comes from a simulation at its corner and is measured as the specification defines it, and the logic with its bench, tests and CI. Their figures were checked against the netlists, the PDK's model files and the scripts. A further reading of the fixes, by reading and arithmetic alone, added R54 to R58. Findings whose work comes with the layout and the flow (R47 to R51) or with the model's parameters (R41, R42, R52) are open, and their last column names the test that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 28 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R37
     - high
     - Several npn13G2 devices sat above the PDK's 1.6 V collector-to-emitter limit. The prescaler's reset device held its collector near VDDA with base and emitter at 0 V, 2.27 to 2.63 V at every corner. The DTC's delay pair and limiter, two VBE below VDDA, left the off device at about 2 VBE (1.85 and 1.98 V at fast). The reference buffer's pair reached 1.79 to 1.87 V at fast and about 2.1 V at 2.625 V and 125 C, a case no corner ran.
     - The DTC's delay pair, its followers and its limiter are npn13G2v (le = 1.0 um), whose speed the array's RC sets, and the reference buffer's pair is npn13G2v with a tail hold-up. The prescaler's reset device returns its emitter to a local copy of rst_n, with a 2.5 kOhm collector rppd and its base gated by a NAND of rst_n and that copy, so out of reset it sees about VDDA less VDDD. The bias's Q4 got an hv cascode and the output buffer's loads a common 20 Ohm drop. Every block testbench prints vce_max_v and vcev_max_v at the real pins.
     - Rows loop_vce_max and loop_vcev_max over the whole transistor run, and railramp_vce_max and railramp_vcev_max over the three ramps (figures in the results table of the README). Block testbenches (schematic): DTC npn13G2 at most 1.40 V and npn13G2v 1.93, 1.68 and 2.29 V (typical, slow, fast), the last in the ramp case; reference buffer npn13G2v 1.63 to 2.04 V over typical, slow, fast and the five crossings; prescaler XQrs 1.74, 1.63 and 1.75 V, each in the ramp of both rails, within 1.6 V in the clocked run; output buffer 1.44, 1.57 and 1.49 V; bias Q4 1.13 to 1.30 V. The DTC's ramp case at fast and the prescaler's ramp stay open.
   * - R38
     - medium
     - A series drop keeps a thin-oxide sink below 1.6 V only while its current flows. On a 1 ns ramp VDDA is up 43 to 110 ns before the bias fires, and the DTC's tail drains reached 1.99 V, the prescaler's XMr drain sat at VDDA until about 50 ns, and the output buffer's pair saw nearly VDDA while its tail was off. The rail-ramp bench held none of these blocks.
     - Every DTC tail is an sg13_hv_nmos, with rppd drops under the large tails and a diode of their own for the small tails of t4 and t6. The DTC's level shifter takes its sink current from VDDA, so it is held down while ib_dtc is off. The prescaler's XMr sits under an hv cascode and its latch tails are held at 0.4 VDDA on a ramp. The ring's and ring buffer's bias pins are clamped by lv PMOS devices gated by the followers' drain node. The rail-ramp bench carries the reference buffer, DTC, prescaler and output buffer beside bias, regulator and ring, and measures every device in its netlist with ``model/devicelimits.py``.
     - Rows railramp_vce_max, railramp_vcev_max and railramp_lv_max (README results table). Still open in the block testbenches: the DTC's thin-oxide bottom-plate switches reach 1.88 to 1.98 V on a 1 ns ramp of both rails (slow, typical, fast), because the open plates follow dp before VDDD turns the refresh switches on, and the prescaler's output-stage gates reach 2.34 V (both rails) and 3.27 V (VDDD first) at fast through the coupling capacitors. A clamp of the DTC's plates to VSS held dp down and put XQ62 at 2.54 V at fast, so it was removed.
   * - R39
     - high
     - The settling run started 0.02 ring periods from lock with its stand-in ring exactly on the channel. Inside a 10 ps, 50 ppm lock test, a loop whose Gm never acted still read locked.
     - The settling run starts with the sampling edge 0.2 ring periods late and the filter 300 ppm above the channel's voltage, through the fitted Kv. The bench prints settle_start_error_ps and settle_start_ppm, taken at the aligned third edge, and fails when the start already meets the lock test.
     - Row lock at every corner (README results table): in the CI run on 59c51e1 the settling runs start 70.3, 65.1 and 80.4 ps and 681, 415 and 421 ppm off and lock at typical, slow and fast. Outside the sign-off on the merged circuits at typical the start read 77.4 ps and 416 ppm and the settling run locked after the model's 400 ns with a 4.99 ps offset (loop bench, schematic).
   * - R40
     - medium
     - The static error was read over the ten cycles before the phase step, with the accumulator preset to the settling run's offset. Ten cycles see only about half of a changed offset, so the figure was mostly the settling run's offset handed over.
     - The transistor run no longer takes the settling run's offset. It starts at the whole deck's fitted channel voltage, where the settling run's stand-in settles, with its edges aligned and no offset, and runs beside the settling run. It steps REF before its cycle 33, and static_error_ps is the mean of cycles 25 to 32, after the transistor loop has acted for 200 ns. With the step at cycle 27 the slow window drifted by 2.18 ps, because the transistor loop locks 10.2 ps off where the settling run locked 2.7 ps off. The run fails when the two halves of that window differ by more than 2 ps, and prints the difference as static_drift_ps.
     - Row static_error at every corner, with static_drift_ps beside it (README results table). ``tests/test_loopmeasure.py`` checks the window and the drift test on signals with known answers.
   * - R41
     - medium
     - model_error_pct took the lock point from the settling run, so the closed transistor loop supplied a figure that the model must predict from its own block runs (30.8% at typical with the plant's own lock point against 14.3% with the borrowed one). The loop bench preset band 13 at typical while the model bench extracted in band 14.
     - The model's lock point comes from its own sampler and Gm runs, and both benches use the band that band search picks for the channel.
     - Open, with the model's parameters. Row model_agreement will cover it.
   * - R42
     - high
     - The model bench carried many figures from the committed typical case file at every corner: the DTC's and Gm's noise, the hold capacitance, the comparator's offset (0 V) and noise, the PFD's window and dead zone, the divider and clock delays, the ring walk, the sampling jitter, the gain error and the channel list. A gain error of 1% in place of 0.5% alone moved frac_spur from -43.8 to -39.6 dBc.
     - Every parameter comes from a block run at the same corner in the same sign-off, and only the reference source's phase-noise profile stays a stated input. The case file serves the tests alone.
     - Open, with the model's parameters. Rows jitter, supply_jitter, lock_time and frac_spur, and the parameter file's origin, will cover it.
   * - R43
     - high
     - supply_jitter rippled only the bias, regulator and V-to-I rails and took its edges at the ring. The DTC, output buffer, ring buffer, sampler, Gm, charge pump and reference buffer were never rippled, while slow kept 0.11 ps of margin.
     - The model bench's ripple deck holds every block on its own VDDA (bias, regulator, V-to-I, reference buffer, DTC, sampler and Gm with the comparator, charge pump, ring buffer and output buffer into its load) and ripples them all at once. The oscillator side's edges are taken at OUTP minus OUTN and the reference side's at sclk's falling edge. A split at slow put the DTC's own rail at 11.21 of the reference side's 11.32 ps open loop, so the DTC's level shifter now takes a sink current that grows with VDDA and cancels VDDA at the receiver's input.
     - Row supply_jitter (README results table). Before the DTC's mend, on the old circuits, the whole-rail measure gave 5.63 and 7.93 ps at typical and slow (model bench outside the sign-off, model). The DTC testbench with the bias on the rippled rail gives 1.03, 3.04 and 0.56 ps pk-pk open loop at typical, slow and fast (schematic), against 11.1 ps at slow before. The prescaler stays on a quiet rail as a 40 fF stand-in, and the Gm's own injection into the filter is not counted; both are written in the model note. The planted fault bias_ptat_unfiltered gave 21.5 ps at slow with the new measure (patched copy, model).
   * - R44
     - medium
     - The V-to-I's XMP1 was in triode at slow_cold with vctrl at 1.6 V (48 mV across it), so by hand 11 to 41% of the VDDA ripple reached its source, 2 to 8 ps pk-pk open loop, neither measured nor listed.
     - The V-to-I's follower is a wide short device at a higher current, so that its source holds XMP1 out of triode, and 145 fF on its source node stands for the follower's n-well, which keeps the pole above 30 MHz.
     - The V-to-I testbench gives XMP1 1.298 V and 0.107 V at vctrl 0.4 and 1.6 V at slow_cold, against 0.048 V before, and a pole of at least 33 MHz (slow) (schematic). The ripple reaching itune at slow_cold and 1.6 V fell from 12.0 to 7.0 uA/V. The whole-rail ripple at slow_cold was run on the oscillator side only, with slow's plant: 5.60 and 5.02 ps open loop at 0.4 and 1.6 V, about 9.7 and 9.0 ps pk-pk with slow's reference share added (model, estimate), so slow_cold is open and listed.
   * - R45
     - medium
     - The ring's swing at vctrl 0.4 V was 91 mV at slow and 90 mV at fast_hot against 0.2 V, and the model took the ring's noise at the channel's lock voltage only.
     - A larger PTAT share of the ring's tail current. The sign-off ring bench prints the swing at both ends of the span.
     - The ring bench gives at least 0.295, 0.247 and 0.306 V of differential swing at vctrl 0.4 V over 2.5 to 3.5 GHz (typical, slow, fast), and the block testbench at least 0.243 V at every crossing (fast_hot the least) (schematic). The drift is at most 171 ppm/K (ss_bcs). The larger share put the slowest band at fast_hot at 2.506 GHz, above 2.5 GHz, which is listed. The model's ring noise at both ends of the span comes with the model's parameters.
   * - R46
     - medium
     - The sampler had no hold capacitor. The Gm's and comparator's gates were the hold node, so the comparator's input channel charge halved the held difference, and Ron times the hold node was 5.04 ps at slow against 5 ps.
     - An 88 fF cap_cmim hold capacitor on each side (79 fF at bcs, above the 78 fF of Gm and comparator gate), 50 um switches, a 3.0 pF coupling capacitor with 1 kOhm bias resistors, a 22 uA Gm tail, and a comparator input pair halved to 24 um so that the hold capacitor exceeds its gate.
     - The sampler testbench gives Ron times C of 3.34, 4.84 and 2.69 ps (typical, slow, fast) and at most 4.19 ps over the crossings (schematic). The comparator's input kick on the hold node fell from 583 to 191 mV common mode and from 60 to 21 mV differential, but its 3-sigma offset rose to 9.98 and 9.29 mV at typical and slow (7.69 to 13.0 mV at the crossings, not measurable at fast), because the halved pair halves the gain ahead of the latch. That is listed.
   * - R47
     - high
     - ``rtl/fracacc.sv`` loaded the ratio from nint inside its asynchronous reset branch, which Yosys maps to asynchronous-load flip-flops that no SG13G2 cell provides, so the stock flow's mapping check stops. The code, ratio and burst registers were also unknown while rst_n was low.
     - Reset the ratio to a constant (24), give rst_fall_n an asynchronous assert, and start the reset test's check 1 ns after rst_n falls.
     - Open, with the flow. The flow bench's synthesis with no unmapped cell, and the reset test, will cover it.
   * - R48
     - medium
     - The logic bench handed the plant the ratio one REF cycle late, so at N = 24.3 the divider edge split from the sampling edge after every carry, and an RTL that set the ratio a cycle early still passed 22 of 23 cases.
     - Give the plant the ratio that the RTL registers on this cycle's falling edge, and assert that each divider cycle spans exactly the ring cycles between its two sampling edges.
     - Open, with the flow. The logic bench's case at N = 24.3 will cover it.
   * - R49
     - medium
     - A write of DTC_RANGE, or of GAIN_PRESET with its override set, applied at once in lock and never restarted. Range 3 to 2 at N = 24 + 2^-12 is a 9% gain error, an 8.7 ps rms sawtooth, with lock still high.
     - Restart at band search on these writes, or refuse them outside hold, fault and calibration failure.
     - Open, with the flow. A logic bench register case in lock will cover it.
   * - R50
     - medium
     - Channels above 3.5 GHz were accepted. N_int 28 with any fraction drove ratio 29, outside the counters' tested range, and five of the bench's twelve lock cases sat at 3.5 to 3.625 GHz.
     - Refuse N above 28.0 with a flag, and take the bench's channels from the model's list.
     - Open, with the flow. A logic bench bad-write case will cover it.
   * - R51
     - low
     - The band-search cases ran the divider at a fixed frequency, so every band read the same and the chosen band was never checked.
     - Derive the divider's frequency from the trial band, and assert the nearest band for a channel midway between two bands, one below band 0 and one above band 31.
     - Open, with the flow. The logic bench's band cases will cover it.
   * - R52
     - low
     - Documents disagreed with the CI run and the code: superseded static errors, CPU and settling times, lock times in two orders, and notes describing an older start and an operating point that now converges.
     - One results table, made by a script from the named run's sign-off logs and committed with its generator, which the notes and this table cite.
     - Open, with the datasheet. The generated results table will cover it.
   * - R53
     - low
     - Stale checks and comments: the ripple and rail-ramp decks counted VREG to VSS as a thin-oxide pair although the followers' drains sat elsewhere, so R29 read open for a fixed case while the R38 pairs went unchecked. The prescaler's swing comments (0.3 V) disagreed with its resistors and its bench, and a 45 kOhm comment named a 38.8 kOhm resistor.
     - Every block testbench lists its devices with their real pins and prints the largest VCE, reverse VBE and thin-oxide pair voltage, naming the worst device. The rail-ramp deck's hand-written pairs gave way to ``model/devicelimits.py``. The prescaler's comments give 0.23 V of swing and the reference buffer's its 42 kOhm.
     - The block testbenches at typical, slow, fast and the crossings, and the rows loop_lv_max and railramp_lv_max. The prescaler's latch swing at the operating point is 208 to 252 mV (schematic).
   * - R54
     - high
     - R37's first fix, a shared drop below VDDA, cancels in the limiter, whose off-state VCE stays at about 2 VBE (1.98 V). The same drop lowers the tails, so at slow_cold t6 falls to about 0.25 V and the follower tails enter triode every cycle.
     - npn13G2v for the delay pair, followers and limiter with no shared drop, and a tail reference of their own for the small t4 and t6 units. The DTC testbench prints the headroom of t4, t6 and fpm from replicas at slow_cold.
     - The DTC testbench gives t6 0.35, 0.37 and 0.35 V of headroom at typical, slow and fast, and 0.13 V at slow_cold, where INL reads 2.14 ps (run with plate clamps since removed), which is listed (schematic). Rows dtc_range and dtc_inl with mismatch give 525.8 to 560.8 ps and 0.64 to 1.62 ps at typical, 604.6 to 646.6 ps and 0.92 to 1.86 ps at slow and 444.9 to 465.9 ps and 0.89 to 1.61 ps at fast (DTC bench with mismatch, five samples, schematic, slow and fast with plate clamps that moved range by about 1.5%).
   * - R55
     - high
     - R40's first window, the last eight cycles of the step record, sits on the step's undershoot (-3.3 to -3.7 ps over 180 to 236 ns after the step) while its halves agree within 0.5 ps, so a 23 ps static error would read 19.5 ps and pass.
     - As R40: the window is cycles 25 to 32 before a step at cycle 33, away from the step's undershoot.
     - Row static_error with static_drift_ps (README results table).
   * - R56
     - medium
     - R46's hold capacitor was sized by limits that do not bind, while its costs went untested: a 126 fF node needs about 40 Ohm of switch, 2.5 times the load on the DTC's sclk driver, and the coupling divider falls from 0.86 to 0.70, so Kd drops 18% and the slow crossover at 0.4 V falls to 1.50 MHz.
     - The reading's premise was partly wrong: the old hold node was 143 fF, not 49 fF (a 20 mV charge ramp on hp at slow), and the coupling divider was 0.585, not 0.86. The fixes stand: the divider is 0.851 at slow, the DTC's sclk driver is sized for the sampler's new 235 to 257 fF, and the sampler testbench prints Kd, crossover, swing, sclk's fall and net charge at both ends of the span.
     - Sampler testbench at slow (schematic): Kd 1.02 and 2.00 uA/rad and crossover 1.33 and 2.92 MHz at vctrl 0.4 and 1.6 V, branch swing 125 and 135 mV, sclk fall 86 ps with the stand-in driver (39.4 ps from the DTC's own driver, DTC testbench), net charge -0.19 and 2.05 fC a cycle. The net charge at the top of the span (1.30 to 2.72 fC over the corners) and the slow crossover at 0.4 V are listed.
   * - R57
     - medium
     - Settling from 0.2 ring periods to within 1 ps with 50% margin takes 938 to 1286 ns, 23 to 31 CPU minutes a corner and 43 to 48 with the transistor run, which leaves the 50-minute loop budget and CI's 90 minutes no margin. The model's settling estimate also ignored the starting frequency error.
     - ``model.step settle`` takes both starting errors and gives the time after which every ten-edge window meets the lock test, with the residue pattern's own edge errors taken out. The settling run lasts that time with 50% margin and at least 400 ns.
     - In the CI run on 59c51e1 the settling runs last 400, 540 and 468 ns at typical, slow and fast (the model's time on the model's loop part with its margin, at least 400 ns), and the settling and transistor runs of a corner take 58 to 74 CPU minutes together, side by side. The loop bench prints settle_cpu_min and transistor_cpu_min, and the README gives them from the CI run.
   * - R58
     - high
     - The loop's and rail-ramp bench's device rows were to share names, and ``signoff validate`` refuses a configuration whose rows share a name.
     - Rows of their own: loop_vce_max, loop_vcev_max, loop_lv_max, railramp_vce_max, railramp_vcev_max and railramp_lv_max.
     - ``signoff validate`` in CI's sign-off run accepts the configuration with the six rows.
   * - R59
     - high
     - clr released just after clk reset the PFD, which paired late div edges with the next clk and pumped slow rings down.
     - en gates the reset; clr and cpen change on clk's falling edge.
     - Logic bench clr cases; PFD bench clr rows.
   * - R60
     - high
     - Just outside 2^-6, the error after each wrap keeps its sign for 30 cycles; whole-code steps swung G and CAL timed out.
     - 16-cycle mean, G/8 dead band, steps half a code to 1/32.
     - Logic bench boundary cases.
