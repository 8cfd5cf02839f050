Logic
=====

The logic brings the PLL from reset to lock and keeps it there. It runs on REF at 125 MHz (``clk``, after the reference buffer) and contains the start-up sequencer, the band search with its divider-domain counter, the sign-LMS DTC gain calibration, the fractional accumulator and gain path, the escape and lock detection and the register block. The top is ``yardsynth_logic`` in ``rtl/yardsynth_logic.sv``. It is synthesisable SystemVerilog, and Yosys reads it with its built-in ``read_slang``.

How it works
------------

Clocks and resets
~~~~~~~~~~~~~~~~~

Three clocks enter the logic, and each is a clock of its own for the flow:

- ``clk`` (REF) clocks the sequencer, band search, calibration, escape detection, registers and the accumulator.
- ``sclk`` (the sampling clock) copies the DTC code on its falling edge, inside the accumulator and in the burst-code register beside it.
- ``div`` (the divider output, near 125 MHz) clocks only the counter in ``rtl/divcount.sv``.

``rst_n`` resets everything asynchronously. Its release passes through a two-stage synchroniser in the REF domain and another in the divider domain. The accumulator's reset follows the REF-domain reset on REF's falling edge, so it is released away from both the ``clk`` and the ``sclk`` edges. It is therefore asserted one half REF cycle after ``rst_n`` and needs ``clk`` to run, because the accumulator loads its ratio from N_int while in reset, and N_int must already hold its reset value at that moment.

Sequence
~~~~~~~~

The sequencer (``rtl/sequencer.sv``) steps through the states below. Times are in REF cycles of 8 ns.

========  =========  ===============================================================  ==========================
State     Code       Exit                                                             Analog controls
========  =========  ===============================================================  ==========================
HOLD      0          after BIAS_HOLD cycles from reset (250, 2 us)                    preset, clr
BAND      1          band search finished (about 730 cycles)                          preset, clr
FLL       2          at least 375 cycles and 250 with no escape; 1500 cycles (12 us)  cpen
                     without that is a failed try
HANDOVER  3          250 cycles (2 us); an escape is a failed try                     gmen
CAL       4          calibration settled; an escape or 1500 cycles is a failed try    gmen
CHECK     5          256 cycles with no escape gives LOCKED; an escape is a failed    gmen
                     try
LOCKED    6          an escape restarts at BAND, with the try count cleared           gmen, lock
FAULT     7          two failed tries; waits for a restart                            preset, clr, fault
CALFAIL   8          the gain ran into an end of its range; waits for a restart       preset, clr, fault
========  =========  ===============================================================  ==========================

A write to N_int or to either half of the fraction, or a 1 in CONTROL bit 0, restarts the sequence at BAND and clears the try count, the fault and the calibration failure. A restart during HOLD is ignored, because band search follows anyway. With the gain override set, HANDOVER goes straight to CHECK.

``preset`` is high from reset until the FLL starts. ``cp_k`` is N_int. The bias hold is a register count, not a bias-good input, and it should be set from the rail-ramp bench once that bench exists.

Band search
~~~~~~~~~~~

The search (``rtl/bandsearch.sv``) is binary over the five band bits, MSB first, with the filter preset to 1.0 V. Each step sets the trial band, waits 16 cycles, and then holds ``window`` high for exactly 128 REF cycles. The divider domain synchronises ``window``, counts its own rising edges while the synchronised window is high, and toggles ``done`` once it has closed. The REF domain synchronises ``done`` and only then reads the 9-bit count, which stays still until the next window opens. If no toggle arrives within 32 cycles, the count is taken as 0. Each step takes about 146 cycles, so the search takes about 5.8 us.

A count above 128 means that the ring runs fast, so the trial bit is kept (a higher band adds capacitance). After the fifth step the band whose count was nearest 128 is chosen, which puts the channel nearest the middle of the fine range, and the later trial wins a tie. The search never measures band 0 itself, so band 0 is chosen when every trial counted low and none hit 128 exactly.

DTC gain calibration
~~~~~~~~~~~~~~~~~~~~

The gain G is held in 8.5 fixed point in ``rtl/dtccal.sv`` and read out in 8.4 (``gain``, codes a ring period times 16). It starts from GAIN_PRESET at every restart and is limited to 64 to 255 codes. Reaching either limit sets the calibration failure flag, which ends in CALFAIL and never in lock.

