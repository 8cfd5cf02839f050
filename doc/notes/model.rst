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

The step response is computed as the sampled loop that it is: the filter and ring phase are propagated over one REF period by a matrix exponential, and the Gm charge enters at its delay. The response to a REF phase step starts at the step and is sampled once a cycle, in the same sign and columns as the loop bench's ``step.csv``. ``model_error_pct`` is the largest difference between the model's and the transistors' responses over the recorded cycles, in percent of the step. The settling time is the time after which a phase error of 0.2 ring periods stays within 1 ps, and the loop bench should settle for 1.5 times that, at least 400 ns.

Jitter, supply and spurs
------------------------

Every random jitter figure is an estimate from device noise and sensitivities. No transient of this project carries noise. Each source is a timing PSD shaped by the loop and integrated from 10 kHz to 62.5 MHz, and the sources add as a root sum of squares.

.. list-table::
   :header-rows: 1

   * - Source
     - Estimate
     - Shaped by
   * - Ring
     - impulse sensitivity: Gamma_rms^2 i_n^2 / (8 pi^2 q_max^2 f^2) summed over the nodes, flicker up-converted by (Gamma_dc / Gamma_rms)^2
     - 1 / (1 + L)
   * - DTC and reference path
     - white jitter an edge with a flicker corner
     - L / (1 + L)
   * - Sampler and Gm
     - kT/C of the hold node over the held slope, Gm noise over Kd
     - L / (1 + L)
   * - Filter resistor and V-to-I
     - 4kT R1 through the C1/C2 divider and the V-to-I noise at its input, times Kv / f
     - 1 / (1 + L)
   * - Reference source
     - a stated crystal oscillator profile, typed in as points
     - L / (1 + L)
   * - Fractional residue and INL
     - the DTC's timing error over the channel's residue sequence (rounding, INL, gain error)
     - L / (1 + L)

The reference profile in the typical file is an assumed low-noise 125 MHz crystal oscillator: -110, -135, -150, -157, -160, -162 and -162 dBc/Hz at 100 Hz to 100 MHz in decades. It is not a measured part.

The supply figure is the peak-to-peak edge jitter for the ripple amplitude (10 mV at 10 MHz on VDDA). Each path's open-loop sensitivity is multiplied by the loop's transfer at 10 MHz and the paths add in phase. The ring through the regulator uses the regulator's rejection and the ring's VREG sensitivity, the bias and V-to-I path uses the bias block's current ripple and the ring's frequency per ampere of ``ib_ptat`` and ``itune``, and the DTC and reference buffer use a delay per volt.

The fractional spur is the largest sideband, 20 log10(pi f_out A), from the DTC's timing error over the residue sequence (65,536 cycles, Blackman-Harris window), low-passed by the loop. Every figure is the worst over the channels of the parameter file.

Running it
----------

Run the report on a parameter file::

    build/venv/bin/python -m model.report tests/cases/model/typical.json [--step-csv step.csv]

It prints ``name = number`` lines, with a ``note:`` line saying that random jitter is an estimate. Every key of the file is required, every value must be a finite number, and a missing, unreadable or garbled file exits with status 1 and prints no figure. The file has the sections ``plant`` (exactly the fields of ``PlantParams``), ``noise``, ``supply``, ``fractional``, ``channels`` and ``nominal_ratio``.

Results
-------

These are model figures from ``tests/cases/model/typical.json``, which holds the first-cut schematic figures of the block notes at typical together with the estimates named above. The worst channel is N = 20 + 2^-12 for jitter and spur.

===================================  ===========
Figure (model, typical)              Value
===================================  ===========
jitter_ps (worst channel)            3.04
  ring                               2.73
  filter resistor and V-to-I         1.10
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

Model bench
-----------

The signoff bench ``model`` (``scripts/model.tcl``) makes every figure of the model from block runs at the corner that signoff gives, writes a parameter file for that corner and runs the report and the lock-time cases on it. Its decks are templates in ``benches/model/``. Each deck includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, runs in ``$SIGNOFF_DIR`` with one thread, trap and the operating point computed, and loads each block with its next stage. Up to four decks run side by side. You can run it alone with::

    signoff sim signoff/yardsynth.toml model --corner typical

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
     - tuning curve and sampler-branch swing at 0.4 to 1.6 V, Kv at both ends of the span, df/dI of ``itune`` and ``ib_ptat`` (10 µA added), df/dVREG (10 mV), drift from runs 5 K above and below the corner's temperature
   * - ``sampler``
     - the same, with sampler and comparator on the ring buffer's branch B
     - 14 sampling edges spread over the ring period: Kd, lock point, net charge a cycle, held slope and Gm window, from a fit of charge = -Kd Tref sin(2 pi (e - e0) / T) + net
   * - ``dtc``
     - bias, reference buffer, DTC, loads of ``clk`` and ``sclk``
     - after six settling cycles, the delay at 10 codes of range 3 and at codes 0 and 255 of ranges 0 to 2, one code a REF cycle, fitted to the plant's offset, LSB, bow and the weights of bits 5 to 7. Two shorter runs put 10 mV of 10 MHz on the reference buffer's rail and on the DTC's rail.
   * - ``ripple_*``
     - bias, regulator, V-to-I, ring, ring buffer on three rails
     - edge times with 10 mV of 10 MHz on one rail at a time (bias, regulator, V-to-I), against a quiet run edge by edge
   * - ``isf``
     - the ring chain, ``vctrl`` from a source
     - 36 kicks of 2 fC into ``op`` in one transient at T_ring/200, against a quiet run: Gamma at 36 phases, Gamma rms and dc, and the node capacitance from the kick's voltage step
   * - ``noise_ring``, ``noise_vtoi``
     - the same, with the ring held switched by 1 mA into ``op``
     - ``.noise`` (no KLU) of a test current across ``op`` and ``on`` and of the V-to-I referred to ``vctrl``, each as a white level and a flicker corner
   * - ``railramp``
     - bias and regulator with the ring's DC load
     - settling of VREG and ``vbg`` within 1% after the rails reach 95% on a 10 µs ramp
   * - ``pump``
     - bias, charge pump, loop filter
     - up and down currents at k = 20 and 28 into 1.0 V, the filter's impedance fitted to R1, C1 and C2, and the preset switch's resistance

