Rail-ramp bench and device limits
=================================

The sign-off testbench ``benches/railramp.sp`` (bench ``railramp``) ramps
VDDA and VDDD together from 0 V in 1 ns, 100 ns and 10 µs, so every run
starts from the all-zero operating point of unpowered rails. It holds every
block that sits on VDDA: the bias, the regulator, the reference buffer, the
DTC, the prescaler and the output buffer, each fed from its own pin of the
bias block and loaded by its next stage. It prints the start-up and VREG
figures of the bias and regulator notes, and the largest voltages that the
kit's limits bound, taken over all three ramps.

Setups
------

The deck holds two setups on separate rails. Only one of them ramps in a
run, and the other stays at 0 V.

.. list-table::
   :header-rows: 1

   * - Setup
     - Ramp
     - Blocks
   * - 1
     - 10 µs, 16 µs run at a 10 ns step
     - bias, regulator with an rppd load for the ring and the ring buffer,
       reference buffer, DTC, prescaler and output buffer, all static
   * - 2
     - 1 ns and 100 ns, 4.02 µs runs at a 5 ns step
     - bias, regulator, V-to-I, ring (band 12), ring buffer, reference
       buffer, DTC, prescaler and output buffer

The ring is left out of the 10 µs ramp because 5 µs of it at a 7 ps step
would cost over an hour. In setup 2 the ring rests at its balanced point
until a 60 ps kick at 4 µs, and then runs for 20 ns at a step near 7 ps.
REF comes through 50 Ohm and stays low, except for one pulse at 4.004 µs in
setup 2. The DTC holds code 128 at range 3 through 2 kOhm. The logic holds
the prescaler in reset through the ramp and releases it at 2 µs (setup 2) or
12 µs (setup 1).

Three bench sources give the bistable parts a defined state while nothing
clocks them, because the kit's VBIC ends a run on NaN when a CML latch sits
at its balanced point. Each is scaled with its block's supply, so that it
never forces a node of an unpowered block:

- a 0.1 mA pull on the reference buffer's ``rp``, as a REF level would give,
  which stops at REF's first edge in setup 2;
- a pull of about 1 mA on the ring buffer's ``an`` in setup 2, which holds
  the prescaler's clock with ``ap`` high until 8 ns after the kick (half that
  pull failed at the slow corner, and a pull that stopped before the kick
  left the prescaler's master latches balanced again);
- in setup 1, rppd dividers from VREG in place of the ring buffer's branch A
  (``ap1`` near 1.70 V, ``an1`` near 1.30 V). A ring buffer there, unpowered
  through the short ramps, ended those runs on NaN.

Device limits
-------------

``model/devicelimits.py`` reads the deck that ngspice runs, with every file it
includes, and flattens it to the devices that the kit's limits bound. Its
docstring gives the interface.

.. list-table::
   :header-rows: 1

   * - Figure
     - Devices
     - Voltage
     - Limit (V)
   * - ``vce_max_v``
     - npn13G2, npn13G2l
     - collector to emitter
     - 1.6
   * - ``vcev_max_v``
     - npn13G2v
     - collector to emitter
     - 2.2
   * - ``lv_max_v``
     - sg13_lv_nmos, sg13_lv_pmos, every kit cell's devices
     - any pair of the four terminals, either sign
     - 1.6
   * - ``vbe_reverse_max_v``
     - every HBT
     - emitter above base
     - 1.6

At the end of the control block the deck runs ``script`` on itself through
``shell`` and sources the control block that it writes. That block prints,
for each transient plot, the largest difference in each direction of every
distinct pair of terminal nodes, one line a pair, into
``devicelimits.log``. The bench's post step runs ``read`` on that file with
``--deck run.sp --runs 3``, so it checks the log's device list against the
deck and requires all three ramps. It prints the figures and names the worst
device of each class and every device over its limit. A class with no device
in the netlist prints no figure, so its row fails as unmeasured.

``benches/blocks/railramp.sp`` runs the same deck under
``scripts/blocksim.tcl``, which has no post step, and calls ``read`` from the
deck instead.

To run the measurement on another deck, write the deck, then::

    python -m model.devicelimits script DECK --out limits.cir --save limits.save

Put the lines of ``limits.save`` beside the deck's own ``save`` command,
before the transient (a deck that saves every node needs none), and end the
control block with::

    set devicelimits_plots = ( $curplot )
    source limits.cir > limits.log

After the run, ``python -m model.devicelimits read limits.log --deck DECK
--runs 1`` prints the figures. The loop bench measures its transistor run
this way (see the loop note).

Results
-------

The figures below are schematic, from ``signoff sim signoff/yardsynth.toml
railramp --corner C`` with each corner in its own output folder.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - ``vce_max_v``
     - 2.53
     - not run to its end
     - 2.66
   * - ``lv_max_v``
     - 2.51
     - not run to its end
     - 2.63
   * - ``vbe_reverse_max_v``
     - 0.40
     - not run to its end
     - 0.64
   * - ``start_1ns_ns``
     - 67.4
     - 109.8
     - 42.9
   * - ``vreg_settle_1ns_us``
     - 1.47
     - 1.72
     - 1.53
   * - ``vbg_settle_1ns_us``
     - 1.53
     - 1.55
     - 1.47
   * - ``ring_swing_1ns_v``
     - 0.449
     - 0.377
     - 0.474
   * - ``ring_f_1ns_ghz``
     - 3.19
     - 2.59
     - 4.04
   * - ``vreg_settle_10us_us``
     - 0.11
     - 0.93
     - 0
   * - ``fire_vdda_10us_v``
     - 1.43
     - 1.41
     - 1.42

The netlist has no npn13G2v, so ``vcev_max_v`` is not printed and its row
fails as unmeasured. At typical 30 of the 168 npn13G2 and 74 of the 271
thin-oxide MOS exceed 1.6 V at some moment of the three ramps. The largest
are the prescaler's reset device ``XQrs`` (2.53 V, collector ``q1n`` to
emitter once the reset is released, and 16 of its latch devices), the ring
buffer's ``XQD`` and follower ``XMH`` (2.51 V, with ``ib_rbuf`` at VDDA
while VREG is low), the ring's ``XQPD``, ``XQD``, ``XMHP`` and ``XMH``
(2.51 V, the same case on ``ib_ptat`` and ``itune``), the output buffer's
pair (2.50 V while its tail is off), the reference buffer's pair (2.50 V),
the prescaler's sink ``XMr`` (2.50 V), the DTC's limiter, followers and
delay pair (``XQ61``, ``XQ51``, ``XQ41`` and their partners, up to 2.36 V)
and its refresh and bit switches (``XMR3N`` and others, up to 2.29 V), and
the bias block's ``XQ4`` (2.35 V). At fast ``XQrs`` reaches 2.66 V, and 34
npn13G2 and 75 thin-oxide MOS exceed 1.6 V.

At the slow corner the 100 ns ramp ended on the kit's VBIC NaN at 0.90 µs,
with the ring buffer's ``XQAp`` named, so that corner gives no 100 ns figures
and no device figures. The 10 µs and 1 ns ramps ran there to their ends.

The bench took 19.9 CPU minutes at typical and 21.6 at fast, against 5.7 at
typical before the reference buffer, DTC, prescaler and output buffer were
added. Most of it is the two 20 ns ring windows at a 7 ps step, where the
idle setup's copies of those blocks are evaluated too. On a loaded machine
the runs took 37 and 38 minutes, so the bench allows 60.
