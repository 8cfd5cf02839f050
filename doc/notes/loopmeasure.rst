Loop bench measurements
=======================

The closed-loop bench writes its waveforms with ngspice's ``wrdata``, and
``model/loopmeasure.py`` turns that file into the figures of the loop rows:
``locked``, ``static_error_ps``, ``ref_spur_dbc``, ``power_mw`` and
``out_swing_mvppd``. It also writes the response to a reference phase step,
which the model comparison reads. The script uses NumPy and SciPy only.

Every measurement works on the simulator's own uneven time grid. Crossing
times are interpolated linearly between the two samples that bracket the
level, averages are trapezoidal, and the spectrum is taken after a cubic
spline resamples the output onto a uniform grid.

Input file
----------

``wrdata`` writes a time column and a value column for each vector, so the
file has 12 columns. The deck must write exactly these vectors, in this order:

.. list-table::
   :header-rows: 1

   * - Vector
     - Signal
     - Unit
   * - ``sclk``
     - Sampling clock at the sampler's switch gates (0 to VDDD)
     - V
   * - ``vring``
     - sp - sn at the switch inputs, after the AC coupling
     - V
   * - ``vout``
     - OUTP - OUTN at the load
     - V
   * - ``vctrl``
     - Loop filter voltage (read, not measured)
     - V
   * - ``i_vdda``
     - Current drawn from the 2.5 V rail, positive into the chip
     - A
   * - ``i_vddd``
     - Current drawn from the 1.2 V rail, positive into the chip
     - A

Note that ngspice reports a source's current as flowing into its positive
terminal, so the deck must write the negated source current (for example
``let i_vdda = -i(Vvdda)``).

The reader raises ``ValueError`` for a missing or empty file, a row with the
wrong number of columns, text that is not a number, ``nan`` or ``inf``, time
columns that differ from one another, time that falls, and fewer than two
rows. It never returns zeros in place of bad data. Rows that share a time
stamp are merged and the last one is kept, because ``wrdata`` prints nine
significant digits by default and two steps less than about 10 fs apart then
print alike. You can avoid the merge with ``set numdgt=12`` in the deck.

Running it
----------

Run the script on the bench's file with the corner's rail voltages and the
channel's divide ratio::

    python3 model/loopmeasure.py loop.txt --vdda 2.5 --vddd 1.2 --ratio 24.3 \
        --settle-ns 1000 --cycles 32 --step-ns 1256 --step-out step.csv

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``--vdda``, ``--vddd``
     - Rail voltages of the corner (V)
     - required
   * - ``--ratio``
     - Divide ratio N, fraction included
     - required
   * - ``--settle-ns``
     - Start of the measurement window (ns)
     - required
   * - ``--cycles``
     - Reference cycles in the window
     - 32
   * - ``--step-ns``
     - Time of the reference phase step (ns)
     - none
   * - ``--step-cycles``
     - Reference cycles recorded after the step
     - 48
   * - ``--step-out``
     - CSV file for the step response, needed with ``--step-ns``
     - none

Every figure comes from the ``--cycles`` reference cycles that follow
``--settle-ns``. The figures are printed on standard output as ``name =
number`` lines, and progress goes to standard error. The script computes all
figures before it prints any, so a bad file or a window that runs past the
end of the record prints no figure at all and exits with status 1 and a
message.

Measurements
------------

**Phase error.** Each falling 50% point of ``sclk`` (VDDD/2) is a sampling
instant. Its error is the instant minus the nearest rising zero crossing of
``vring``, so it is positive when the ring is early, which matches the sign of
the held voltage. Ring crossings count only after ``vring`` has been below
-20 mV, to avoid extra crossings from the switch's kickback near the zero.
Instants that lie outside the first and last ring crossings of the record
are dropped.

**Static error.** ``static_error_ps`` is the magnitude of the mean phase error
over the window. The function itself returns the signed mean.

**Lock.** ``locked`` is 1 when the phase errors of the window lie within a
10 ps peak-to-peak band and the ring's mean frequency is within 50 ppm of N
times 125 MHz, and 0 otherwise. The mean frequency is the number of whole
periods between the first and last rising zero crossing of ``vring`` in the
window, divided by the time between them.