The regressor comes from the DTC code itself. The code register output is captured on REF's falling edge, about 3 ns after it has moved on ``sclk``'s falling edge, so the captured value is the code in place for the next sampling edge k+1. The regressor is registered on edge k+1, and on edge k+2 it is combined with ``sign``, the comparator's decision on edge k+1, which the comparator holds until its next decision. This is the fixed pipeline: the code from r_k is in place before edge k+1, the decision on edge k+1 is captured before the next code change, and the update at k+2 uses r_k. Because the regressor is taken from the applied code, the alignment does not depend on the accumulator's internal latency.

``sign`` is 1 when the ring is early (held voltage positive). G is raised when the sign differs from the regressor and lowered otherwise. Two regressors are used:

- Within 2^-6 of an integer N, the accumulator is frozen at the nearest integer (its fraction input is 0 and N_int is raised by one for fractions above 1 - 2^-6) from HANDOVER on. During CAL a PRBS15 picks code G or 0 each cycle, and the regressor is whether the applied code is above G/2. After CAL the residue runs again and G is held.
- Elsewhere the regressor is the sign of the code minus its running mean, a first-order average over 16 cycles. No update is made while the code stands still or lies within G/8 of the mean. The updates continue in CHECK and LOCKED at the smallest step.

The step starts at half a code and is halved each time a window of 64 updates balances within plus or minus 16, down to 1/32 code. One more balanced window at the smallest step marks the calibration as settled.

These figures are set by the channels just outside 2^-6 of an integer, whose code ramps through its range in about 64 cycles. The loop tracks out the ramp, so only the wraps carry the gain error, and the phase error after a wrap keeps its sign for some 30 cycles. With the 16-cycle mean the regressor changes sign within that time, and the first step is half a code because whole-code steps over those 30 updates made G swing about a tenth either side of its value. The G/8 band keeps out codes whose sign the mean's ripple would set, such as the middle one of the three codes at fraction 1/3. The burst stays within 2^-6, where the ring moves at most 2 MHz to the integer channel.

Accumulator and DTC code
~~~~~~~~~~~~~~~~~~~~~~~~

``rtl/fracacc.sv`` is instantiated as it is, with ``acc_init`` tied to 0 and its gain taken from the calibration (or from GAIN_PRESET with the override set). Its code and ratio come from one accumulator state. The accumulator registers its carry on REF's rising edge and adds N_int to it on the falling edge, so its N_int input is registered on the rising edge as well. N_int and the fraction then reach the ratio from the same cycle, also when a burst freezes the fraction and raises N_int by one. During a burst the DTC code comes instead from a register beside it, computed on REF's rising edge, retimed on REF's falling edge and copied on ``sclk``'s falling edge, so it follows the same timing rule as the accumulator's code. The select is copied with it.

Escapes and lock
~~~~~~~~~~~~~~~~

``esc`` is the PFD's sticky flag. It passes through a two-stage synchroniser. A detected escape raises ``clr`` for three cycles, which clears the flag and flushes the synchroniser, and escapes inside those 24 ns are lost. ``clr`` is also held high in HOLD, BAND, FAULT and CALFAIL. Lock is declared after 256 cycles with no escape.

``clr`` and ``cpen`` are registered on REF's falling edge. While ``cpen`` is low, ``clr`` also holds the PFD's flip-flops in reset, so the two together release the PFD half a period before the next ``clk`` edge, and its first comparison pairs each ``div`` edge with the nearest ``clk`` edge. A release just after a ``clk`` edge makes the PFD miss that edge and pump a slow ring down. In FLL ``cpen`` is high and an escape's ``clr`` clears only the flag.

Timing for the flow
~~~~~~~~~~~~~~~~~~~

The flow must time ``clk``, ``sclk`` and ``div`` as three clocks. ``sclk`` falls 334 to 1152 ps after REF (code 0 at the fast corner to code 255 at the slow corner) and ``clk`` rises 139 to 246 ps after REF. The paths below cross between them by design and must be timed, not cut.

==========================================  ====================================================
Path                                        Timing
==========================================  ====================================================
burst code, REF falling edge to ``sclk``    launched about 4 ns before the copy on ``sclk``'s
falling edge                                falling edge
``code`` to the capture on REF's falling    launched on ``sclk``'s falling edge, captured about
edge                                        3 ns later
``sign`` to ``clk``                         valid 1.9 to 4.0 ns after ``sclk`` falls (comparator
                                            decision time), captured on the next ``clk`` edge
