Phase-domain model
==================

The model describes yardsynth in the phase domain with NumPy and SciPy. It has two halves. ``model/plant.py`` is a cycle-by-cycle behavioural plant around which the logic bench closes its loops in every case. ``model/loop.py`` and ``model/noise.py`` are the linear loop and the noise, supply and spur estimates, which ``model/report.py`` prints from a parameter file of one corner.

Plant
-----

A call of ``Plant.cycle`` advances one REF period (8 ns). The period is cut at its events (the REF edge at the PFD, the sampling edge, the Gm window, the pump's dead zone and escape times, the divider's terminal counts and its edges), and between two events the current into ``vctrl`` is constant. Over such a span the loop is solved in closed form:

* Filter. With the preset switch open, the charge on C1 and C2 ramps with the current and the voltage across R1 relaxes with tau = R1 C1 C2 / (C1 + C2), so vctrl(t) = a + b t + c exp(-t / tau). With the switch closed, vctrl is the sum of the filter's two modes about the preset voltage.
* Ring. The phase is the integral of the band's frequency times the quadratic tuning curve along vctrl(t), which is closed form for these terms. Where vctrl crosses an end of the curve (0.2 or 1.8 V), the span is summed over 64 midpoints instead.
* Divider. A terminal count lies where the phase reaches the cycles left in the count, found by Newton's method inside the span. The divider edge follows it by the divider delay and reaches the PFD as an event.

The pump's pulse of 200 µA on C2 is therefore integrated and not applied as one charge. A cycle costs 0.10 to 0.15 ms. The earlier version stepped at most 0.5 ns at a time and took a matrix exponential for each step with the preset switch closed, which cost about 12 ms a cycle while the switch was closed.

``SteppedPlant`` is that earlier version (without the matrix exponential), with the ring's frequency held over each step of at most ``MAX_STEP_S``. It serves as the reference in the tests. While the pump moves ``vctrl`` by about 80 mV/ns, its error grows with the step. From 0.8 V with the pump on, its divider edge after three cycles lies 3.3 ps from the closed form at 0.1 ns steps, 0.65 ps at 0.02 ns and 0.13 ps at 4 ps.

The plant refuses a ratio outside 20 to 29 (the counters' range, N_int plus the carry) with a ``ValueError``. A ratio of 0 once kept the divider's loop running until the kernel stopped it at 23 GB.

.. code-block:: python

    from model.plant import Plant, PlantParams
    plant = Plant(PlantParams.typical(), seed=1)
    out = plant.cycle(band=12, code=100, range_bits=3, gmen=True, cpen=False,
                      preset=False, ratio=24, cp_k=24)
    plant.temp_c = 85.0

=================  =====================================================================
Result             Meaning
=================  =====================================================================
``sign``           comparator decision on this cycle's sampling edge, 1 when the held voltage is positive
``div_edges``      rising edges of ``div`` in this period, s from REF's rising edge
``esc``            True when an error at the PFD outlasted the 1.2 ns window in this period
``vctrl``          filter voltage at the end of the period (V)
``f_ring``         ring frequency at the end of the period (Hz)
``phase_error_s``  sampling edge minus the nearest rising ring crossing, wrapped to half a period
``sclk_delay_s``   REF to the sampling edge, from the code and the range bits
=================  =====================================================================

Note that ``phase_error_s`` is positive when the ring is early, as in the loop bench's measurement, and that ``sign`` is then 1. This follows the sampler and comparator notes: when ``hp`` is above ``hn`` the Gm pulls current out of ``vctrl`` and ``sign`` is 1. The ratio passed to a cycle reaches the divider at REF's falling edge of that cycle and is captured at the next divider edge, as in the counters. ``plant.ref_phase_s`` moves REF for a phase step.

The blocks are modelled as follows:

* Ring. f = f0 (1 + 0.02994 b)^-1.1756 times a quadratic tuning curve in ``vctrl`` and (1 - 117 ppm/K (T - 27 °C)). The band law is fitted to band 0 at 1.6 V, band 12 at 1.0 V and band 31 at 0.4 V, and the tuning curve to band 12, with the same relative curve in every band.
* Filter. R1, C1 and C2, with the preset switch as a 15.8 kΩ path to 1.0 V (fitted to the 4.86 µs preset settling).
* Sampler. The Gm delivers Kd Tref sin(2 pi e / T_ring) a cycle, limited by tanh to the 7.4 fC that its 8 µA tail gives over the 0.93 ns of steering. Kd is taken from the sampler bench at 0.25 V and scaled by the ring buffer's swing at ``vctrl`` (0.187 V at 1.0 V, so 1.04 µA/rad). The lock point is the skew plus the Gm offset (3.5 ps).
* Comparator. The held voltage plus an offset and Gaussian noise.
* DTC. t0 + LSB code + INL(code) for each range setting, where INL is a bow plus bit-weight errors that vanish at codes 0 and 255. The range field ``dtc_range_s`` sets the LSB of range 11.
* Divider and PFD. The divider counts rising ring crossings and adds a fixed delay. The PFD is a tri-state PFD whose outputs start one dead zone after the error begins, and the pump gives 8.54 µA (up) or 8.38 µA (down) times ``cp_k``.

``PlantParams.typical()`` holds the first-cut schematic figures of the block notes at typical. The ring walk, sampling jitter, comparator noise, divider delay and the preset resistance are estimates.

Linear loop
-----------

The open-loop gain is L(s) = Kd Z(s) 2 pi Kv / s, with Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 Cs)) and the Gm pulse's delay (1.04 ns) after the sampling edge. There is no 1/N. Kd and Kv are taken at the channel's lock point: the band whose lock voltage is nearest 1.0 V, and the voltage that puts the ring on N times 125 MHz.

The linear step response is computed as the sampled loop that it is: the filter and ring phase are propagated over one REF period by a matrix exponential, and the Gm charge enters at its delay. It starts at the step and is sampled once a cycle, in the same sign and columns as the loop bench's ``step.csv``. The comparison with the transistors and the settling time use the plant instead (see below), because a 20 ps step already takes the Gm out of its linear range.

Loop gain
---------

