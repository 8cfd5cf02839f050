Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only the specification and the plan, and each finding below came with a concrete failing case. A second reading of the plan added the cases S1 to S5, which were found by reading alone, with nothing simulated. Every fix went into the plan, and no limit was eased.

The last column names the test or run that covers each finding and says whether it has been run. A run marked "not yet run" belongs to a part that is not built yet, and that part stands in ``signoff/pending``.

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
     - Logic bench at fractions 0, 2^-24, 2^-12, 1/2 and 1 - 2^-24 at N = 20 and 28, and the model's jitter sweep with near-integer channels. Not yet run (logic bench and model not built).
   * - R2
     - high
     - 5 mA into 100 Ohm loads beside the 100 Ohm differential load gives 333 mVppd (321 at fast) against 400 mVppd.
     - 6.5 mA into 200 Ohm rppd loads with a tail that tracks the loads, at least 440 mVppd at every corner.
     - Row out_swing of the loop bench, transistor run. Not yet run as a row, because the ten-cycle run on transistors alone has no operating point yet. The output buffer testbench gives 614, 566 and 661 mVppd at 3.5 GHz (typical, slow, fast, schematic).
   * - R3
     - high
     - At the slow corner (2.375 V, 125 C) a 1.9 V regulator with a 5.1 to 6.3 mA load drops out, PSRR falls to 0 to 6 dB and ripple jitter reaches 9.5 to 19 ps pk-pk.
     - VREG of 1.8 V, dropout at most 0.3 V at 7.5 mA at the slow corner with its reference 2% high, CML stacks checked with VBE of 0.95 V at -40 C.
     - Regulator testbench prints its headroom at each corner. The model's supply_jitter row is not yet run (model not built).
   * - R4
     - high
     - The ring buffer's common mode (about 1.78 V) lies above the sampler's 1.2 V gate drive, so an NMOS switch never turns on and a PMOS switch's junction forward-biases.
     - The sampler AC-couples the ring tap through cap_cmim, biases it at about 0.35 V with rppd, and uses NMOS switches, with PMOS inputs in the Gm and comparator.
     - Closed loop at typical locks with the transistor sampler. The settling run of the loop bench (transistor sampler, DTC and filter, stand-in ring) is the run that shows it; see the README for its state.
   * - R5
     - high
     - At the fast corner rppd and cap_cmim shrink a 440 ps DTC range to about 352 ps, below 400 ps.
     - Widest range at least 520 ps at typical, LSB at most 2.5 ps.
     - Row dtc_range with mismatch. Not yet run (DTC bench with mismatch not built); the DTC testbench prints its range at the corners that it ran.
   * - R6
     - high
     - A write from N = 20.0 to 28.0 in lock, or heating from -40 to 125 C, restarts frequency lock in the old band, which cannot reach the channel, and the loop stays unlocked.
     - Loss of lock, an FLL timeout (12 us) or a write to N_int or the fraction restarts at band search, and two failed tries raise a fault flag.
     - Logic bench cases for a channel change, an FLL timeout and the fault flag. Not yet run (logic bench not built).
   * - R7
     - medium
     - At the fast corner near 2.5 GHz a 6.0% fine range leaves 4.4 to 4.8% band overlap against 5%.
     - Fine range at least 7.5% in every band (Kv at least 190 MHz/V over a 0.4 to 1.6 V span).
     - Row band_overlap of the ring bench. The ring bench gives 8.22, 6.07 and 7.69% (typical, slow, fast, schematic).
   * - R8
     - medium
     - With the figures taken in the last 0.5 us after the phase step, the ring still moves by 11 to 35 ppm, so a 10 ppm lock test fails a working loop.
     - Settle 1.0 us, take the figures from the 32 cycles before the step, and record 48 cycles after it. Lock is a 10 ps peak-to-peak phase band and a mean frequency within 50 ppm.
     - The loop bench and the unit tests of the lock decision in ``tests/test_loopmeasure.py``. The lock-decision tests in ``tests/test_loopmeasure.py`` run in ``make test``. The loop bench applies the same decision to its settling run.
   * - R9
     - medium
     - In the lowest-Kv band with a 50 to 100 uA charge pump, the FLL crosses over near the filter zero with 29 to 39 degrees of phase margin.
     - Charge pump of about 9 uA times N_int (180 to 250 uA), off in lock.
     - Charge pump testbench prints its current at k = 20 and 28. The model's lock time is not yet run (model not built).
   * - R10
     - medium
     - A closed loop of about 650 devices over 1.7 us at 50 steps a ring cycle takes an estimated 45 to 60 CPU minutes a corner.
     - Measure the CPU time at typical first, and above 30 minutes use the settling run with a behavioural ring and dividers plus a transistor run started in lock.
     - CPU time of the loop bench at typical, recorded in the README. Measured at typical: the whole-transistor deck finds no operating point, and the settling run takes about 4.5 CPU seconds a nanosecond, about 95 minutes for 1.27 us. CI runs it with a 150 ns settling time. See ``doc/design_failures.rst``.
   * - R11
     - high
     - The switch's track lag (Ron times Chold) shifts the held zero from the ring's crossing by 8 to 40 ps.
     - Ron times Chold at most 5 ps, inside the static-error budget.
     - Sampler testbench prints Ron times Chold, and row static_error. The sampler testbench gives Ron times Chold of 3.31, 4.67 and 2.77 ps (typical, slow, fast, schematic). Row static_error is not yet run on transistors alone.
   * - R12
     - low
     - The power table left out the reference buffer.
     - Counted.
     - Row power of the loop bench. Not yet run as a row (no transistor run yet). The block currents are in the block notes.
   * - R13
     - high
     - Near the right band the divider runs at about 125 MHz, so a REF-clocked synchroniser sees only the beat and every count reads low. A 1.2 ns escape pulse is missed by a plain synchroniser.
     - A small logic domain clocked by the divider counts over a window handed across from REF, and the PFD's escape flags are sticky until cleared.
     - Logic bench cases with the divider at 0.9, 1.0 and 1.1 times 125 MHz. Not yet run (logic bench not built); the PFD testbench shows the sticky flag.
   * - R14
     - high
     - With the comparator's sign one cycle late against the residue, sign-LMS drives the gain away for fractions with lag times fraction between 0.21 and 0.79.
     - The calibration pipeline is fixed: code from r_k before edge k+1, decision on edge k+1 captured before the next code change, update at k+2 with r_k.
     - Logic bench cases at fractions 0.37 and 0.5, and a planted one-cycle lag in the logic. Not yet run (logic bench not built).
   * - R15
     - high
     - The hold node switched every REF cycle on the branch that feeds the output buffer phase-modulates the output, up to -30 dBc at 50 fF.
     - The sampler has its own ring-buffer branch, and a dummy sampler in antiphase keeps that branch's load constant.
     - Row ref_spur of the loop bench, transistor run. Not yet run as a row (no transistor run yet).
   * - R16
     - high
     - Stray charge into the filter shifts lock by 4.4 ps a femtocoulomb at 3 GHz. A Gm output node that drifts to a rail while off dumps 5 to 10 fC each enable.
     - The Gm's current is steered into a dummy node held at the filter voltage while off, the PFD is held off the CP switches while the CP is disabled, and the Gm window closes before the comparator fires.
     - Sampler testbench prints the net charge a cycle, and row static_error. The sampler testbench gives 0.15, -0.21 and -0.09 fC a cycle (typical, slow, fast, schematic).
   * - R17
     - high
     - A code change at REF's falling edge lands while that edge moves through the DTC, and a switched bottom plate kicks the slow output, which can double-toggle the recovery stage.
     - REF rising is the active edge, the recovery stage inverts it, and the code changes only while the DTC is quiet, clocked from the delayed sampling clock.
     - The loop locks with the code register clocked on the sampling clock's falling edge, and the DTC testbench steps its codes in an accumulator sequence. The settling run clocks the code register from the sampling clock's falling edge. The DTC testbench steps its codes in accumulator order and gives 0.82, 0.88 and 0.64 ps of INL (typical, slow, fast, schematic, no mismatch).
   * - R18
     - medium
     - At N = 24.3 the divider used the previous state's carry while the DTC used the current one, so the PFD saw a one-ring-period spike after every carry.
     - Carry and code from one accumulator state serve the same reference cycle.
     - The transistor run checks the divider's count against the accumulator's ratio in every cycle. The RTL takes the ratio's carry from the same accumulator state as the code, and the check of the divider count in the transistor run has its unit tests. The transistor run itself is not yet made.
   * - R19
     - medium
     - At 3.5 GHz one 1.5 mA buffer into 130 to 150 fF a side gives about 0.14 V, cutting the sampler's slope by about 45%.
     - Two ring-buffer branches sized for their own loads, power recounted, regulator dropout set at 7.5 mA.
     - Ring bench prints the ring buffer's amplitude at each load. The ring bench gives a least ring-buffer swing of 290, 85 and 384 mV over 2.5 to 3.5 GHz (typical, slow, fast, schematic). The slow corner misses 0.2 V at the bottom of the span.
   * - R20
     - medium
     - With a fixed tail current the ring drifts about -550 ppm/K, so a warm-up after lock uses up the fine range.
     - Band search aims at the middle of the fine range, a PTAT share of tail current holds the drift to 200 ppm/K, and loss of lock restarts at band search.
     - Ring drift at the crossings and a model case swept from -40 to 125 C in lock. Not yet run (crossings sweep and model not built).
   * - R21
     - low
     - At the 0.4 V bottom of the span a thin-oxide NMOS V-to-I is nearly off, so the tail current and ring amplitude collapse.
     - PMOS input or an offset current, linear over the span, with at least 0.2 V of ring amplitude at the bottom.
     - Ring bench prints Kv and amplitude at both ends of the span. The ring bench gives Kv of 341 and 201 MHz/V at the two ends of the span at typical and 398 and 148 MHz/V at fast, which misses 190 MHz/V at the top. The slow corner misses the 0.2 V swing at 0.4 V (85 mV).
   * - R22
     - low
     - The prescaler's CMOS output, its modulus control and an asynchronously loaded ratio each cross a supply or clock domain.
     - CMOS output on VDDD, level-shifted modulus control, ratio double-buffered in the divider domain.
     - Counters testbench at every ratio from 20 to 29 at typical. The counters testbench counts every ratio from 20 to 29 at 3.0375 GHz at three corners (schematic). At 3.85 GHz at the slow corner ratios 21, 23 and 26 read one low, which is open.
   * - R23
     - low
     - A lock-time figure from one benign channel would hide R1.
     - Lock time is the worst over fractions 0, 2^-24, 2^-12, 1/2 and 1 - 2^-24 at N = 20 and 28 and a band-edge channel.
     - Row lock_time. Not yet run (model not built).
   * - S1
     - high
     - At fraction 2^-12 the residue moves every cycle, so background updates run, and a 256-cycle running mean lags the ramp, giving sign(r - mean) = +1 on about 94% of cycles. The comparator's offset then walks G away after lock, and a 10% error at 2.5 GHz gives 11.5 ps rms.
     - Within 2^-6 of an integer, the background loop holds G after the burst.
     - Logic bench case at fraction 2^-12 that runs several residue periods past lock and checks G. Not yet run (logic bench not built); the rule is listed with the calibration in ``signoff/pending``.
   * - S2
     - high
     - With 5% overlap a channel midway between band centres sits 2.5% from the end of the fine range, and 200 ppm/K over 165 K is 3.3%, so warming from -40 to 125 C in lock exhausts the span.
     - Hold the drift to 100 ppm/K or design for at least 9% overlap.
     - Ring bench case that picks a band at one temperature extreme and checks that it still reaches its channel at the other. Not yet run (listed in ``signoff/pending``).
   * - S3
     - high
     - The supply-jitter figure takes only the regulator and ring, yet a DTC that moves 2 ps/mV on VDDA adds about 5 ps at 10 MHz, taking the total to about 9 ps against 8 ps.
     - Measure the VDDA sensitivity of the reference buffer, DTC, bias, V-to-I and output buffer at each corner and include every path in supply_jitter_ps.
     - Model bench's supply_jitter row. Not yet run (model not built; listed in ``signoff/pending``).
   * - S4
     - high
     - In the split loop bench, ten cycles started with aligned edges average a settling error, so a true 40 ps equilibrium reads as 18 ps.
     - Take the static error from the last eight cycles of the 48-cycle transistor run after the phase step, and fail the run if it is still drifting.
     - Loop bench transistor run. The measurement takes the static error from the last eight cycles after the step and leaves it out when the two halves differ by more than 2 ps, with unit tests. The transistor run is not yet made.
   * - S5
     - medium
     - Lock time assumes 2 us for bias and regulator, but no bench ramps the rails. An 8 us start-up at a cold or slow corner puts lock past 40 us, and band search would measure a ring whose current is still rising.
     - A rail-ramp bench of bias, regulator and ring at every corner feeds its settling time into lock_time_us and sets the documented reset hold time.
     - The bias testbench ramps VDDA and prints the settling time at the corners it ran. The rail-ramp bench at every corner and its use in lock_time are not yet run (listed in ``signoff/pending``).