``esc`` to ``clk``                          asynchronous, through a two-stage synchroniser
``window`` to ``div``, ``done`` to ``clk``  asynchronous, through two-stage synchronisers
``count`` to ``clk``                        quasi-static, read two or more ``clk`` cycles after
                                            ``done`` toggles, so a false path or a max delay of
                                            one ``clk`` period
``clr`` and ``cpen``, REF's rising to       half a period, launched from the state registers
falling edge                                and captured on REF's falling edge
==========================================  ====================================================

Ports
-----

==================  ======  ==============================================================
Port                Dir     Description
==================  ======  ==============================================================
clk                 in      REF through the reference buffer, rising edge active
sclk                in      sampling clock, falls at the delayed REF edge
div                 in      divider output, a clock of its own near 125 MHz
rst_n               in      asynchronous reset, released synchronously
psel, penable       in      register port, synchronous to ``clk``
pwrite              in      1 for a write
paddr[5:0]          in      register address
pwdata[15:0]        in      write data
prdata[15:0]        out     read data, 0 when ``psel`` is low
pready              out     always 1
lock                out     1 in LOCKED
sign                in      comparator, 1 when the ring is early, held until its next decision
esc                 in      PFD escape flag, sticky until ``clr``
band[4:0]           out     ring band, a higher code is a lower frequency
code[7:0]           out     DTC code, changes after ``sclk`` falls
dtc_range[1:0]      out     DTC range bits s1 s0
ratio[4:0]          out     divider ratio, changes on REF's falling edge
cp_k[4:0]           out     charge pump scale, N_int
gmen                out     sampler Gm enable
cpen                out     charge pump enable, changes on REF's falling edge
preset              out     filter preset switch
clr                 out     clears the PFD's escape flag, holds its flip-flops in reset
                            while ``cpen`` is 0, changes on REF's falling edge
fault               out     1 in FAULT or CALFAIL
==================  ======  ==============================================================

Registers
---------

Each address holds one 16-bit register. A write takes effect on the ``clk`` edge that ends the access phase (``psel``, ``penable`` and ``pwrite`` high). A refused write changes no register and sets the sticky error flag (STATUS bit 7), which CONTROL bit 2 clears.

=======  ===========  ================  ============  ======  ==============================================
Address  Name         Field             Reset         Access  A bad write
=======  ===========  ================  ============  ======  ==============================================
0x00     NINT         [4:0] N_int       24            rw      outside 20 to 28 (or upper bits set): refused
0x01     FRAC_LOW     [15:0]            0             rw
0x02     FRAC_HIGH    [7:0]             0             rw
0x03     DTC_RANGE    [1:0] s1 s0       3             rw
0x04     GAIN_PRESET  [11:0]            2560 (160.0   rw
                                        codes)
0x05     GAIN         [11:0] G          2560          ro      refused
0x06     STATUS       see below         0             ro      refused
0x07     CONTROL      [0] restart,      0             rw
                      [1] override,
                      [2] clear error
0x08     BIAS_HOLD    [15:0] cycles     250           rw
others                                                none    refused, reads 0
=======  ===========  ================  ============  ======  ==============================================

A write to NINT, FRAC_LOW or FRAC_HIGH restarts the sequence, so writing both halves of the fraction restarts it twice. CONTROL bits 0 and 2 act on a write and read back as 0. With bit 1 set, the gain is GAIN_PRESET and is never updated.

STATUS holds the state code in bits 3 to 0, lock in bit 4, fault in bit 5, calibration failure in bit 6, the write error in bit 7, the band in bits 12 to 8, the try count in bits 14 and 13, and the near-integer mode in bit 15.

Running the bench
-----------------

The bench closes the logic's loops around the phase-domain plant ``model.plant`` (see the model note) under cocotb on Icarus. From the project root, run:

    tclsh tb/run.tcl logic

It prints ``cpu_s``, ``cases`` and ``failures`` last, with a line for each failed case above them. You can name cases after ``logic`` to run only those. The command exits non-zero when it cannot build or run the simulation, and a failed case is reported as a figure, not as an exit code.

Every case that needs a loop runs on ``model.plant``, with its typical figures unless the case names a corner. The three band-search cases and ``fll_timeout_fault`` drive ``div`` directly at a fixed frequency and use no plant. The bench drives ``clk`` every 8 ns, ``sclk`` falling at the plant's DTC delay, ``div`` from the plant's edges, ``sign`` 2.7 ns after ``sclk`` falls, and a sticky ``esc`` flag that the plant sets at the escape and ``clr`` clears. The plant's PFD takes the levels of ``clr`` and ``cpen`` after each ``clk`` edge and holds its flip-flops in reset while ``clr`` is high and ``cpen`` low, from 0.6 ns after that edge, as the PFD circuit does.