The Gm's charge a cycle against the phase error is not a sine. It is steep near the lock point and flat beyond about 30 ps from it, where the pair is fully steered. A sine fitted over the whole ring period takes the fundamental of that flattened curve, which is about 40 % below the slope at the lock point at typical and fast. The slope at the lock point sets the crossover, so the parameter file must carry it. ``model/step.py`` therefore fits the plant's own Gm law, -q_max tanh(Kd Tref sin(2 pi (e - e0) / T) / q_max) + net, to the 12 sampling edges of the ``sampler`` deck, and writes both Kd and q_max.

These are the fits on the ``sampler`` runs of the model bench (schematic, one run at each corner). The crossover and the phase margin are those of the linear loop at N = 24.3 with that Kd.

=================================  =======  =====  =====
Figure (model, schematic)          typical  slow   fast
=================================  =======  =====  =====
Kd, sine over the period (µA/rad)  0.991    0.881  0.937
Kd, Gm law at lock (µA/rad)        1.645    0.960  1.924
q_max of the Gm law (fC)           7.20     12.2   6.36
crossover, sine Kd (MHz)           1.71     1.59   1.44
crossover, Gm law Kd (MHz)         2.66     1.71   2.59
phase margin, Gm law Kd (degrees)  59.8     58.7   58.8
=================================  =======  =====  =====

The typical transistor run of the loop bench confirms the Gm law. The charge that the Gm leaves on C2 in each cycle can be read from the step of ``vctrl`` across the Gm window, less the relaxation through R1 that the slope before and after the window shows. Against the sampled phase error it crosses zero at 6 ps (the settling run's static error is 5.4 ps), its slope within 15 ps of that point is 1.36 µA/rad, and it reaches only -4.8 fC at 33 ps from it. The loop in the transistors therefore has a Kd of about 1.4 µA/rad at lock, within about 15 % of the Gm law, while the sine reads 30 % low.

The sampler note's 1.1 to 2.1 µA/rad are the slope over 6 ps on either side of the held zero, with the ring buffer fed by sines, so they measure the same small-signal slope as the Gm law. They differ from it by the drive (sines of the ring bench's swing into the ring buffer against the ring itself), by the sampling edge (a PWL edge through an inverter in both, with a different load) and by the vctrl at which they are taken (0.4 V and 1.6 V against 1.0 V).

At slow the Gm law is nearly a sine (q_max 12 fC is never reached), and Kd is low because the held slope is low (3.0 mV/ps against 4.1 mV/ps at typical, with 254 mV of swing against 293 mV) and because the pair's transconductance at a fixed 12 µA tail falls at 125 °C. The crossover is then 1.7 MHz. A copy of the ``sampler`` deck with a 20 µA tail (``XMt`` 10 µm wide) gave a Gm law Kd of 1.44 µA/rad at slow and 2.41 µA/rad at typical, so Kd follows the tail current to the power 0.77 at both corners, and a larger tail alone cannot bring slow up to typical.

Phase step against the transistors
----------------------------------

The loop bench steps REF by 20 ps in its transistor run and records the sampled phase error for 12 cycles in ``step.csv``, relative to the mean of the ten cycles before the step. ``python -m model.step compare`` predicts the same sequence with the plant at the run's own conditions and prints ``model_error_pct``, the largest difference over the recorded cycles in percent of the step. A missing or garbled ``step.csv`` or parameter file exits with status 1 and prints no figure.

The plant is quiet (no ring walk, sampling jitter or comparator noise) and carries the channel's residue on the DTC. Its ring is scaled so that it holds the channel at the filter voltage that is given, which keeps Kv and the ring buffer's swing at that voltage.

