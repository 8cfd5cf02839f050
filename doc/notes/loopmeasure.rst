Loop bench and its measurements
===============================

The closed-loop bench (``scripts/loop.tcl``, bench ``loop``) runs the PLL at a
fractional channel (N = 24.3, 3.0375 GHz) as two runs in turn, because the
whole transistor deck is too slow to settle within the CPU budget. The
settling run has a behavioural ring, V-to-I and dividers fitted to their
transistor benches at the corner, and every other block on transistors. The
transistor run has every block on transistors and starts in lock from the
settling run's filter voltage and phase offset.
``model/loopmeasure.py`` turns each run's ``wrdata`` file into figures. The
bench calls it with the project's own Python (``build/venv/bin/python``) and
stops at once if that is missing, in which case you must run ``make setup``.

You can run the bench inside signoff or on its own::

    signoff sim signoff/yardsynth.toml loop --corner typical
    tclsh scripts/looprun.tcl build/loop-typical typical

The decks are templates in ``benches/loop/`` whose ``@NAME@`` fields the
driver fills: ``dtc.sp`` and ``ring.sp`` for the block fits, ``seed_bias.sp``
and ``seed_prescaler.sp`` for the operating point's seeds, ``settle.sp`` for
the settling run and its alignment, ``whole.sp`` for every run of the whole
transistor deck, and ``behavioural.sp`` for ``make behavioural``. The parts
``pll.part`` (supplies, loads, the PLL, logic clocks, REF and static
controls), ``codebuffers.part`` and the three control parts of ``whole.sp``
(``whole_op.part``, ``whole_ring.part``, ``whole_run.part``) are shared. A
field that stays unfilled stops the bench. The DTC decks take REF's lines from
``benches/dtc.sp``, so that both benches drive the DTC alike.

REF comes through 50 Ohm from a B-source whose voltage is a piecewise-linear
function of time, with 0.3 ns edges. It rests at its mean level (0.6 V)
through the operating point and falls half a period before its first edge, so
that the reference buffer's AC coupling starts balanced. A PWL source would
set a breakpoint at every corner, and the settling run stopped on the first
step after one of them (see the failures note).

With ``-transistor 0`` the bench stops after the settling run. With
``-reuse 1`` it measures a finished settling run found in the same folder
instead of running it again, which is meant for work on the transistor run
only.

Sequence
--------

1. The DTC's delay at codes 0 and 255 sets the preset gain, and three ring
   runs at 0.8, 1.0 and 1.2 V in the preset band fit the ring stand-in. At
   most two of these runs go at once.
2. The bench solves three partial decks at the same corner for the seeds of
   the whole deck (see below) and then the whole deck's operating point
   (``op_converged``, ``op_cpu_s``). From the start, the model bench's loop
   part (``scripts/model.tcl -part loop``) extracts the model's plant from
   block runs at the same corner in the folder ``model``, two runs at a time,
   because the settling run needs its settling time.
3. A four-cycle open-loop run of the settling deck aligns its sampling edges,
   beside the seeds.
4. Two short open-loop runs of the whole deck, at the channel voltage of the
   first fit plus and minus 50 mV, refit the stand-in. Beside them a
   four-cycle open-loop run of the whole deck at the first fit's channel
   voltage aligns the transistor ring's edges, and the phase that the ring
   gains by the aligned edge at the refitted channel voltage is added from
   the refitted Kv.
5. The settling run starts 0.2 ring periods from lock (the sampling edge
   late) with the filter 300 ppm of the channel's frequency above the
   channel's voltage, through the fitted Kv. ``python -m model.step settle
   --error 0.2 --ppm 300`` gives the plant's time to meet the lock test from
   that start, and the run settles for that time with 50% margin, at least
   400 ns. Lock is then judged over ten reference cycles, one residue period
   at N = 24.3.
