Regulator
=========

The regulator is a low-dropout regulator with an sg13_hv_pmos pass device. It makes VREG (1.8 V) from VDDA for the ring and the ring buffer, which draw 6 to 7.5 mA. Its own current is about 0.24 mA.

How it works
------------

An error amplifier compares ``vbg`` with VREG divided by an rppd divider (30 kΩ over 60 kΩ). It has a PMOS input pair with 28 kΩ of rppd degeneration and a 14 µA tail, and its output sits on an NMOS mirror, so the output is referred to VSS and not to the rippling VDDA. The output drives a degenerated NMOS transconductor, whose drain current flows through a diode-connected PMOS. The pass device mirrors that diode at 40:1. The amplifier output is loaded by 7 pF in series with 17 kΩ, which gives an integrator below 1.3 MHz and a flat gain above it. The dominant pole of the loop is VREG itself, with its 100 pF cap_cmim and the current-source load of the ring.

Because the pass gate is held to VDDA by the diode, the gate follows supply ripple and the pass current stays nearly constant. The remaining error comes from the pass Cgd, which pulls the gate toward the quieter VREG. A 1.94 pF capacitor from VDDA to the transconductor source cancels most of it by lowering the mirror current as VDDA rises. The rejection at 10 MHz has a null near this value. With the capacitor 30% high it falls to 19 dB at typical and fast, and with it 30% low to 20 dB at slow, so the capacitor must be rescaled whenever the pass device is resized. The pass device (3600 µm by 1 µm) is wide enough to stay saturated at 0.55 V of VDS on the slow corner, because in triode both the loop gain and the rejection collapse.

The amplifier is biased from ``ib_reg``, so VREG stays at 0 V until the bias block has started.

Ports
-----

=======  ===========  ===============================================
Port     Direction    Description
=======  ===========  ===============================================
VDDA     supply       2.5 V
VSS      supply       ground
vbg      in           1.20 V reference, one PMOS gate load
ib_reg   in           20 µA bias, sunk into an NMOS diode (about 1.05 V)
VREG     out          1.8 V for the ring and the ring buffer
=======  ===========  ===============================================

Results
-------

All figures are schematic, from ``benches/blocks/regulator.sp``. The bench takes ``vbg`` and ``ib_reg`` from the bias block and loads VREG with an NMOS current sink (a copy of the ring tails) and 2 pF. The sink runs about 4% above its nominal ratio of 100, so every load named below is about 4% higher in the bench (7.3 mA for 7 mA, as ``iload_ma`` shows). ``own_ma`` is the regulator's supply current less the load.

The figures are measured as follows:

- The supply rejection is the AC ratio from VDDA to VREG, with the same ripple on the bias block.
- The dropout is taken on a second copy whose reference is 1.224 V (2% high) and whose load is 7.5 mA. It is the VDDA at which VREG falls 1% below its regulated value (``vreg_hi_v``), minus VREG there. The headroom is the corner VDDA minus ``vreg_hi_v`` minus the dropout.
- The start-up ramps VDDA from 0 V in 10 µs, and the ready time is the moment after which VREG stays within 1%.
- The load ramps last 1 µs, from 7 to 3 mA and from 3.5 to 8 mA, and the deviation is the largest excursion of VREG from its value after the ramp.
- The load steps of 0.5 mA have 20 ns edges, from 3 to 3.5 mA and from 8 to 7.5 mA. Their settling time is to within 0.2 mV, and the crossings count the passes of VREG through its final value.

============================  =========  =========  =========
Figure                        typical    slow       fast
============================  =========  =========  =========
vreg_v (V)                    1.7987     1.8107     1.7900
iload_ma                      7.30       7.24       7.35
own_ma                        0.238      0.230      0.246
psrr_1mhz_db                  22.0       16.0       24.8
psrr_10mhz_db                 31.7       29.7       33.6
psrr_100mhz_db                26.9       27.4       26.3
vreg_hi_v (V)                 1.8346     1.8339     1.8351
dropout_v (V)                 0.095      0.128      0.075
headroom_v (V)                0.571      0.414      0.715
vreg_settle_us                -0.55      0.29       -1.43
ramp_peak_mv                  147        255        98
ramp_dip_mv                   146        234        99
load_reg_mv_per_ma            0.61       0.65       0.57
step3_settle_ns               515        775        285
step3_crossings               1          1          0
step8_settle_ns               555        775        425
step8_crossings               0          0          0
max_lv_v (V)                  0          0          0
============================  =========  =========  =========

The dropout limit of 0.3 V at 7.5 mA with the reference 2% high holds at the slow corner (0.128 V), and the rejection at 10 MHz is above 20 dB at every corner. No step rings beyond one crossing. The regulator has no thin-oxide device and no HBT. The bench used to print ``max_lv_v`` as 0 by construction; it now prints no rating figure and states that its device lists are empty, because a figure of 0 would read as a passed check. The bench takes about 9 s of CPU time at each corner. The bias block now has filtered gate lines, so ``vreg_settle_us`` is later than before by up to 0.4 µs.

