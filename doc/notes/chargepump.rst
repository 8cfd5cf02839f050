Charge pump
===========

The charge pump is the current output of the frequency-locked helper. It sources or sinks about 9 µA times k into ``vctrl``, where k = k4..k0 is set to N_int (20 to 28), so 180 to 250 µA. ``up`` raises ``vctrl`` and ``dn`` lowers it. While ``en`` is 0 it draws no current and delivers no charge.

How it works
------------

``ib_cp`` (20 µA) is sunk by a wide hv NMOS diode, which keeps the saturation voltage of the legs near 0.15 V. Five binary legs of 0.475, 0.95, 1.9, 3.8 and 7.6 times that diode form the current DAC, each with an lv NMOS switch on its k bit. Their sum flows through an hv NMOS whose gate is ``en``. It both disables the DAC and acts as a cascode, which holds the legs' drains near 0.4 V. The DAC current enters an hv PMOS diode on VDDA.

One PMOS copy of that diode is the ``up`` source. A second copy feeds an lv NMOS diode, and its copy is the ``dn`` sink. The ``dn`` switch is an hv NMOS whose gate is driven to VDDD. When ``vctrl`` is high it works as a cascode and holds the sink's drain below about 0.4 V, so the lv sink never sees more than VDDD. The ``up`` switch is an hv PMOS driven to 0 V or VDDA by a cross-coupled level shifter and an hv inverter.

``up`` and ``dn`` are gated with ``en`` by a NAND and an inverter of the block's own devices on VDDD before the switches, so the switch gates stay still while ``en`` is 0, even if the PFD were to toggle. The PFD holds its outputs low while ``en`` is 0 as well. The inverter on the ``dn`` side is sized to drive the 40 µm switch gate.

Ports
-----

==========  ==========  =============================================================
Port        Direction   Description
==========  ==========  =============================================================
VDDA        supply      2.5 V, mirrors, switches and level shifter
VDDD        supply      1.2 V, gating cells
VSS         supply      ground
up, dn      in          1.2 V CMOS from the PFD
en          in          1 enables the pump, 0 turns it off completely
ib_cp       in          20 µA bias, sunk by an hv NMOS diode (pin about 0.66 V)
k0 to k4    in          current code, LSB first, 9 µA a step
vctrl       out         loop filter node, 0.4 to 1.6 V
==========  ==========  =============================================================

Results
-------

All figures are schematic, from ``benches/blocks/chargepump.sp``. The bench computes its operating point with the loop filter's ``preset`` high. The currents are the mean over the last 10 ns of a 40 ns state with ``vctrl`` forced through an ammeter, with k = 20 (k2 and k4 set) and k = 28 (k3 added). Mismatch is (up - dn) over their mean. The off-state charge is taken from a second pump with ``en`` at 0, whose ``up`` and ``dn`` toggle with 1 ns pulses every 8 ns for 1 µs, into the loop filter after its preset to 1.0 V.

======================================  ==========  ==========  ==========
Figure                                  typical     slow        fast
======================================  ==========  ==========  ==========
up current, k = 20, vctrl 0.4 V (µA)    178.7       173.1       189.1
up current, k = 20, vctrl 1.0 V (µA)    178.7       173.0       189.0
up current, k = 20, vctrl 1.6 V (µA)    178.1       171.9       188.6
up current, k = 28, vctrl 0.4 V (µA)    247.5       238.6       262.1
up current, k = 28, vctrl 1.0 V (µA)    247.5       238.4       262.1
up current, k = 28, vctrl 1.6 V (µA)    246.5       235.4       261.4
dn current, k = 20, vctrl 0.4 V (µA)    172.4       160.8       188.5
dn current, k = 20, vctrl 1.0 V (µA)    175.0       163.6       194.0
dn current, k = 20, vctrl 1.6 V (µA)    175.8       164.6       194.9
dn current, k = 28, vctrl 0.4 V (µA)    234.4       209.7       256.7
dn current, k = 28, vctrl 1.0 V (µA)    237.6       216.5       262.9
dn current, k = 28, vctrl 1.6 V (µA)    238.7       218.8       264.1
Worst mismatch (%)                      5.5         12.9        3.3
Charge in 1 µs with en = 0 (fC)         -0.56       -2.55       -0.89
VDDA current, k = 20, up (µA)           598         582         629
max_lv_v (V)                            1.32        1.28        1.38
======================================  ==========  ==========  ==========