The transistor run is not in lock when the step comes. Its REF-to-sclk delay is still rising after the deck starts, by 33 ps between the third and the thirteenth sampling edge at typical (37 ps at slow) and by about 1 ps more after the step, with a time constant of about two reference cycles. You can see it in the run's own sampling instants, each compared with the instant ten cycles later, which has the same DTC code. The loop tracks this ramp of its reference, so its phase error before the step sits 14 ps (typical) and 23 ps (slow) above the level to which it settles after the step (about 5 ps at both corners). Taken from those ten cycles, the reference level is too high, and the recorded response ends at -11 ps and -23 ps instead of near zero. This accounts for the whole late offset in both runs. The tuning path, Kd and the Gm law do not. Scaling Kd by 0.7 to 1.3 moves the figure by less than its spread between windows, and the whole deck's Kv (352.8 MHz/V at typical, 299.7 MHz/V at slow, from the loop bench's two open-loop runs) is 4 % and 8 % above the model's 338 and 278 MHz/V, too little to change the shape.

With ``--state``, the comparison therefore uses only what the run did before the step. The plant's state at the first of the ten edges before the step (its ring phase, ``vctrl`` and the C1 node, each as an offset from lock) is fitted by least squares through the plant to the run's phase errors at those edges, taken from ``--run``. The plant then runs from that state through the step, and its own fractional pattern is taken out. No parameter of the plant is fitted, and the printout says so. The level of the ten edges is subtracted from the prediction as ``step.csv`` subtracts it from the run, and a ``step.csv`` that differs from the run's own edges by more than 0.01 ps is refused. The lock point is the plant's own unless ``--offset-ps`` gives the transistor loop's static phase error. The loop bench has that figure from its settling run.

The figures below come from the loop bench's transistor runs on plain trap (schematic, every block transistors) and the loop part of the model bench at the same corner:

=====================================================  ===========  ========
Comparison                                             Typical (%)  Slow (%)
=====================================================  ===========  ========
Plant from lock, channel voltage from the whole run    39.6         108.3
State fitted before the step, plant's own lock point   30.8         29.1
State fitted before the step, settling run's offset    14.3         27.5
=====================================================  ===========  ========

The settling run's offsets are 6.8 ps at typical and 11.4 ps at slow. With the state fitted, the typical prediction follows the transistors to within 2.9 ps over all 30 cycles, and both end levels agree to within 1 ps. At slow the largest differences (5.5 ps) fall on the cycles where the accumulator carries, where the transistors' DTC pattern has a 3 ps tooth that the plant's pattern-free prediction does not carry. The first row's method uses the run's mean frequency after the step and a reference level that includes the start-up ramp, so it is kept only for comparison.

With REF started at its mean level, the loop bench's transistor runs give 22.5 % at typical (settling offset 6.889 ps) and 30.8 % at slow (11.967 ps), with the third row's method. Each half of the loop was replayed against the transistor run's own waveforms to find where the model departs:

- The tuning path holds. Driven by the run's own ``vctrl``, the block runs' Kv puts each ring crossing within 0.7 ps of the transistors' at every cycle except the cycle of the step, where the transistor ring gains 2.9 ps (typical) and 2.3 ps (slow) more than ``vctrl`` explains. A 2 to 3 ns delay for the V-to-I pole changes no cycle by more than 0.4 ps.
- The Gm law holds within 10 ps of lock, where the plant's charge is within 0.1 fC of the transistors' (the charge is read from the step of ``vctrl`` across the window). At 24 to 30 ps from lock the plant gives 20 % (typical) to 30 % (slow) more charge (-5.7 fC against -4.5 fC at typical, -6.0 fC against -4.7 fC at slow), so it pulls the error down faster than the transistors in the cycles after the step.
- The ``sampler`` deck of the model bench saturates at -7.9 fC when the ring is early and at +10.4 fC (typical) and +13.0 fC (slow) when it is late, while the plant's law has one q_max for both sides (10.5 fC and 17.5 fC). Its samples lie 27 ps apart, so only one or two fall between 10 and 30 ps from lock. Fitting the law only to the samples within 60 to 100 ps of lock raised Kd to 2.1 to 2.9 µA/rad and made the figure worse (36 % and 38 to 40 %).
- The static offset cannot be taken from the ten edges before the step. Fitted as a fourth state variable, its standard error is 30 ps at typical and 45 ps at slow, and the slow figure rises to 66 %.

A fourth attempt gave the law separate early and late saturation charges and fitted it to a second sampler run that swept the sampling edge across lock (samples 7 to 9 ps apart, model bench and loop part outside the sign-off, schematic). It was not kept. model_error_pct went to 20.5 % at typical and 32.3 % at slow. Kd at lock rose from 1.52 to 1.63 uA/rad at slow, so the crossover rose and supply_jitter at slow went from 7.89 to 8.22 ps, over its 8 ps limit. The tanh-of-sine form still misfit at slow, where the late saturation is never reached (0.65 fC rms within 40 ps of lock), and its Kd lay 12 to 22 % above the slope of a line fitted within 16 ps of lock. The next attempt needs a law shape that the dense samples support, with Kd taken from the slope at lock.

Settling time
-------------

``python -m model.step settle params.json`` prints ``settle_ns``, the time that the loop bench's settling run should last after it starts 0.2 ring periods from lock. The plant is locked at the channel, REF's phase is stepped by 0.2 ring periods of either sign, and the time after which the error stays within 1 ps of the locked course is taken with a margin of 50 %, and at least 400 ns. A step of 0.2 periods (66 ps) drives the Gm far beyond its linear range, so the Gm law sets this time as much as Kd does.

These are model figures from the ``sampler``, ``tune``, ``bands``, ``dtc`` and ``pump`` runs of the model bench at each corner (schematic).

==============================  =======  ====  ====
Figure (model, schematic)       typical  slow  fast
==============================  =======  ====  ====
within 1 ps, Gm law (ns)        624      792   560
settle_ns, Gm law               936      1188  840
within 1 ps, sine over period   712      824   1128
==============================  =======  ====  ====

Jitter, supply and spurs
------------------------

Every random jitter figure is an estimate from device noise and sensitivities. No transient of this project carries noise. Each source is a timing PSD shaped by the loop and integrated from 10 kHz to 62.5 MHz, and the sources add as a root sum of squares.

.. list-table::
   :header-rows: 1

   * - Source
     - Estimate
     - Shaped by
   * - Ring's own devices
     - impulse sensitivity: Gamma_rms^2 i_n^2 / (8 pi^2 q_max^2 f^2) summed over the nodes, flicker up-converted by (Gamma_dc / Gamma_rms)^2
     - 1 / (1 + L)
   * - Tuning path
     - current noise on the ring's ``itune`` input times the ring's df/dI of ``itune``, over f
     - 1 / (1 + L)
   * - Bias path
     - current noise on the ring's ``ib_ptat`` input (bias block and the ring's PTAT mirror reference) times the ring's df/dI of ``ib_ptat``, over f
     - 1 / (1 + L)
   * - DTC and reference path
     - white jitter an edge with a flicker corner
     - L / (1 + L)
   * - Sampler and Gm
     - kT/C of the hold node over the held slope, Gm noise over Kd
     - L / (1 + L)
   * - Filter resistor
     - 4kT R1 through the C1/C2 divider, times Kv / f
     - 1 / (1 + L)
   * - V-to-I
     - the V-to-I's own devices referred to its input, times Kv / f
     - 1 / (1 + L)
   * - Reference source
     - a stated crystal oscillator profile, typed in as points
     - L / (1 + L)
   * - Fractional residue and INL
     - the DTC's timing error over the channel's residue sequence (rounding, INL, gain error)
     - L / (1 + L)

The reference profile in the typical file is an assumed low-noise 125 MHz crystal oscillator: -110, -135, -150, -157, -160, -162 and -162 dBc/Hz at 100 Hz to 100 MHz in decades. It is not a measured part.

The supply figure is the peak-to-peak edge jitter for the ripple amplitude (10 mV at 10 MHz on VDDA). Each path's open-loop edge error is multiplied by the loop's transfer at 10 MHz and the paths add in phase. The model bench measures two paths, the oscillator side and the reference side (see Supply ripple). A parameter file without measured paths, such as the typical file, gives them as sensitivities instead: the ring through the regulator uses the regulator's rejection and the ring's VREG sensitivity, the bias and V-to-I path uses the bias block's current ripple and the ring's frequency per ampere of ``ib_ptat`` and ``itune``, and the DTC and reference buffer use a delay per volt.