6. The transistor run starts beside the settling run, at the whole deck's
   fitted channel voltage with its edges aligned. The settling run's
   stand-in settles where it runs at the channel, which is that same
   voltage, so the transistor run does not wait for it. Its own loop then
   moves to its own static phase offset, which lay 7 ps from the settling
   run's at slow (10.9 against 2.7 ps, CI run on 59c51e1, schematic), so
   the static window starts 200 ns in.
7. The transistor run runs 33 reference cycles, steps REF's phase by 20 ps
   half a reference period after the 33rd edge (cycle 32, counted from 0),
   and records 12 cycles of the response in ``step.csv``. The first row is
   the first stepped edge, cycle 33, at every corner.
8. ``python -m model.step compare`` runs the model's plant on the same step
   from the state fitted to the ten edges before it (cycles 23 to 32), and
   prints ``model_error_pct``, the largest difference over the 12 cycles in
   percent of the step.

The fast corner's runs go at the bench's normal priority and the other
corners' at niceness 2, because the fast transistor run is the longest run of
the sign-off.

Every run uses trap with a maximum step of T_ring/50 and KLU. The settling
run and its alignment run damp trap slightly (``xmu=0.4``), which moves the
transistor ring's frequency by about 2 % and so is kept out of the runs on
transistors. The filter's
preset switch is closed at each operating point, so vctrl has a DC path, and
opens at the start of the transient. ``.ic`` sets the filter to the run's start
voltage, and no run uses ``uic``.

Settling time
-------------

``python -m model.step settle PARAMS --ratio 24.3 --error 0.2 --ppm 300``
runs the model's plant from the same start as the settling run: REF's phase
moved by the error in ring periods (positive with the sampling edge late)
and both filter capacitors moved by the offset through the plant's Kv
(positive with the ring fast). The time to lock is the start of the first
ten-edge window from which every later window meets the lock test. A
window's frequency comes from the drift of its errors between its first and
last edges, less the locked plant's own errors on the same edges, because the
residue's pattern moves the sampling edges and not the ring. The command
prints ``settle_ns``, that time with 50% margin and at least 400 ns.

The sign of the start matters, so the bench gives the model the start that it
applies. The table gives the plant's time to meet the lock test (model) from
the loop part's block runs (schematic) made by the loop bench at typical and
by ``scripts/model.tcl -part loop`` alone at slow and fast, on this branch's
circuits.

.. list-table::
   :header-rows: 1

   * - Start
     - Typical
     - Slow
     - Fast
   * - +0.2 periods, +300 ppm (the bench's start)
     - 208 ns
     - 208 ns
     - 296 ns
   * - -0.2 periods, +300 ppm
     - 376 ns
     - 440 ns
     - 448 ns
   * - +0.2 periods alone
     - 152 ns
     - 432 ns
     - 384 ns

With the margin, the settling run settles for 400 ns at typical and slow and
444 ns at fast.

Device limits
-------------

The transistor run measures the kit's voltage limits over every device of the
whole deck (see the rail-ramp note for ``model/devicelimits.py``). The bench
writes ``inlock.sp``, runs ``python -m model.devicelimits script inlock.sp
--out inlock.limits.cir --save inlock.limits.save`` on it, and writes it again
with the terminal nodes of ``inlock.limits.save`` saved beside the vectors of
``whole_run.part`` (fields ``@LIMITSAVES@`` and ``@LIMITS@``). After
``wrdata`` the deck sets ``devicelimits_plots`` to its transient plot and
sources ``inlock.limits.cir`` into ``inlock.limits.log``. Once the run is
finished the bench prints ``vce_max_v``, ``vcev_max_v``, ``lv_max_v`` and
``vbe_reverse_max_v`` from ``python -m model.devicelimits read
inlock.limits.log --deck inlock.sp --runs 1``, with the worst device of each
class and every device over its limit. It does so before the loop figures are
measured, so they are printed even when a later step fails. A missing module,
a log without the lines or a device list that differs from the deck's stops
the bench, which fails the three rows. The settling run has the stand-in ring
and carries no measures.

To check the limits without the settling run, give ``-limitrun`` a length in
ns::

    tclsh scripts/looprun.tcl build/limits-typical typical -limitrun 20

The bench then seeds the whole deck, solves its operating point and runs the
deck (run ``short``) from ``-vctrl`` with the Gm on and the DTC gain of a
2 ps LSB, so the loop is not in lock. It prints only the device figures and
``short_cpu_min``.

A 20 ns short run at typical (``-limitrun 20``, schematic blocks) covers the
start-up, the first two REF edges and the first sampling edges. It lists 99
npn13G2, no npn13G2v and 695 thin-oxide MOS (1630 node pairs), and gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value (V)
     - Worst device
   * - ``vce_max_v``
     - 2.53
     - prescaler ``XQrs``, ``q1n`` to ``ers``
   * - ``vcev_max_v``
     - not printed
     - no npn13G2v in the deck
   * - ``lv_max_v``
     - 1.52
     - ring buffer ``XMH``, ``dh`` to ground
   * - ``vbe_reverse_max_v``
     - 0.03
     - prescaler ``XQ3b``

Seven npn13G2 exceed 1.6 V in that run: ``XQrs`` (2.53 V), the DTC's
limiter pair ``XQ61`` and ``XQ62`` (1.89 V) and delay pair ``XQ41`` and
``XQ42`` (1.74 V), and the reference buffer's pair ``XQ1`` and ``XQ2`` (1.83
and 1.73 V). Until a block takes an npn13G2v, ``loop_vcev_max`` fails as
unmeasured. The full transistor run has not been made with the measures.

