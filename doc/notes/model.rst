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

Not done
--------

* The figures come from the block notes' first-cut figures, not from block simulations that CI makes at each corner, and only a typical file exists.
* No impulse sensitivity run or ``.noise`` run was made on any block. Gamma, the device noise densities, the DTC jitter, the V-to-I noise and every supply sensitivity except the regulator's, the ring's VREG gain and the bias current ripple are estimates.
* The model has not been compared with a transistor ``step.csv``, so ``model_error_pct`` has not been measured.
* The lock time (band search, FLL, calibration) is measured by the logic bench on this plant (see the logic note), not by the report.
* The linear loop takes the Gm as linear; the plant limits it, and the settling time from a 0.2-period error is therefore optimistic.