**Reference spur.** The output is resampled by a cubic spline at 16 points or
more a ring period over a whole number of reference periods, windowed with a
4-term Blackman-Harris window and transformed. The carrier is the largest bin
within 62.5 MHz of the output frequency, which is measured from ``vout``'s own
crossings. The figure is the larger of the two bins exactly 125 MHz above and
below the carrier bin, relative to the carrier bin. Because the reference is
coherent with the window, both sidebands sit the same fraction of a bin from
their bins as the carrier does, so they share its scalloping loss and single
bins compare exactly. The window needs at least 8 reference cycles.

Note that over 32 cycles the bins are 3.9 MHz apart. A fractional spur 12.5
MHz from the reference spur is rejected by more than 40 dB, but one closer
than about 10 MHz to it cannot be told apart from it and adds to the reading.

**Power.** ``power_mw`` is the trapezoidal time average of
VDDA times ``i_vdda`` plus VDDD times ``i_vddd`` over the window, with the
window ends interpolated.

**Swing.** ``out_swing_mvppd`` is the mean of the per-cycle peak-to-peak values
of ``vout``. Cycles run between rising zero crossings (with the same 20 mV
hysteresis), and each peak is refined by the parabola through the largest
sample and its two neighbours. A single glitch moves the mean by its height
divided by the number of cycles, 640 to 900 in the window.

**Step response.** With ``--step-ns``, the script writes the phase errors of
the ``--step-cycles`` sampling instants after the step, minus the mean error
of the ``--cycles`` instants before it. The CSV columns are ``cycle``,
``time_ns`` and ``error_ps``. The script fails when the record ends before
the last of those instants.

Tests
-----

Run the tests from the repository root::

    python3 -m pytest -q tests/test_loopmeasure.py

They need pytest, NumPy and SciPy and take about 10 s. The signals are
synthetic and are built in the tests on uneven grids whose steps are drawn
between 0.3 and 1 of T/50, like trap with a maximum step. The small input
files are in ``tests/cases/loopmeasure/``.

.. list-table::
   :header-rows: 1

   * - Measurement
     - Guarded by
   * - Crossings
     - A sine delayed by 37.3 ps is found within 0.1 ps on both edges, and a
       glitch within the hysteresis is ignored.
   * - Phase error
     - Errors of +7, -7 and +14 ps are measured within 0.1 ps, which catches a
       swapped sign or a factor of 2. An inverted ``sclk`` (rising edge used)
       gives errors above 5 ps.
   * - Static error
     - The signed mean is kept for both signs, and the command line prints
       6 ps for a ring that is 6 ps late.
   * - Lock
     - 3 ps of wander reads 1, and 15 ps of wander or a 100 ppm frequency error
       in either direction reads 0. A 15 ps ramp reads 0 in both directions.
   * - Frequency
     - Sines at 2.5 and 3.5 GHz are measured within 1 ppm.
   * - Reference spur
     - Phase modulation with -40 dBc sidebands is measured within 1 dB at N of
       20.0, 24.3 and 27.77. A clean, clipped carrier reads below -60 dBc.
       Unequal sidebands (-34 and -50 dBc) give -34 dBc in both orders.
       Fractional spurs of -40 dBc at 112.5 and 137.5 MHz do not disturb a
       -50 dBc reference spur.
   * - Power
     - A pulsed current on a grid that is dense only during the pulses gives
       its time average within 1%. Swapped rails and clipped window ends are
       caught.
   * - Swing
     - A 500 mVppd sine is measured within 0.2%. Two amplitudes in either
       order give their cycle-weighted mean, and a 0.5 V glitch moves the
       figure by less than 1%.
   * - Step response
     - The errors are referred to the mean before the step, and the CSV
       carries the expected decay within 0.1 ps.
   * - Input
     - A missing, empty, garbled (wrong column count, bad number, ``nan``,
       truncated row), falling-time or mismatched-time file raises, and the
       command line exits with status 1 and prints no figure.

On these signals the tests show a crossing error of 0.002 ps, a spur floor
of -121 dBc for a sine and -128 dBc for a clipped carrier, and the -40 dBc
sidebands within 0.01 dB.

The script has not yet measured a closed-loop transistor run. It was run on
a ``wrdata`` file that ngspice-45 wrote from sine and pulse sources (1.7 us,
264,000 rows), where it took about 5 s and the phase errors agreed with
their analytic values within 0.004 ps.
