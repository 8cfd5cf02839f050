Reference buffer (refbuf)
=========================

The reference buffer takes the 125 MHz reference at the REF pin and makes two
copies of it. The first is a differential CML clock (rp, rn) on VDDA, which
drives the first buffer of the DTC. The second is a CMOS clock (clk) on VDDD
for the logic and the PFD. Both rise on the rising edge of REF. REF is
AC-coupled on chip, so its DC level does not matter as long as it swings
about 1.2 V.

How it works
------------

REF reaches the CML path through a 0.38 pF cap_cmim into node ``ra``, which
has an equal capacitor to VSS. The divider halves the swing to about 0.6 V
peak to peak, which switches the pair fully and keeps its tail node below
1.3 V at the fast corner. ``ra`` is biased at two VBE (about 1.5 V) through
a 15 kOhm rhigh resistor. The other base (``rb``) takes the same bias
through an equal resistor and is decoupled to VSS, so that the base-current
drops cancel. An npn13G2v pair (le = 1.0 um, the kit cell's length) with a
0.2 mA tail and 2 kOhm rppd loads makes rp and rn. The pair is npn13G2v
because its off side sees up to 1.9 V from collector to emitter, more than an
npn13G2's 1.6 V. At 125 MHz the slower device costs nothing.

The input bias ``vcm`` comes from 42 kOhm of rhigh (at typical) into two
diodes and is decoupled by 0.6 pF, so it lags a fast VDDA ramp by about
25 ns, and the tail mirror is off until the bias block fires. A divider of
rhigh (535 kOhm over 357 kOhm, 2.8 uA) and a 17 fF cap_cmim from VDDA hold the
tail near 0.4 VDDA meanwhile, which keeps the pair within 2.2 V and its
reverse VBE and the lv tail within 1.6 V.

The clk path uses a separate 0.2 pF coupling capacitor into an inverter. Its
input ``ca`` is biased at about 0.46 V by a divider of two rhigh resistors
(300 kOhm and 185 kOhm) from VDDD, below the inverter's threshold, so that
clk idles low when REF is absent or static. REF's coupled swing of about
1.1 V crosses the threshold about 0.1 V above the bias, which delays the
rising edge of clk by about 30 ps and advances the falling edge. An
sg13g2_inv_1 and an sg13g2_buf_2 follow it, so clk has the polarity of REF.

ib_ref sinks into a 1 um by 2 um NMOS diode, which sits at about 0.72 V and
is decoupled by 1 pF. A 10:1 mirror sets the pair tail.

Note that without a reference clk rests low and the input inverter draws no
crowbar current. The logic must still not rely on clk before REF is present.

Ports
-----

========  =========  ====================================================
Port      Direction  Description
========  =========  ====================================================
VDDA      supply     2.5 V, CML pair and input bias
VDDD      supply     1.2 V, clk path
VSS       supply     ground
REF       input      125 MHz reference, 1.2 V swing through 50 Ohm
ib_ref    input      20 uA bias current from the bias block
rp, rn    output     CML copy of REF for the DTC, rp rises with REF
clk       output     CMOS clock on VDDD, rises with REF
========  =========  ====================================================

Results
-------

Every figure below is schematic and comes from ``benches/blocks/refbuf.sp``.
The bench first computes its operating point with REF idle at 0.6 V. It then
drives REF from a 0 to 1.2 V source with 0.3 ns edges through 50 Ohm, loads
rp and rn with the DTC at mid code, and loads clk with four sg13g2_dfrbp_1
clock inputs. It measures the sixth reference cycle. Delays are taken from
REF crossing 0.6 V at the pin.

================================  ===========  ===========  ===========
Figure                            typical      slow         fast
================================  ===========  ===========  ===========
clk delay, rising (ps)            214          268          173
clk delay, falling (ps)           124          182          75
clk rise time, 20 to 80 % (ps)    56           75           40
clk fall time, 20 to 80 % (ps)    44           63           34
clk duty cycle                    0.489        0.489        0.488
rp minus rn zero crossing (ps)    4            11           -8
rp, rn common mode (V)            2.26         2.12         2.40
rp, rn swing, single-ended (V)    0.48         0.52         0.44
VDDA current (mA)                 0.228        0.224        0.236
VDDD current (mA)                 0.010        0.009        0.011
``vce_max_v`` (V)                 0.76         0.66         0.83
``vcev_max_v`` (V)                1.82         1.82         1.86
``vbe_rev_max_v`` (V)             1.25         1.22         1.27
``lv_max_v`` (V)                  1.37         1.33         1.42
================================  ===========  ===========  ===========

The VDDA current does not include the 20 uA of ib_ref itself. The idle
levels of ``ca``, ``cb`` and clk are unchanged from the first version (0.46 V,
1.19 V and 0 V at typical). ``vce_max_v``, ``vcev_max_v`` and
``vbe_rev_max_v`` are the largest collector-emitter voltage of the block's
npn13G2 and npn13G2v devices and the largest reverse base-emitter voltage,
and ``lv_max_v`` is the largest voltage between any two terminals of its
thin-oxide MOS, where the kit inverter and buffer count as one NMOS and one
PMOS on their pins. Each is taken at the device pins over the operating
point, the eight reference cycles and a 150 ns run in which VDDA rises in
1 ns with ``ib_ref`` off and REF running. The bench names the worst device
and every device over its rating. The npn13G2v pair peaks at 1.82 V to
1.86 V, and no device exceeds its rating at any corner or crossing. With the npn13G2v pair the
single-ended swing is 0.04 V to 0.07 V larger than with the npn13G2 pair of
the first version.

Crossings
---------

``benches/blocks/refbuf.sp`` was run once at each crossing of
``scripts/corners.tcl`` (``make crossings``). slow_cold is ss MOS with wcs
resistors, capacitors and HBT at 2.375 V, 1.14 V and -40 °C, fast_hot is ff
with bcs at the same supplies and 125 °C, and ss_bcs and ff_wcs pair one MOS
corner with the opposite passives and HBT at 2.5 V, 1.2 V and 25 °C.
fast_hot_high is ff with bcs at 2.625 V, 1.26 V and 125 °C, where the
npn13G2v pair peaks at 2.04 V against its 2.2 V. Every figure is schematic.

================================  ===========  ===========  ===========  ===========  ===============
Figure                            slow_cold    fast_hot     ss_bcs       ff_wcs       fast_hot_high
================================  ===========  ===========  ===========  ===========  ===============
clk delay, rising (ps)            278          184          247          185          168
clk delay, falling (ps)           193          93           161          92           70
clk rise time, 20 to 80 % (ps)    66           53           65           46           47
clk fall time, 20 to 80 % (ps)    56           47           52           38           42
clk duty cycle                    0.489        0.489        0.489        0.488        0.488
rp minus rn zero crossing (ps)    16           -20          -12          15           -20
rp, rn common mode (V)            2.11         2.16         2.28         2.24         2.41
rp, rn swing, single-ended (V)    0.53         0.44         0.44         0.53         0.44
VDDA current (mA)                 0.217        0.245        0.236        0.224        0.255
VDDD current (mA)                 0.008        0.012        0.010        0.010        0.014
``vce_max_v`` (V)                 0.83         0.66         0.77         0.77         0.67
``vcev_max_v`` (V)                1.63         1.81         1.82         1.83         2.04
``vbe_rev_max_v`` (V)             1.22         1.14         1.21         1.28         1.22
``lv_max_v`` (V)                  1.31         1.37         1.39         1.36         1.45
================================  ===========  ===========  ===========  ===========  ===============

The current stays within the 0.3 mA budget at every crossing. Note that
``clk`` rises 278 ps after REF at slow_cold and 247 ps at ss_bcs, later
than the 139 ps to 246 ps that the three corners give and that the logic's
retiming and the flow's clock latency assume. The logic's timing was not
checked against the later figure.

Design failures
---------------

The self-biased input inverter of the clk path rested at its own threshold
whenever REF was idle, so the operating point of the whole deck had clk in
the middle of the rail and the logic behind it undefined. ``ca`` is now
biased by a divider below the threshold, and ``cb`` sits within 12 mV of
VDDD at every corner.

The bias pin sat at 0.49 V with a 2 um by 1 um diode, below the 0.6 V that
the bias block needs. The diode was changed to 1 um by 2 um, which lifts the
pin well into that range.

Each edge of REF moved the tail node by about 0.5 V, and the tail mirror's
gate capacitance coupled this into the ib_ref node. The pin recovered over
several nanoseconds, so the two output levels differed by 0.2 V. A 1 pF
capacitor on ib_ref fixed it.

A 100 kOhm input bias resistor gave the coupling network a time constant of
76 ns, and the delay kept moving for over 300 ns after the clock started.
With 15 kOhm the time constant is 11 ns. The edge then crosses the bias
level slightly before the middle of the REF edge, which moves the delay by a
few picoseconds and does not matter.

With the pair on npn13G2v alone, a 1 ns VDDA ramp with ``ib_ref`` off put
2.65 V across XQ2 at the fast corner, because ``vcm`` and the bases lag the
ramp by about 25 ns and the tail stayed near VSS. The tail hold-up keeps it at
1.86 V.

What was not run
----------------

The bench does not cover mismatch, noise or jitter, supply ripple, a REF
with other swings, edge rates or duty cycles, or a missing REF. There is
no layout.