The saved terminals cost little CPU time. The short run took 248 CPU s with
the measures and 225 s without them (the same deck, run beside it), most of
it the operating point, and its peak memory rose from 90 to 106 MB. The
difference, 15 MB for 20 ns and 3085 time points, is the 536 saved terminal
nodes, so the 462 ns transistor run needs about 0.3 GB more.

Operating point of the whole deck
---------------------------------

The whole deck converges only from seeds. The bench sets ``.nodeset`` on every
node of the PLL from three partial solutions at the same corner: the deck
without the prescaler, the bias alone with the prescaler's bias diode as its
load (for ``ib_pre``), and the prescaler alone with a balanced clock at the
ring buffer's common mode (for the prescaler and ``pclk``). A node that floats
in a partial deck is taken from the deck that drives it. The whole deck then
runs with ``itl1=500`` and without ``noopiter``, because a nodeset acts only in
plain Newton, and gmin and source stepping remain as fallbacks. Its solution
then seeds the transistor runs. KLU cannot seed a node that joins only kit
resistors or lies inside a resistor cell, so the bench finds those nodes in the
netlist and leaves them out.

Ring at rest at the operating point
----------------------------------

The whole deck's operating point has the ring at rest. The bottom plates of the
bands that are switched off each have a 50 kOhm path to VSS in the ring, so
they stay at their operating-point level once the ring oscillates, and the
ring's frequency moves by less than 50 ppm in the first 500 ns at slow (ring
note). With floating plates the switches' drain junctions pumped them up and
the ring crept up by about 1000 ppm in 1.5 us, which an earlier version of the
bench handed over from a long ring run (see the failures note).

Figures
-------