The bench takes 39 to 42 s of CPU time a corner. ``max_lv_v`` is the spread between the highest and lowest voltage on the nodes of the thin-oxide devices (DAC legs and switches, NMOS sink, gating), an upper bound for the voltage across any one of them. The block has 37 MOS devices, against 39 (14 of them in three kit cells) before.

The up current is 8.9 µA a step at typical and 8.4 to 9.4 µA at the corners. The dn current is lower, mostly at low ``vctrl`` and at the slow corner, where the lv sink is close to the edge of saturation. The pump is off in lock, so the mismatch only changes the gain of the frequency-locked helper in one direction against the other. The charge with ``en`` at 0 is under 3 fC in 1 µs (0.02 fC a reference cycle) at every corner.

Design notes
------------

The first bench tied both pumps to one bias pin, so each diode took half of the 20 µA and every current read half its value. Each pump now has its own mirror output, as in the bias block.

The first sink (20 µm) and ``dn`` switch (20 µm) left the sink at the edge of saturation at k = 28, which gave 13% mismatch at typical. Both are now 40 µm.

With legs of 0.45 times the diode the up current was 5 to 6% below 9 µA a step, because the legs run at 0.4 V against the diode's 0.66 V. The legs are now 0.475 times the diode.

The gating was made of kit AND cells, which cost 14 devices of simulation time. They were replaced by a NAND and an inverter of the block's own devices on each side.

Crossings
---------

``benches/blocks/chargepump.sp`` was run once at each crossing of ``scripts/corners.tcl`` (``make crossings``). slow_cold is ss MOS with wcs resistors, capacitors and HBT at 2.375 V, 1.14 V and -40 °C, fast_hot is ff with bcs at the same supplies and 125 °C, and ss_bcs and ff_wcs pair one MOS corner with the opposite passives and HBT at 2.5 V, 1.2 V and 25 °C. Every figure is schematic.

======================================  ==========  ==========  ==========  ==========
Figure                                  slow_cold   fast_hot    ss_bcs      ff_wcs
======================================  ==========  ==========  ==========  ==========
up current, k = 20, vctrl 0.4 V (µA)    163.7       186.6       171.4       186.4
up current, k = 20, vctrl 1.6 V (µA)    163.1       185.2       170.8       185.7
up current, k = 28, vctrl 0.4 V (µA)    226.3       258.1       237.1       258.4
up current, k = 28, vctrl 1.6 V (µA)    225.3       254.9       236.2       257.2
dn current, k = 20, vctrl 0.4 V (µA)    145.3       185.6       159.4       185.5
dn current, k = 20, vctrl 1.6 V (µA)    147.5       190.4       162.0       190.4
dn current, k = 28, vctrl 0.4 V (µA)    198.2       249.2       216.7       251.9
dn current, k = 28, vctrl 1.6 V (µA)    201.4       256.6       220.5       257.8
Worst mismatch (%)                      13.3        3.5         9.0         2.5
Charge in 1 µs with en = 0 (fC)         -0.06       0.60        1.27        -0.37
VDDA current, k = 20, up (µA)           553         622         576         621
max_lv_v (V)                            1.26        1.27        1.32        1.31
CPU time (s)                            61          57          62          62
======================================  ==========  ==========  ==========  ==========

The pump follows the MOS corner. At slow_cold the up current is 8.2 µA a step (9% below the 9 µA of the budget) and the dn current 7.3 µA a step (19% below), so the frequency-locked helper loses that much gain. That is inside the 0.5 to 2 times of loop gain that keeps 50 degrees of phase margin, and nothing else misses.

Device ratings
--------------

The bench lists the thin-oxide MOS of both pumps with their pins and prints ``lv_max_v``, the largest voltage between any two terminals over the operating point, the transient and a third run in which VDDA rises in 1 ns with the bias off, and it names the worst device and every device over 1.6 V. The block has no HBT. Every lv device sits behind an hv device whose gate is at most VDDD (the DAC legs behind XMen, the dn sink behind XNsw), or on VDDD itself, so none of them can see VDDA while the bias is off.

Not run
-------

The bench with the device lists and the ramp run was run at typical only: ``lv_max_v`` is 1.36 V (XGd2 of the enabled pump, schematic), and no device goes over 1.6 V, the ramp included. The tables above keep the node-spread bound of the first version, and the other corners and the crossings were not run with this bench.

The pulse response (charge for a given up or dn width, and the charge-sharing step at each switch-on) was not measured. Nothing was run with mismatch or extraction.