The fractional spur is the largest sideband, 20 log10(pi f_out A), from the DTC's timing error over the residue sequence (65,536 cycles, Blackman-Harris window), low-passed by the loop. Every figure is the worst over the channels of the parameter file.

Running it
----------

Run the report on a parameter file::

    build/venv/bin/python -m model.report tests/cases/model/typical.json [--step-csv step.csv]

It prints ``name = number`` lines, with a ``note:`` line saying that random jitter is an estimate. Every key of the file is required, every value must be a finite number, and a missing, unreadable or garbled file exits with status 1 and prints no figure. The file has the sections ``plant`` (exactly the fields of ``PlantParams``), ``noise``, ``supply``, ``fractional``, ``channels`` and ``nominal_ratio``.

The ``noise`` section may hold a ``tail`` entry, which the model bench writes. It gives the current noise on each tail mirror input over frequency and the ring's frequency per ampere of that input:

======================  =========================================================
Key                     Meaning
======================  =========================================================
``frequency_hz``        frequencies of the ``.noise`` sweep, rising
``tuning_a2_per_hz``    noise on ``itune`` from the ring's ``itune`` mirror reference (A²/Hz)
``bias_a2_per_hz``      noise on ``ib_ptat`` from the bias block and the ring's PTAT mirror reference (A²/Hz)
``tuning_hz_per_a``     ring frequency per ampere of ``itune``, from the ``tune`` deck
``bias_hz_per_a``       ring frequency per ampere of ``ib_ptat``, from the ``tune`` deck
======================  =========================================================

With it, the ring's node noise in ``noise.ring`` holds the ring's own devices only and the report prints ``jitter_ring_own_ps``, ``jitter_tuning_path_ps`` and ``jitter_bias_path_ps``. Without it (the typical file), the node noise holds everything and the report prints ``jitter_ring_ps``.

Results
-------

These are model figures from ``tests/cases/model/typical.json``, which holds the first-cut schematic figures of the block notes at typical together with the estimates named above. The worst channel is N = 20 + 2^-12 for jitter and spur.

===================================  ===========
Figure (model, typical)              Value
===================================  ===========
jitter_ps (worst channel)            3.04
  ring                               2.73
  V-to-I                             1.09
  filter resistor                    0.16
  fractional residue and INL         0.71
  sampler and Gm                     0.13
  DTC and reference path             0.08
  reference source                   0.04
supply_jitter_ps                     10.5
  bias and V-to-I                    10.4
  DTC and reference                  0.08
  ring through the regulator         0.02
frac_spur_dbc (30.5 kHz)             -43.8
crossover_mhz (N = 24.3)             1.76
phase_margin_deg (N = 24.3)          56.9
least phase margin (N = 20)          55.0
Kd (µA/rad), Kv (MHz/V)              1.04, 284
settle_ns (with 50% margin)          1008
===================================  ===========

The crossover is 1.76 MHz, not the 3 MHz of the loop design, because Kd with the ring buffer's 0.187 V swing is 1.04 µA/rad. The supply figure misses the specification's 8 ps. It rests on the bias block's 3.07 µA/V of current ripple at 10 MHz reaching ``ib_ptat`` and ``ib_vtoi``, and on an estimated 17 MHz/µA of ring frequency per µA of ``ib_ptat`` (the ring's tuning gain per µA of ``itune`` scaled by the two mirror ratios). The spur of the near-integer channel comes from a 0.5% residual gain error.

Tests
-----

Run ``build/venv/bin/python -m pytest -q tests/test_model*.py`` (about 20 s, of which the plant takes 2 s). The tests hold a first-order loop's step response, crossover and 90 degree margin, a second-order loop's margin, the rms of flat and white spectra, the ring noise formula and its slopes, a known tone's spur and jitter, a DTC bow's spur at a quarter fraction against a direct DFT, the gain-error sawtooth, the ripple sensitivity, the PFD's dead zone and escape, the plant's sign, wrap and divider, and the plant's step response against the linear loop within 1 ps. The closed-form cycle is held against ``SteppedPlant`` with the same seeds:

==========================================  ==========================  ==========================
Run                                         Limit                       Result
==========================================  ==========================  ==========================
20 ps REF step in lock at N = 24            0.1 ps on the phase error   0.032 ps
lock at N = 24.5, residue on the DTC        same edges and signs,       passed
                                            0.1 ps
pump on from 0.8 V, 0.02 ns steps           same edges and escapes,     0.67 ps, 0.11 mV
                                            1.5 ps and 0.3 mV
preset from 0.4 V and 0.1 V, 0.05 ns steps  same edges, 5 ps            1.5 ps, 2.0 ps
==========================================  ==========================  ==========================

A ratio of 0, 19, 30 or 24.5 must raise an error in both plants. Worst-picking is tested in both orders, and missing, garbled, incomplete and out-of-range parameter files must fail.

The ring's split is held by known answers. A device split into two halves of its noise power gives the same parts as the whole device, a raw file whose device totals miss the output noise fails, white current noise S_i on an input with df/dI = K gives L(f) = K² S_i / (2 f²) (-99.49 dBc/Hz at 1 MHz for 2 pA/√Hz and 7.5 MHz/µA), and a ``tail`` entry with a missing key, a short list or falling frequencies fails.

Model bench
-----------

The signoff bench ``model`` (``scripts/model.tcl``) makes every figure of the model from block runs at the corner that signoff gives, writes a parameter file for that corner and runs the report and the lock-time cases on it. Its decks are templates in ``benches/model/``. Each deck includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, runs in ``$SIGNOFF_DIR`` with one thread, trap and the operating point computed, and loads each block with its next stage. Up to twice ``-jobs`` decks run side by side (eight in the sign-off), each collected as soon as it ends, and a nice level of 10 inside the sign-off yields the CPU to the loop bench. You can run it alone with::

    signoff sim signoff/yardsynth.toml model --corner typical

The loop bench needs only the plant. ``tclsh scripts/model.tcl -part loop -jobs 1`` runs the ``bands``, ``dtc`` (its quiet run), ``pump``, ``tune`` (the tuning and temperature rows) and ``sampler`` decks, writes ``params.json`` in ``$SIGNOFF_DIR`` through ``python -m model.step params`` and stops without printing figures. The noise, supply and spur sections of that file are copied from the typical file. At typical it takes 409 CPU s and 5 minutes with two decks at a time. The procedures that the model and loop benches share (options, environment, deck files, runs and their CPU time, figures) are in ``scripts/benchlib.tcl``.