Each figure names its run. The ``settle_`` figures come from the settling run,
the plain figures from the transistor run, and ``locked`` from both. The
transistor run's cycles are counted from its first sampling edge (cycle 0).

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Meaning
   * - ``locked``
     - both
     - 1 when the settling run is locked and the transistor run's divider
       count and correction sign are right
   * - ``settle_start_error_ps``, ``settle_start_ppm``
     - settling
     - Phase error of cycle 3, the aligned edge, from the lock point that the
       run reaches, and the ring's frequency offset over the 6 ns before the
       first edge. The bench fails when both already lie inside the lock test
       (within 10 ps and 50 ppm). Cycles 0 to 2 are not used, because they
       still carry the accumulator's reset code
   * - ``settle_ns``
     - model
     - Settling time, the model's time to meet the lock test from the start
       with 50% margin, at least 400 ns
   * - ``settle_locked``
     - settling
     - Lock over the ten cycles after the settling time
   * - ``settle_phase_offset_ps``, ``settle_vctrl_v``
     - settling
     - Mean phase error and filter voltage over the window, handed to the
       transistor run
   * - ``op_converged``, ``op_cpu_s``
     - whole deck
     - Operating point of the whole deck and its CPU time
   * - ``count_ok``
     - transistor
     - Every divider count in cycles 2 to 32 is 24 or 25, and their sum fits N.
       Each divider edge is counted from the middle of the ring cycle at the
       edges' median lag, because the edge's delay moves by about 10 ps with
       the prescaler's modulus and lay 9 ps before a ring crossing at typical
       (signoff sim of the loop bench, schematic),
       where the raw counts read 26 and 23 around every swallow
   * - ``correction_sign_ok``
     - transistor
     - The error jumps with the 20 ps step and the loop takes back at least
       half of it
   * - ``static_error_ps``, ``phase_offset_ps``
     - transistor
     - Magnitude and signed mean of the phase error over cycles 25 to 32,
       200 ns after the start
   * - ``static_drift_ps``
     - transistor
     - Mean of cycles 29 to 32 minus that of cycles 25 to 28. The bench fails
       after printing its figures when it exceeds 2 ps either way
   * - ``window_ptp_ps``
     - transistor
     - Spread of the phase error over cycles 2 to 11
   * - ``ref_spur_dbc``, ``power_mw``, ``out_swing_mvppd``
     - transistor
     - Over cycles 2 to 11. The power counts both rails of the PLL and leaves
       out the logic's cells
   * - ``settle_cpu_min``, ``transistor_cpu_min``
     - each
     - CPU time of the run itself, from the shell's ``times``
   * - ``vce_max_v``, ``vcev_max_v``, ``lv_max_v``
     - transistor
     - Largest VCE of npn13G2 and npn13G2v and largest voltage across a
       thin-oxide MOS pair, over every device of the deck (see Device limits)

The two runs together must stay within 50 CPU minutes a corner.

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

    build/venv/bin/python model/loopmeasure.py loop.txt --vdda 2.5 --vddd 1.2 --ratio 24.3 \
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
   * - ``--step-ps``
     - Size of the reference phase step (ps)
     - 20
   * - ``--with-div``, ``--nint``
     - The file carries ``div`` as a seventh vector, and the integer part of N
       for the divider counts
     - off
   * - ``--phase-at-ns``
     - Print only the phase error of the sampling instant nearest this time
     - none
   * - ``--static-ns``, ``--static-cycles``
     - Start (ns) and length of a window of its own for the static error and
       its drift. The length must be even
     - none, 8
   * - ``--start-ns``, ``--start-edge-ns``
     - Start of the ring's free run before the first sampling edge, and the
       time of the edge that gives the start's phase error (ns)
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
over the window, and ``phase_offset_ps`` is the signed mean. With
``--static-ns`` both come from that window instead, which must hold exactly
``--static-cycles`` sampling instants, and ``static_drift_ps`` is the mean of
its second half minus that of its first half. ``static_drift_ok`` is 1 when
the drift is within 2 ps either way. ``vctrl_v`` is the time average of the
filter voltage over the window.

**Start errors.** With ``--start-ns`` and ``--start-edge-ns``, the first
sampling instant after ``--start-ns`` must come within one reference period
of it. ``start_error_ps`` is the phase error of the instant nearest
``--start-edge-ns`` minus the window's mean, the error from the lock point
that the run reaches. ``start_ppm`` is the ring's mean frequency from
``--start-ns`` to the first instant against N times 125 MHz, before the
sampler has acted on the filter. ``start_locked`` is 1 when the start error is within 10 ps and the
offset within 50 ppm, that is, when the start already meets the lock test.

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

Note that over the transistor run's ten cycles, one residue period at
N = 24.3, the bins are 12.5 MHz apart and every fractional spur falls on a bin
of its own. The settling run is judged over the same ten cycles. At another
fraction a spur can fall between bins and add to the reading.