The code bits change 1.25 ns after the REF edge before the one they serve, once ``sclk`` has fallen and before the DTC refreshes its bottom plates, as the logic copies them. Bits changed 1.5 ns before the edge, after the refresh, gave delays up to 166 ps off the line at codes reached by a large step, and the first cycles after the operating point are off by up to 45 ps while the reference buffer's coupling settles, so they are not fitted.

The ring's noise is taken at a switched point of its cycle. At the balanced point the closed ring refers the noise of every node, and VREG's noise through the loads, to the test port through its own gain, which read 130 pA/√Hz at ``op`` single-ended and 250 pA/√Hz across ``op`` and ``on`` at typical. A test current across ``op`` and ``on`` sees half of each node's own noise, so the per-node level is twice the measured one.

``model/params.py`` turns the runs into the parameter file. Each ring path of the supply figure is the 10 MHz edge-time deviation of its ripple run open loop, and the report applies 1 / (1 + L) at 10 MHz to the ring paths and L / (1 + L) to the reference buffer and DTC, and adds every path in phase. The ring's white current noise is written as ``load_ohm``, the resistance whose thermal noise equals it, with ``shot_noise_a2_per_hz`` at 0.

Some figures are not made by any run of the bench and are carried from ``tests/cases/model/typical.json`` at every corner: the ring's random walk in the plant, the sampling jitter, comparator offset and noise, the Gm's largest charge, the clock and divider delays, the PFD's dead zone and escape window, the DTC jitter and its flicker corner, the hold capacitance, the Gm noise and the reference profile (the same assumed crystal oscillator as above). The parameter file names them in its ``origin``.

Lock time
~~~~~~~~~

``model/locktime.py`` runs the RTL under cocotb on Icarus around ``model.plant`` with the corner's parameters, reusing the logic bench's ``Bench``. It takes 11 channels: fractions 0, 2^-24, 2^-12, 1/2 and 1 - 2^-24 at N = 20, the first three at N = 28 and the last two at N = 27 (28.5 and 29 lie above 3.5 GHz), and a channel 0.2% inside the top of the fine range of the band that holds N = 24.3. Each case counts from the release of reset with both rails within 5% to ``lock`` and allows 100 µs. The figure is the worst case plus whatever part of the rail ramp's settling outlasts the logic's bias hold (250 cycles, 2 µs). A case that does not lock fails the bench.

Model bench results
~~~~~~~~~~~~~~~~~~~

These are model figures of the bench ``model`` from schematic block runs at each corner. Random jitter is an estimate from the impulse sensitivity and ``.noise``, as the bench prints.

.. list-table::
   :header-rows: 1

   * - Figure (model, schematic)
     - typical
     - slow
     - fast
   * - jitter_ps, worst channel (ps rms)
     - 33.4
     - 39.1
     - 31
   * - ring part of the jitter (ps rms)
     - 33.3
     - 38.8
     - 30.9
   * - filter resistor and V-to-I part (ps rms)
     - 2.86
     - 3.37
     - 2.86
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
   * - ring node noise (pA/√Hz)
     - 88.5
     - 80.6
     - 91.4
   * - ring flicker corner (kHz)
     - 934
     - 1.26e+03
     - 795
   * - CPU minutes
     - 15.6
     - 18.6
     - 20.5

The ring dominates the jitter, and its figure is not yet trustworthy. The per-node noise is taken with the ring held switched, where the whole tail current and its mirrors' noise reach one output, and the model weights it with Gamma rms over the whole cycle, which overstates the tail's share. The node noise at typical (88 pA/√Hz a node, flicker corner 0.93 MHz) is about 30 times the first-cut estimate above, which gave 2.7 ps for the ring. The block figures behind each corner are printed as ``block_`` lines in the bench's log. The fractional spur and the jitter are worst at N = 20 + 2^-12 (20.5 for jitter at fast), and the DTC path dominates the supply figure's growth at slow (11.1 ps open loop, 1.5 ps after the loop).


Not done
--------

* The ring's node noise is taken at one switched point of the cycle and weighted by Gamma rms, not as cyclostationary noise over the cycle, so the ring's jitter is a pessimistic estimate. The impulse sensitivity comes from kicks into ``op`` alone.
* The DTC jitter and flicker corner, the hold capacitance, the Gm noise, the comparator's offset and noise, the sampling jitter, the ring's random walk in the plant, the divider and clock delays, the PFD's dead zone and escape window and the Gm's largest charge are carried from the typical file at every corner. The reference profile is an assumed crystal oscillator.
* The bench costs 15.6, 18.6 and 20.5 CPU minutes at typical, slow and fast against the 10 in the plan. The DTC runs take about 230 CPU s and the kicked ring about 170 CPU s of that.
* The model has not been compared with a transistor ``step.csv``, so ``model_error_pct`` has not been measured.
* The linear loop takes the Gm as linear; the plant limits it, and the settling time from a 0.2-period error is therefore optimistic.
* The rail-ramp run covers the 10 µs ramp of bias and regulator only. The short ramps with the ring are in ``benches/blocks/railramp.sp``, not in this bench.