The runs come in two stages, because the second stage works in the band that holds N = 24.3 at that corner.

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks
     - What it gives
   * - ``bands``
     - bias, regulator, V-to-I, ring, ring buffer
     - ring frequency at 1.0 V in 17 bands, fitted to f0 (1 + s b)^-p
   * - ``tune``
     - the same, in the channel's band
     - tuning curve and sampler-branch swing at 0.4 to 1.6 V, Kv at both ends of the span, df/dI of ``itune`` and ``ib_ptat`` (10 µA added), drift from runs 5 K above and below the corner's temperature
   * - ``sampler``
     - the same, with sampler and comparator on the ring buffer's branch B
     - 14 sampling edges spread over the ring period: Kd, lock point, net charge a cycle, held slope and Gm window, from a fit of charge = -Kd Tref sin(2 pi (e - e0) / T) + net
   * - ``dtc``
     - bias, reference buffer, DTC, loads of ``clk`` and ``sclk``
     - after six settling cycles, the delay at 10 codes of range 3 and at codes 0 and 255 of ranges 0 to 2, one code a REF cycle, fitted to the plant's offset, LSB, bow and the weights of bits 5 to 7
   * - ``ripple_quiet``, ``ripple_vdda``
     - bias, regulator, V-to-I, ring, ring buffer, output buffer into 100 Ω and 150 fF a side, reference buffer, DTC, sampler and comparator, charge pump (off), each block on a rail of its own
     - edge times of OUTP minus OUTN and of ``sclk`` with 10 mV of 10 MHz on every rail at once, against a quiet run edge by edge (see Supply ripple)
   * - ``isf``
     - the ring chain, ``vctrl`` from a source
     - 36 kicks of 2 fC into ``op`` in one transient at T_ring/200, against a quiet run: Gamma at 36 phases, Gamma rms and dc, and the node capacitance from the kick's voltage step
   * - ``noise_ring``, ``noise_vtoi``
     - the same, with the ring held switched by 1 mA into ``op``
     - ``.noise`` (no KLU) of a test current across ``op`` and ``on`` and of the V-to-I referred to ``vctrl``, with each device's share of the output noise, and the gain from ``itune`` and ``ib_ptat`` to the test port
   * - ``railramp``
     - bias and regulator with the ring's DC load
     - settling of VREG and ``vbg`` within 1% after the rails reach 95% on a 10 µs ramp
   * - ``pump``
     - bias, charge pump, loop filter
     - up and down currents at k = 20 and 28 into 1.0 V, the filter's impedance fitted to R1, C1 and C2, and the preset switch's resistance

The code bits change 1.25 ns after the REF edge before the one they serve, once ``sclk`` has fallen and before the DTC refreshes its bottom plates, as the logic copies them. Bits changed 1.5 ns before the edge, after the refresh, gave delays up to 166 ps off the line at codes reached by a large step, and the first cycles after the operating point are off by up to 45 ps while the reference buffer's coupling settles, so they are not fitted.

The ring's noise is taken at a switched point of its cycle. At the balanced point the closed ring refers the noise of every node, and VREG's noise through the loads, to the test port through its own gain, which read 130 pA/√Hz at ``op`` single-ended and 250 pA/√Hz across ``op`` and ``on`` at typical. A test current across ``op`` and ``on`` sees half of each node's own noise, so the per-node level is twice the measured one.

Ring noise by device
~~~~~~~~~~~~~~~~~~~~

The ``noise_ring`` deck runs ``.noise`` with a summary point, so that ngspice keeps each device's share of the output noise in the noise plot, and writes the plot as an ASCII raw file (``devices_ring.raw``). ``model/params.py`` adds the devices' totals by part, checks that the parts add up to ngspice's output noise within 1 %, and divides each by the gain from the test current to the port:

==========  ==========================================================================  ==========================================
Part        Devices                                                                     Counted as
==========  ==========================================================================  ==========================================
own         every device of the ring (tails, pairs, loads, emitter resistors, band      node noise, weighted by Gamma rms as before
            switches, dummy buffer inputs), the ring buffer, the regulator, the band
            code resistors
tuning      the ring's ``itune`` mirror reference: ``XQD``, ``XRD``, ``XMH``,          current noise on ``itune`` times the ring's
            ``XRDH``, ``XRH``                                                           df/dI of ``itune``
bias        the bias block, its unused outputs' loads, and the ring's PTAT mirror       current noise on ``ib_ptat`` times the
            reference: ``XQPD``, ``XRPD``, ``XMHP``, ``XRHP``                           ring's df/dI of ``ib_ptat``
vtoi        every device of the V-to-I                                                  left out here, counted once in the V-to-I
==========  ==========================================================================  ==========================================

The tuning and bias parts are referred to their mirror input through the gain from that input to the test port at 1 kHz. The deck measures that gain with two AC runs after ``.noise``, one with ``Itune`` and one with ``Iptat`` as the only AC source. Taking the low-frequency gain keeps the mirrors' roll-off in the noise, because the port reads the tail current through a flat load up to about 100 MHz. The two inputs give the same frequency per volt at the port within 1.2 % (bench ``model``, schematic: 7.54 MHz/µA over 8.26 kΩ and 6.54 MHz/µA over 7.09 kΩ at typical, 9.31 MHz/µA over 8.32 kΩ and 8.36 MHz/µA over 7.56 kΩ at slow), which supports treating both as one tail current. The report integrates each input's noise, df/dI squared times S_i over f², as the V-to-I's.

The ``noise_vtoi`` deck writes its devices in the same way (``devices_vtoi.raw``), and the V-to-I part keeps only the V-to-I's own devices. The bias block's noise reaches the tails through ``ib_ptat`` and, through ``ib_vtoi``, the V-to-I. Both routes act on the same tail current and add in phase, so they are counted together in the ring deck's bias part and left out of the V-to-I's. At typical the ``ib_vtoi`` route carries about a third of the bias block's noise amplitude.