**Power.** ``power_mw`` is the trapezoidal time average of
VDDA times ``i_vdda`` plus VDDD times ``i_vddd`` over the window, with the
window ends interpolated.

**Swing.** ``out_swing_mvppd`` is the mean of the per-cycle peak-to-peak values
of ``vout``. Cycles run between rising zero crossings (with the same 20 mV
hysteresis), and each peak is refined by the parabola through the largest
sample and its two neighbours. A single glitch moves the mean by its height
divided by the number of cycles, 640 to 900 in the window.

**Run started in lock.** With ``--with-div`` the script counts the ring's
rising crossings between rising edges of ``div`` from the window's start up
to the step (``count_ok``), judges the step response (``correction_sign_ok``),
and prints no ``locked`` of its own.

**Step response.** With ``--step-ns``, the script writes the phase errors of
the ``--step-cycles`` sampling instants after the step, minus the mean error
of the ``--cycles`` instants before it. The CSV columns are ``cycle``,
``time_ns`` and ``error_ps``. The script fails when the record ends before
the last of those instants.

Tests
-----

Run the tests from the repository root with ``make test``. They need pytest,
NumPy, SciPy and Icarus and take about 20 s. The signals are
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
   * - Run started in lock
     - The static error is taken before the step even when the error moves
       after it. Wrong divider counts before the window or after the step are
       ignored, and one inside the window fails.
   * - Static window
     - With the error at -12 ps up to cycle 18 and -7 ps from cycle 19, the
       figure reads 7.0 ps from cycles 19 to 26 and the first window does not
       leak in. Halves of -6 and -9 ps give a drift of -3 ps and fail, in
       either order, and halves 1.5 ps apart pass. A window past the record
       or of odd length fails.
   * - Start errors
     - A ring 300 ppm fast or slow reads within 3 ppm with the right sign,
       and the fourth edge's 20 ps error within 0.1 ps while the first three
       carry others. A first edge more than a reference period after the
       start, none, or a start edge before the free run raises. The lock test of
       the start reads 1 for 5 ps and 30 ppm in both signs and 0 for 66 ps or
       300 ppm in either sign. On the command line, a fourth edge 66 ps off a
       -7 ps lock point reads 73 ps and 0, and one at -3 ps reads 4 ps and 1,
       and ``--start-ns`` without ``--start-edge-ns`` is refused.
   * - Filter voltage
     - The mean of a ramp is exact over two windows and doubles with the
       signal. A window past the record raises.
   * - Accumulator
     - An Icarus run over 60 edges at N = 24.3 checks that each sampling edge
       lands on the ring edge that the divider counts, that ``acc_init`` moves
       every code by the gain times its shift, and that the code's source
       settles at least 3 ns before sclk falls.
   * - Input
     - A missing, empty, garbled (wrong column count, bad number, ``nan``,
       truncated row), falling-time or mismatched-time file raises, and the
       command line exits with status 1 and prints no figure.

On these signals the tests show a crossing error of 0.002 ps, a spur floor
of -121 dBc for a sine and -128 dBc for a clipped carrier, and the -40 dBc
sidebands within 0.01 dB.

CPU time
--------

The two runs must stay within 50 CPU minutes a corner together. The bench
prints each run's CPU time (``settle_cpu_min``, ``transistor_cpu_min``), taken
from the shell's ``times`` for the ngspice run itself.

At the CI run's rates (1.3 CPU s a simulated ns for the settling run and 2.7
for the transistor run at typical, 1.5 and 3.4 at fast), the new timing costs
about 10.8 + 20.8 = 32 CPU minutes at typical and 13.6 + 25.9 = 40 at fast:
the settling run simulates 498 ns at typical and slow and 542 ns at fast
(400 and 444 ns of settling, ten cycles and the 10 ns lead), and the
transistor run 462 ns (the lead, 26.5 cycles and 30 cycles after the step); it now runs 32.5 cycles before the step and records 12 after it, 366 ns in all.