The same deck was also run at two crossings of the specification ranges, with the header of the slow or fast corner edited for temperature and supply, before the bias block's gate lines were filtered. These runs were not repeated:

=====================================  ========  ============  =============  =========  ==========  =========
Crossing                               vreg_v    psrr_1mhz_db  psrr_10mhz_db  dropout_v  headroom_v  crossings
=====================================  ========  ============  =============  =========  ==========  =========
slow models, -40 °C, VDDA 2.375 V      1.8036    19.7          26.4           0.091      0.450       0 and 0
fast models, 125 °C, VDDA 2.375 V      1.7859    19.6          22.7           0.107      0.433       2 and 1
=====================================  ========  ============  =============  =========  ==========  =========

Supply ripple on the ring
-------------------------

``benches/blocks/ripple.sp`` puts the bias block, the regulator, the V-to-I converter at ``vctrl`` = 1.0 V (held on the loop filter's capacitors), the ring in band 12 and the ring buffer with 100 fF a side in one deck. Each of the three blocks has its own VDDA source. A run puts 10 mV amplitude at 10 MHz on some of them, from 5 ns, and takes the ring's rising edges over one ripple period from 8 ns. The ring and VREG are still settling from the start-up kick over that window, so every split subtracts the edge times of a quiet run edge by edge, removes the mean period between the end edges, and reports the rest pk-pk. The 10 MHz amplitude of VREG is taken the same way. ``ripple_none_ps`` is the quiet run's own figure without subtraction, the floor that the subtraction removes. The step is at most 5 ps (about T_ring/65 at typical) with trap.

=========================  ==========  =========  =========
Figure                     typical     slow       fast
=========================  ==========  =========  =========
ring_all_ghz               3.17        2.57       4.02
ripple_all_ps              3.10        3.80       2.08
ripple_bias_ps             1.17        1.51       0.80
ripple_reg_ps              0.13        0.35       0.11
ripple_vtoi_ps             2.00        2.47       1.36
ripple_none_ps             0.96        1.16       1.22
vreg_all_mv                0.70        0.40       0.69
vreg_bias_mv               0.39        0.34       0.44
vreg_reg_mv                0.06        0.33       0.09
vreg_vtoi_mv               0.31        0.30       0.30
max_lv_v (V)               1.80        1.81       1.79
CPU time (s)               451         395        507
=========================  ==========  =========  =========

All paths together give at most 3.8 ps pk-pk (slow), which leaves about 4 ps of the 8 ps for the DTC and reference path. The regulator's own path (0.11 ps to 0.35 ps) is far inside its 4 ps share, while the bias block (0.8 ps to 1.5 ps) and the V-to-I converter (1.4 ps to 2.5 ps) are each above the 1 ps that the supply budget gives them together. The splits do not add up to the whole, because their phases differ.

Before the bias outputs were filtered and the V-to-I was cascoded, a first version of the same bench (window from 20 ns to 120 ns, 2 ps step, no subtraction of a quiet run) gave 15.9 ps for ``ripple_all_ps`` and 3.1 mV for VREG at typical. ``max_lv_v`` here is the drain-to-bulk voltage of the thin-oxide followers XMH and XMHP of the ring and XMH of the ring buffer, which sit on VREG; they belong to those blocks and are above 1.6 V at every corner.

Rail ramps
----------

``benches/blocks/railramp.sp`` ramps VDDA and VDDD together from 0 V, so each run starts from the all-zero operating point of unpowered rails and needs no ``uic``. The 10 µs ramp runs the bias block and the regulator with an rppd load of about 6.5 mA in place of the ring and the ring buffer. The 1 ns and 100 ns ramps run the bias block, the regulator, the V-to-I converter, the ring (band 12) and the ring buffer, with ``vctrl`` preset from ``vpre`` through the loop filter's closed switch. The ring gets no kick in these runs, so it stays at its balanced point and loads VREG with its DC current while the time step stays long. Every time is counted from the moment both rails are within 5% of nominal, and ``vreg_settle`` is the moment after which VREG stays within 1% of its final value.

=========================  ==========  =========  =========
Figure                     typical     slow       fast
=========================  ==========  =========  =========
vreg_settle_10us_us        0.12        0.93       -0.79
vreg_settle_100ns_us       1.35        1.32       0.63
vreg_settle_1ns_us         1.36        1.30       0.66
startup_fire_1ns_ns        67          110        43
vbg_settle_1ns_us          1.45        1.56       0.73
max_lv_v (V)               2.51        2.38       2.64
CPU time (s)               14          15         18
=========================  ==========  =========  =========

VREG is within 1% at most 1.4 µs after the rails on a fast ramp in this testbench, where the ring stays at rest. The sign-off testbench ``benches/railramp.sp`` kicks the ring into oscillation 4 µs after the ramp and takes VREG's settling against its value just before the kick, which gives 1.42, 1.80 and 1.48 µs after a 1 ns ramp at typical, slow and fast (``signoff sim`` of the ``railramp`` bench, schematic), inside the 2 µs that the start sequence allows. ``max_lv_v`` is the gate-to-bulk voltage of the ring buffer's thin-oxide follower XMH, whose gate ``ib_rbuf`` rises to VDDA while VREG is still low.

Crossings
---------

``benches/blocks/regulator.sp`` was run once at each crossing of ``scripts/corners.tcl`` (``make crossings``) with the present bias block. slow_cold is ss MOS with wcs resistors, capacitors and HBT at 2.375 V and -40 °C, fast_hot is ff with bcs at 2.375 V and 125 °C, and ss_bcs and ff_wcs pair one MOS corner with the opposite passives and HBT at 2.5 V and 25 °C. Every figure is schematic, and each run took about 14 s of CPU time. These runs replace the older crossing table above.

============================  =========  ========  ========  ========
Figure                        slow_cold  fast_hot  ss_bcs    ff_wcs
============================  =========  ========  ========  ========
vreg_v (V)                    1.8034     1.7856    1.7917    1.8089
own_ma                        0.230      0.242     0.242     0.235
psrr_1mhz_db                  18.9       18.9      21.1      22.0
psrr_10mhz_db                 28.0       22.5      26.6      23.7
psrr_100mhz_db                26.4       27.3      27.1      26.9
dropout_v (V)                 0.091      0.107     0.097     0.093
headroom_v (V)                0.450      0.433     0.568     0.573
vreg_settle_us                0.31       -0.23     -0.82     -0.29
ramp_peak_mv                  187        147       124       174
ramp_dip_mv                   169        153       124       172
load_reg_mv_per_ma            0.50       0.69      0.54      0.66
step3_settle_ns               605        645       455       595
step3_crossings               0          2         1         0
step8_settle_ns               755        455       365       735
step8_crossings               0          1         0         0
============================  =========  ========  ========  ========

The rejection at 10 MHz stays above 20 dB (22.5 dB at fast_hot), the dropout is at most 0.107 V and the regulator's own current at most 0.242 mA, so nothing misses its budget. At fast_hot the 3 mA step passes through its final value twice before it settles, the only step at any corner or crossing that rings beyond one crossing.

Design failures
---------------

=====================================================  ===========================================================
Cause                                                  Fix
=====================================================  ===========================================================
A 125:1 mirror on a pass device with 0.2 V of          The mirror was set to 40:1, the pass length raised to 1 µm
overdrive gave 6 dB of rejection at 10 MHz. The pass   for output resistance, and the feedforward capacitor added.
Cgd and its low output resistance (1.4 kΩ at
L = 0.5 µm) both let the ripple through.
The transconductor could not sink enough current       The transconductor was widened four times and its
at the slow corner, so VREG fell to 1.70 V at 7 mA.    degeneration cut to 1 kΩ.
At the slow corner the pass device sat in triode       The pass width was raised to 3600 µm.
and the rejection at 10 MHz was 17 dB.
After the width change the feedforward capacitor,      The capacitor was reset to 1.94 pF from a sweep at the three
scaled with the width, missed the null (21 dB at       corners.
typical).
A 2.5 µA amplifier tail slewed its 7 pF at             The tail was raised to 14 µA with degeneration in the pair
0.36 V/µs, so a 1 µs load ramp pulled VREG down by     to keep the gain. A step from 3 to 8 mA with a 20 ns edge
about 240 mV.                                          still pulls VREG down to 0.71 V at typical, below 1 V for
                                                       80 ns, and back within 5% after 300 ns.
A fast-corner transient showed VREG at 0.96 V.         The cause was the bias block stuck in its false state, and
                                                       it was fixed there.
The first ripple bench took the pk-pk of a single      Every split now subtracts a quiet run edge by edge.
run. With quiet rails it still read 1.22 ps and
0.36 mV at 10 MHz on VREG (fast corner), because
the ring and the regulator were settling from the
kick over the window.
The first split runs compared the split name as a      The splits are numbered.
string in ``if``, so no rail was rippled and every
split read the same figure.
The operating point reported a singular matrix at      The compensation capacitor was placed on the amplifier side
the node between the compensation R and C.             and the resistor on the ground side.
=====================================================  ===========================================================

Not run
-------

No mismatch run was made. The bench loads VREG with a copy of the ring tails, not the ring itself. One run at typical outside the bench, with the project's bias, V-to-I, ring (band 0) and ring buffer, held VREG between 1.7985 V and 1.8003 V for ``vctrl`` from 0.4 V to 1.6 V, while the regulator input current went from 4.45 mA to 7.38 mA. That load is below the 6 mA assumed here at the bottom of the span. The rejection at 1 MHz is not a requirement and is only 16 dB at the slow corner. Fast load steps of several milliamperes are outside the bench, because the ring current moves only as fast as the loop filter allows, and the one such step above was run at typical only.