The share of the port noise of each part (``noise_ring`` of the bench ``model``, schematic, band 14 at typical and band 6 at slow, 1.0 V) is:

=======  ================  =================  =============  ==============
Part     typical, 1 MHz    typical, 10 MHz    slow, 1 MHz    slow, 10 MHz
=======  ================  =================  =============  ==============
vtoi     44 %              72 %               40 %           69 %
bias     46 %              11 %               50 %           13 %
tuning   9.0 %             16 %               8.8 %          16 %
own      0.9 %             1.4 %              1.0 %          1.7 %
=======  ================  =================  =============  ==============

This is the second attempt at the ring's noise. The first kept the whole node noise from one held point and tried to replace it by a cyclostationary ``.noise``: the six ring nodes and VREG held by voltage sources at 16 phases of the ``isf`` quiet run, each stage's differential current weighted by its delay per charge from tail kicks (``cycle_timing_rates``). It did not finish. The operating point of ``.noise`` with the ring nodes held failed with NaN in the bias block and the HICUM self-heating at 14 of the 16 phases, whatever the order of ``op``, ``noopiter`` and ``reset``, and a failure aborts the deck's later runs. With VREG free it did not converge at all. The tail kicks gave a delay per charge of 435 s/C rms against 652 s/C for ``op`` (typical, 24 kicks each). The second attempt keeps the one held point, whose operating point always converges, and separates the sources instead. The tuning and bias noise moves all three tails together and is band-limited by the mirrors, so its effect on the edges is frequency modulation through the tails' df/dI and not noise folded from every harmonic by the impulse sensitivity. The ring's own devices stay on the impulse sensitivity.

``model/params.py`` turns the runs into the parameter file. The ring's white current noise is written as ``load_ohm``, the resistance whose thermal noise equals it, with ``shot_noise_a2_per_hz`` at 0.

Some figures are not made by any run of the bench and are carried from ``tests/cases/model/typical.json`` at every corner: the ring's random walk in the plant, the sampling jitter, comparator offset and noise, the Gm's largest charge, the clock and divider delays, the PFD's dead zone and escape window, the DTC jitter and its flicker corner, the hold capacitance, the Gm noise and the reference profile (the same assumed crystal oscillator as above). The parameter file names them in its ``origin``.

Supply ripple
~~~~~~~~~~~~~

The ``ripple`` decks hold every block that sits on VDDA in the locked loop, each on a rail of its own: bias, regulator (and through VREG the ring and ring buffer), V-to-I, reference buffer, DTC, sampler and Gm, charge pump and output buffer. ``ripple_vdda`` puts 10 mV of 10 MHz on all of these rails at once from 5 ns, and ``ripple_quiet`` is the same deck with no ripple. Everything else matches: the channel's band, ``vctrl`` held on the loop filter, REF through 50 Ω with the DTC's code sequence of its own deck for 14 cycles, and a step of at most 5 ps.

Two edge errors are taken against the quiet run:

* Oscillator side. The rising crossings of OUTP minus OUTN, through the ring buffer and the output buffer into 100 Ω differential and 150 fF a side, paired edge by edge from 8 to 108 ns. The figure is twice the amplitude of the 10 MHz tone fitted to the difference, with an offset and a ramp removed.
* Reference side. REF's rising 50% point to ``sclk``'s falling 50% point, through the reference buffer and the DTC, over cycles 2 to 14. The figure is twice the amplitude of the 10 MHz tone in the difference, with an offset removed.

The report multiplies the oscillator side by |1 / (1 + L)| and the reference side by |L / (1 + L)| at 10 MHz and adds the two in phase, at each channel of the parameter file, and ``supply_jitter_ps`` is the worst channel. Note that the output buffer lies after the sampler's branch, so its share in fact passes the loop unchanged. At 10 MHz |1 / (1 + L)| is 1.1 to 1.25 over the channels, so the figure counts that share high, never low.

The Gm drives a source held at ``vctrl`` rather than the filter, because on the filter it would close the loop around a ring that is not locked, so its own injection into the filter is not in the figure. The prescaler stays on a quiet rail, and 40 fF a side stands in for its input. The comparator is on VDDD.

One deck serves both sides, so that ``sclk`` from the DTC clocks the sampler on the ring buffer's branch. Split into an oscillator deck (sampler clocked by an ideal-edged clock through a kit driver) and a reference deck (sampler inputs held at DC through 330 Ω), the same runs gave 3.309 against 3.319 ps and 4.160 against 4.163 ps at typical, and cost 1100 CPU s against 1040 CPU s for the pair (schematic, model bench outside the sign-off).

You can run the ripple part alone, outside the sign-off, at any corner of ``scripts/corners.tcl``, at any ``vctrl`` of the span and with each block's rail rippled alone as well::

    tclsh scripts/model.tcl -part ripple -jobs 1 -corner slow_cold -dir build/runs/ripple_slow_cold -vctrl 1.6 -split 1

It runs the plant's decks and the ripple decks, prints the supply figures and each run's open-loop edge errors (``block_ripple_LABEL_output_open_ps`` and ``block_ripple_LABEL_sclk_open_ps``), and takes the other sections of ``params.json`` from the typical file. Only ``vdda`` enters ``supply_jitter_ps``. The runs that ripple one block's rail split it.

These are the supply figures with every rail rippled at once (model, schematic block runs, 10 mV at 10 MHz). Typical comes from the whole model bench, slow from its ripple part, both run outside the sign-off with the corner table's header and two decks at a time. The fast corner has not been run with the whole-rail ripple.

==========================================  ========  ========
Figure (model, schematic)                   typical   slow
==========================================  ========  ========
supply_jitter_ps (worst channel, N = 28)    5.63      7.93
oscillator side, open loop (ps pk-pk)       3.32      4.14
reference side, open loop (ps pk-pk)        4.16      11.32
oscillator side through 1 / (1 + L) (ps)    4.13      4.99
reference side through L / (1 + L) (ps)     1.50      2.94
crossover at N = 24.3 (MHz)                 2.98      2.60
==========================================  ========  ========