One loop bench at typical was run with ``signoff sim`` on this branch while
the machine carried about 13 runs on 8 cores. Its ngspice runs took 2.4 to 3
times their CPU time in the CI run, so the figures below show the shares of
the runs, not the CI budget.

.. list-table::
   :header-rows: 1

   * - Run (loop bench, typical, loaded machine)
     - Simulated
     - CPU
   * - DTC at codes 0 and 255, two runs
     - 30 ns each
     - 20 s and 19 s
   * - Ring fit, three runs
     - 18 ns each
     - 22 to 24 s each
   * - Seed decks
     -
     - 22 s
   * - Whole deck's operating point
     -
     - 239 s
   * - Open-loop alignment of the settling run (niceness 10)
     - 42 ns
     - 204 s
   * - Whole-deck ring fit, two runs
     - 24 ns each
     - 268 s and 265 s
   * - Model's loop part (bands, dtc, pump, sampler, tune)
     -
     - 702 s, 1263 s of wall time, of which the settling run waited 239 s
   * - Settling run
     - 498 ns
     - 29.1 min
   * - Open-loop alignment of the transistor run (niceness 10)
     - 42 ns
     - 404 s
   * - Transistor run
     - 462 ns
     - not finished when these figures were taken (133 ns after 25 minutes
       of wall time, about 8 CPU s a simulated ns)

The settling run of that bench (typical, schematic blocks with the stand-in
ring) locked: ``settle_locked`` 1, ``settle_phase_offset_ps`` 5.79,
``settle_vctrl_v`` 0.83571, against a channel voltage of 0.83565 V from the
whole deck's fit. Its start read 67.6 ps from the lock point at cycle 3 and
374 ppm (``settle_start_error_ps``, ``settle_start_ppm``), so ``start_locked``
was 0. The phase error fell from 73 ps at cycle 3 and stayed within 4 ps of the
lock point from cycle 23 on, and the lock test, applied to every ten-edge
window from cycle 3 with the frequency taken from the errors' drift, was met from 176 ns after
cycle 3 (the model predicted 208 ns). The run itself printed -8.2 ps as its start
error, because it still read cycle 0, which carries the reset code; the 67.6
ps comes from measuring its ``settle.dat`` again with the aligned edge.

The settling run waits for the model's loop part, which runs its five decks
one at a time. In that run the wait was 239 s of wall time, part of it at
niceness 10, so the model's loop part now keeps the chain's priority.

The CI run's figures, made with the 0.02-period start and the transistor run
of 350 ns, are kept below for comparison.

.. list-table::
   :header-rows: 1

   * - Run (loop bench, CI run, earlier timing)
     - Simulated
     - Typical
     - Slow
     - Fast
   * - DTC at codes 0 and 255, two runs
     - 30 ns each
     - 8 s each
     - 8 s each
     - 8 s each
   * - Ring fit, three runs
     - 18 ns each
     - 9 s each
     - 9 s each
     - 10 s each
   * - Whole deck's operating point
     -
     - 98 s
     - 81 s
     - 4 s
   * - Whole-deck ring fit, two runs
     - 24 ns each
     - 100 s each
     - 89 s and 86 s (after one retry)
     - 90 s each
   * - Open-loop alignment of the settling run
     - 42 ns
     - 69 s
     - 49 s
     - 63 s
   * - Settling run
     - 498 ns
     - 10.8 min
     - 9.7 min
     - 12.4 min
   * - Open-loop alignment of the transistor run
     - 42 ns
     - 133 s
     - 121 s
     - 144 s
   * - Transistor run
     - 350 ns
     - 15.8 min
     - 13.9 min
     - 19.6 min

The settling run costs about 1.3 CPU s a simulated ns at typical and the
transistor run about 2.7. Both were about twice as costly while REF came from a
PWL source, whose corners set a breakpoint four times a reference period, each
followed by a restart with a short step.

In the CI run the whole deck's operating point converged from the seeds at
every corner, in the times of the table.