The ``clr`` cases start from four ring phases on the band law, tuning and DTC range of the model bench's loop part at typical, fast and slow_cold (``tclsh scripts/model.tcl -part loop -corner C``, schematic block runs), or on the model's own typical band law, with a 0.4 ns dead zone, a 1.2 ns escape window, 9 µA a pump unit, the 6 kΩ, 35 pF and 2.5 pF filter, the preset through 15 kΩ, a 1 ns divider delay and ``clk`` 0.2 ns after REF. Outputs that are still unknown early in reset reach the plant as their reset values, because the plant refuses a ratio outside 20 to 29.

Both commands work in ``$SIGNOFF_DIR`` when it is set (the signoff command benches) and in ``build/logic`` otherwise. The simulator runs under a 3 GB address-space limit, so a runaway plant stops with an error instead of reaching the machine's 6 GB kill line.

The reset test runs the RTL under Icarus with random inputs that change every nanosecond, through two resets, and counts the output bits that are ever x or z once reset has been released:

    tclsh tb/run.tcl reset

Results
-------

The figures below come from ``tclsh tb/run.tcl all`` (reset_unknowns = 0, then 53 cases and 0 failures, 129.0 CPU s for both on a shared machine). Lock time is counted from the release of ``rst_n`` and includes the 2 µs bias hold. G is compared with one ring period divided by the DTC's LSB, fitted from the plant's delays. The frequency error is the mean over the 64 cycles after lock.

===============================  ============  ===========  ====================================
Case                             Lock (µs)     G error (%)  Other figures
===============================  ============  ===========  ====================================
lock_n20_f0                      18.74         +0.11        +1.8 ppm
lock_n20_f2m24                   18.74         -0.09        -0.9 ppm
lock_n20_f2m12                   18.74         -0.01        +0.7 ppm
lock_n20_f0p37                   19.74         +0.10        +3.7 ppm
lock_n20_f0p5                    18.74         -0.01        -3.5 ppm
lock_n20_f1m2m24                 18.74         +0.02        +2.7 ppm
lock_n28_f0                      19.25         -0.16        +1.7 ppm
lock_n28_f2m24                   19.26         -0.34        +1.6 ppm
lock_n28_f2m12                   19.26         -0.33        -1.7 ppm
lock_n28_f0p37                   19.69         -0.29        +3.3 ppm
lock_n28_f0p5                    18.74         -0.72        -4.5 ppm
lock_n28_f1m2m24                 19.26         +0.34        -0.3 ppm
lock_n23_f2m6p, seeds 3, 5, 7    19.02 to      -0.16 to     +0.6 to +8.4 ppm
                                 19.04         +0.03
lock_n23_f1m2m6m, seeds 3, 5, 7  19.82 to      +0.14 to     -0.7 to +4.5 ppm
                                 22.57         +0.45
lock_n23_f2m6p_fast              20.47         -0.02        -1.6 ppm
lock_n23_f1m2m6m_fast            19.82         +0.35        -0.0 ppm
lock_n23_f2m6p_slow_cold         21.26         -0.66        -5.0 ppm
lock_n23_f1m2m6m_slow_cold       20.46         -0.01        -3.8 ppm
lock_n24_clr_typical_f0p3, four  18.86         -0.05 to     -0.1 to +0.0 ppm
phases                                         -0.06
lock_n24_clr_fast_f0, four       18.74         +0.18        -0.9 ppm
phases
lock_n20_clr_fast_f0, four       19.74 to      -0.03 to     -4.9 to +1.5 ppm
phases                           20.26         +0.02
lock_n24_clr_slow_cold_f0p3,     19.58         -0.29        +3.6 ppm
four phases
lock_n24_clr_model_f0, four      18.22         -0.01        +2.3 ppm
phases
band_search_div_0p9                                         counts 115 to 116, trials 16, 8, 4, 2, 1
band_search_div_1p0                                         counts 128
band_search_div_1p1                                         counts 140 to 141, trials 16, 24, 28, 30, 31
escape_single                                               one escape drops lock, BAND within 12 cycles
channel_change_20_to_28          16.66                      relock at 3.5000 GHz
warming_m40_to_125                                          lock held, no restart, vctrl 1.127 V at 125 C, +0.7 ppm
n24p3_no_escape                                             0 escapes in 10,000 cycles, worst sampling error 6.7 ps
calibration_impossible                                      CALFAIL at 255 codes, never locked (250 ps DTC range)
gain_holds_f2m12                                            G 157.50 codes, unchanged over 12,288 cycles
bad_register_writes                                         8 bad writes refused, nothing lost
fll_timeout_fault                                           two band searches, then FAULT at 38.3 µs
===============================  ============  ===========  ====================================