At 10 MHz |1 / (1 + L)| is 1.16 to 1.24 and |L / (1 + L)| 0.22 to 0.36 over the channels at typical, and the worst channel is the top one, where the loop's gain is highest. Slow meets the specification's 8 ps with 0.07 ps to spare. The earlier runs gave 5.62 ps at typical and 7.89 ps at slow with only the bias, regulator and V-to-I rails rippled, and the reference side's share after the loop was then 0.73 ps (typical) and 1.51 ps (slow), because the DTC deck kept the bias on a quiet rail. With the bias rippled too, the reference side is now the larger open-loop error at slow.

The reference side was split at slow on a reference-side copy of the slow deck (bias, reference buffer, DTC, sampler and comparator, with the sampler's inputs held at DC through 330 Ω), rippling one rail at a time against its own quiet run (schematic, outside the sign-off). The DTC's own rail gives 11.21 ps of the 11.32 ps open-loop error, and the bias rail 0.08 ps. The reference buffer's and the sampler's rails were not run alone. The DTC's rail path therefore sets the reference side, about 2.9 ps of the 7.93 ps at slow, and it is the path to mend if the row's margin must grow. A filter on the DTC's rail is not practical, because with its 2.4 mA through 20 Ω even a pole at 10 MHz, which takes off only 3 dB, needs about 800 pF, so the DTC and the reference buffer would need a regulated rail of their own, as the ring has. No such mend has been tried.

At slow_cold (ss MOS, wcs passives and HBT, 2.375 V, -40 °C) the oscillator side was run at both ends of the fine span, in the slow run's channel band 6, on an oscillator-side copy of the deck (the sampler clocked by an ideal-edged clock through a kit driver, reference buffer and DTC left out), quiet and rippled at each end (schematic, outside the sign-off). The loop transfer is the slow corner's, because the slow_cold plant was not run.

==============================================  ===========  ===========
Figure (model, schematic, slow_cold)            vctrl 0.4 V  vctrl 1.6 V
==============================================  ===========  ===========
ring period (ps)                                342.15       308.05
oscillator side, open loop (ps pk-pk)           5.60         5.02
times slow's worst 1 / (1 + L), 1.205 (ps)      6.75         6.04
==============================================  ===========  ===========

The reference side does not depend on ``vctrl`` and was not run at slow_cold. With the slow corner's reference share (2.94 ps) in its place, the span's ends would read about 9.7 ps (0.4 V) and 9.0 ps (1.6 V), over the 8 ps row, so slow_cold must be run whole, with its own plant and reference side, before the row counts as met there. Both ends read above the 4.14 ps of slow at 1.0 V, and the bottom of the span reads higher than the top, where the V-to-I's input device sits in triode (R44). The split by rail that would name the path at slow_cold has not been run.

The planted fault ``bias_ptat_unfiltered`` (the gate of the bias block's PTAT output mirror on the unfiltered line) was applied to a copy of the tree and ``ripple_vdda`` rerun at slow on the copy's netlist, with the quiet run and the plant of the clean slow run, whose operating point the fault does not change. The oscillator side's open-loop error rose from 4.14 to 15.43 ps, the reference side stayed at 11.35 ps, and ``supply_jitter_ps`` read 21.5 ps against the 8 ps row, so the fault is still caught.

Lock time
~~~~~~~~~

``model/locktime.py`` runs the RTL under cocotb on Icarus around ``model.plant`` with the corner's parameters, reusing the logic bench's ``Bench``. It takes 11 channels: fractions 0, 2^-24, 2^-12, 1/2 and 1 - 2^-24 at N = 20, the first three at N = 28 and the last two at N = 27 (28.5 and 29 lie above 3.5 GHz), and a channel 0.2% inside the top of the fine range of the band that holds N = 24.3. Each case counts from the release of reset with both rails within 5% to ``lock`` and allows 100 µs. The figure is the worst case plus whatever part of the rail ramp's settling outlasts the logic's bias hold (250 cycles, 2 µs). A case that does not lock fails the bench.

Model bench results
~~~~~~~~~~~~~~~~~~~

These are model figures of the bench ``model`` from schematic block runs at each corner, before the ring's noise was split by device. The jitter figures of the split are in the next table. Its supply rows come from the earlier ripple runs, which rippled only the bias, regulator and V-to-I rails with edges at the ring, and the DTC and reference buffer each on its own rail with the bias quiet. The present figures are under Supply ripple.

.. list-table::
   :header-rows: 1

   * - Figure (model, schematic)
     - typical
     - slow
     - fast
   * - fractional residue and INL part (ps rms)
     - 1.91
     - 2.85
     - 0.000399
   * - supply_jitter_ps (ps pk-pk)
     - 4.44
     - 6.53
     - 2.92
   * - supply, bias path (ps)
     - 1.36
     - 1.69
     - 1.13
   * - supply, regulator path (ps)
     - 0.0267
     - 0.615
     - 0.0172
   * - supply, V-to-I path (ps)
     - 2.33
     - 2.71
     - 1.54
   * - supply, DTC path (ps)
     - 0.707
     - 1.49
     - 0.225
   * - supply, reference buffer path (ps)
     - 0.021
     - 0.0208
     - 0.0154
   * - frac_spur_dbc
     - -35.8
     - -32.3
     - -41.5
   * - lock_time_us
     - 19.8
     - 18.8
     - 18.7
   * - rail settling after 95% (µs)
     - 0.127
     - 0.935
     - -0.783
   * - crossover at N = 24.3 (MHz)
     - 1.71
     - 1.59
     - 1.44
   * - phase margin at N = 24.3 (degrees)
     - 56.7
     - 58.1
     - 50.3
   * - Kd from the ring buffer (µA/rad)
     - 0.991
     - 0.881
     - 0.937
   * - net charge a cycle (fC)
     - 0.159
     - 0.694
     - -0.0753
   * - Kv at 0.4 V (MHz/V)
     - 375
     - 242
     - 400
   * - Kv at 1.6 V (MHz/V)
     - 212
     - 260
     - 151
   * - drift at fixed band and control (ppm/K)
     - -147
     - -234
     - -51.8
   * - DTC LSB, range 3 (ps)
     - 2.11
     - 2.49
     - 1.77
   * - DTC INL at the fitted codes, pk-pk (ps)
     - 4.81
     - 8.42
     - 2.72
   * - Gamma rms
     - 0.155
     - 0.153
     - 0.245
   * - CPU minutes
     - 15.6
     - 18.6
     - 20.5

These are the jitter figures of the bench ``model`` with the ring's noise split by device (schematic, worst channel N = 20 + 2^-12 at both corners). Each part is in ps rms, and its share is of the total's variance. The fast corner has not been run with the split.

========================================  ============  ============
Part (model, schematic)                   typical       slow
========================================  ============  ============
jitter_ps                                 4.72          6.92
ring's own devices                        3.40 (52 %)   4.97 (52 %)
V-to-I                                    1.99 (18 %)   2.54 (13 %)
fractional residue and INL                1.92 (16 %)   2.84 (17 %)
bias path                                 1.44 (9.3 %)  2.55 (14 %)
tuning path                               1.01 (4.6 %)  1.47 (4.5 %)
filter resistor                           0.11          0.15
sampler and Gm                            0.092         0.13
DTC and reference path                    0.099         0.088
reference source                          0.043         0.039
ring node noise, own (pA/√Hz)             12.3          13.0
ring flicker corner, own (kHz)            164           179
``itune`` input noise, 10 MHz (pA/√Hz)    2.37          2.44
``ib_ptat`` input noise, 10 MHz (pA/√Hz)  2.28          2.43
crossover at N = 24.3 (MHz)               3.21          2.52
CPU minutes                               19.9          18.1
========================================  ============  ============

The ring's own node noise is 12.3 pA/√Hz a node at typical, against 88 pA/√Hz when every device was counted as node noise, and its jitter of 3.40 ps is close to the hand estimate of 3.4 ps. The tuning and bias paths together give 1.76 ps as frequency modulation, where the earlier estimate folded the same noise into the 33.3 ps ring part. These runs also carry the Gm law's Kd (2.03 µA/rad at typical), so the crossover is 3.21 MHz, not the 1.71 MHz of the table above. The bias path's jitter comes from 0.37 to 2.3 MHz (80 % of its variance at typical), around the crossover, where the bias block's flicker is still strong.


Failures
--------

* The cyclostationary ``.noise`` at 16 held phases of the ring's cycle did not converge at 14 phases (see Ring noise by device). The held-point deck with the sources separated by device replaced it.
* ``wrdata`` with ``wr_vecnames`` splits the names of the kit's resistor generators, which carry spaces (``nr1_body 1/f noise``), so the columns could not be matched to devices. The noise decks write an ASCII raw file, whose variable list is tab-separated.
* A filter on the ring's PTAT reference line was tried on ``ib_ptat`` in the typical ``noise_ring`` deck (band 14, schematic), with the bench's other typical parameters. A ``cap_cmim`` of 40 µm by 40 µm (2.4 pF) put the mirror's pole near 5 MHz and one of 80 µm by 80 µm (9.6 pF) near 1.4 MHz, and the bias part fell from 2.64 to 2.59 and 2.29 ps. A pole below 10 kHz would need about 1.3 nF. The filter does little because a third of the bias block's noise reaches the tails through ``ib_vtoi`` and the V-to-I, and because the bias part's jitter comes from near the loop's crossover, so no capacitor was added to ``circuits/ring.spice``.

Not done
--------

* The ring's own devices are still taken at one switched point of the cycle and weighted by Gamma rms, not as cyclostationary noise, and the impulse sensitivity comes from kicks into ``op`` alone. ``model/noise.py`` has the cycle average (``cycle_timing_rates``, held by known-answer tests), which waits for a noise deck whose operating point converges at every phase.
* The tail paths use the ring's df/dI at DC (10 µA steps in the ``tune`` deck) at every offset. The mirrors' roll-off is kept in the noise, but any roll-off of the ring's own response to its tail current above a few MHz is not.
* A capacitor on the ring's PTAT reference line does not cut the bias part enough to pay for its area (see the failures below), so the bias block's flicker is left as it is.
* The DTC jitter and flicker corner, the hold capacitance, the Gm noise, the comparator's offset and noise, the sampling jitter, the ring's random walk in the plant, the divider and clock delays, the PFD's dead zone and escape window and the Gm's largest charge are carried from the typical file at every corner. The reference profile is an assumed crystal oscillator.
* The whole bench cost 39.2 CPU minutes at typical (bench ``model`` outside the sign-off, two decks at a time, on a machine loaded about 1.7 times over its cores, which stretches every deck's CPU time). By deck: ``isf`` 441 s, ``ripple_quiet`` 550 s, ``ripple_vdda`` 552 s, ``sampler`` 282 s, ``dtc`` 251 s, ``bands`` 132 s, ``tune`` 87 s, ``pump`` 16 s, ``noise_ring`` and ``noise_vtoi`` 11 s, ``railramp`` 4 s, and the lock-time cases 24.5 s. The whole-rail ripple pair costs about 1100 CPU s against about 350 CPU s for the four ring ripple runs before it. The DTC deck lost its two ripple runs (226 of its 403 simulated ns), the tuning deck lost its VREG row, which no figure used, and the second stage starts as soon as the band table is in, beside the DTC deck and the rail ramp. The comparator in the ripple deck could give way to its clock and input loads (36 devices of about 360), and its step could follow T_ring/50 as the ring decks do. Neither has been tried.
* With the state fitted before the step, ``model_error_pct`` is 14.3 % at typical and 27.5 % at slow. The transistor run's REF-to-sclk delay still rises by over 30 ps in its first cycles. A transistor run that starts its ten cycles later, or a step that comes later, would leave the fit a reference that has settled.
* ``model/params.py`` still fits Kd as a sine over the whole period and carries q_max from the typical file, so the full model bench reads Kd about 40 % low at typical and fast. The loop part uses the Gm law.
* The rail-ramp run covers the 10 µs ramp of bias and regulator only. The short ramps with the ring are in ``benches/blocks/railramp.sp``, not in this bench.