The boundary cases lie 1e-4 outside 2^-6 of N = 23 and 24 (fraction words 0x040000 + 1678 and 0xFC0000 - 1678); the ``_fast`` and ``_slow_cold`` ones use the band law, tuning and DTC range of the model bench's loop part at those corners. The lock time is set by the sequence's fixed counts and the calibration: 2 µs of bias hold, 5.8 µs of band search, at least 3 µs of FLL, 2 µs of hand-over, 3.1 to 6.8 µs of calibration (read from traces of 37 channels between 2^-6 + 1e-4 and 0.63 at N = 20 to 27 on the typical, fast and slow_cold band laws, run on the same plant outside the bench's case list) and 2 µs of lock check. Every channel was within 9 ppm of its frequency after lock, against the bench's 100 ppm limit.

Planted fault
-------------

``tests/faults/calibration_lag.patch`` (for ``patch -p1`` from the project root, on a copy only) adds a one-cycle lag to the calibration pipeline of ``rtl/dtccal.sv``. The DTC code is captured once more on REF's falling edge before it is used, so the regressor that meets the comparator's sign is one cycle older than the fixed pipeline allows. On a copy with the patch the bench reported 35 failures of 53 cases (158.3 CPU s):

- At fractions 0.37 and 0.5 (N = 20 and 28) and on the slow_cold ``clr`` cases the calibration ran into a gain limit and ended in CALFAIL, so those channels never locked.
- At the other lock channels at N = 20, 24 and 28 G ended 3.9 to 31% away from one ring period. The ten boundary cases just outside 2^-6 still passed, because a code that ramps slowly barely changes in one cycle.
- ``calibration_impossible`` locked instead of setting the failure flag.
- ``n24p3_no_escape`` saw a worst sampling error of 76.4 ps, and ``warming_m40_to_125`` was not locked at 125 °C.

On the clean tree the same bench reports 0 failures, so the bench catches this pipeline fault.

Yosys (``yosys -p "read_slang rtl/*.sv; synth -top yardsynth_logic"``) runs clean and gives 3640 generic cells, of which 325 are flip-flops. Five of those are asynchronous-load flip-flops from the accumulator's ratio register, which loads N_int in reset.

Design failures
---------------

The ratio register of the accumulator read as x after reset in the first bench run. It loads N_int while in reset, and with the accumulator reset asserted by ``rst_n`` directly, Icarus evaluated that load before the register block's own reset had set N_int. The accumulator's reset now follows the REF-domain reset on REF's falling edge.

The first run on ``model.plant`` was stopped by the kernel's out-of-memory killer at 23 GB. The bench passed the outputs that were still unknown early in reset to the plant as 0, and at ratio 0 the model's divider loop never ends. The bench now passes the reset values instead (ratio 24, preset closed), and the plant refuses a ratio outside 20 to 29 with an error.

With the divider held at 1.1 times 125 MHz, the first search kept band 16. Every trial counted 140 or 141, and the nearest-count rule kept the first of the equal errors. The later trial now wins a tie, which is also the band the binary search itself would pick.

When the accumulator moved its code and carry one cycle ahead, ``lock_n28_f1m2m24`` (N = 28 + 1 - 2^-24) stopped on entry to HANDOVER, because the plant refused a ratio of 30. The burst froze the fraction to 0 and raised N_int to 29 on the same edge, while the accumulator's registered carry still came from the last addition of the old fraction, and the ratio register added the two. At N = 20 + 1 - 2^-24 the same edge gave a ratio of 22, one ring cycle too many, and the release at the end of CAL gave one too few, which neither the sampler nor the PFD's window shows. N_int is now registered beside the carry in ``rtl/yardsynth_logic.sv``, and a trace of the ratio through every state now shows it steady at 29 (21 at N = 20). The calibration's pipeline was not involved, because its regressor is taken from the applied code.

Not done
--------

The plant's figures are the typical first-cut figures of the block notes, and only the ``clr`` cases run on other corners' band laws. The bench has no case with a divider that stops during the search, and the flow has not timed the ``sclk`` to ``clk`` paths (code capture on REF's falling edge and ``sign`` on REF's rising edge). The bias hold should come from the rail-ramp bench.
