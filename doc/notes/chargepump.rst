Charge pump
===========

The charge pump is the current output of the frequency-locked helper. It sources or sinks about 9 µA times k into ``vctrl``, where k = k4..k0 is set to N_int (20 to 28), so 180 to 250 µA. ``up`` raises ``vctrl`` and ``dn`` lowers it. While ``en`` is 0 it draws no current and delivers no charge.

How it works
------------

``ib_cp`` (20 µA) is sunk by a wide hv NMOS diode, which keeps the saturation voltage of the legs near 0.15 V. Five binary legs of 0.45, 0.9, 1.8, 3.6 and 7.2 times that diode form the current DAC, each with an lv NMOS switch on its k bit. Their sum flows through an hv NMOS whose gate is ``en``. It both disables the DAC and acts as a cascode, which holds the legs' drains near 0.4 V. The DAC current enters an hv PMOS diode on VDDA.

One PMOS copy of that diode is the ``up`` source. A second copy feeds an lv NMOS diode, and its copy is the ``dn`` sink. The ``dn`` switch is an hv NMOS whose gate is driven to VDDD. When ``vctrl`` is high it works as a cascode and holds the sink's drain below about 0.4 V, so the lv sink never sees more than VDDD. The ``up`` switch is an hv PMOS driven to 0 V or VDDA by a cross-coupled level shifter and an hv inverter.

``up`` and ``dn`` are ANDed with ``en`` on VDDD before the switches, so the switch gates stay still while ``en`` is 0, even if the PFD were to toggle.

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

All figures are schematic, from ``benches/blocks/chargepump.sp``. The currents are the mean over the last 10 ns of a 40 ns state with ``vctrl`` forced through an ammeter. Mismatch is (up - dn) over their mean. The off-state charge is taken from a second pump with ``en`` at 0, whose ``up`` and ``dn`` toggle with 1 ns pulses every 8 ns for 1 µs, into the loop filter after its preset to 1.0 V.

======================================  ==========  ==========  ==========
Figure                                  typical     slow        fast
======================================  ==========  ==========  ==========
up current, k = 20, vctrl 0.4 V (µA)    170.7       164.9       181.1
up current, k = 20, vctrl 1.0 V (µA)    170.7       164.9       181.0
up current, k = 20, vctrl 1.6 V (µA)    170.1       163.8       180.6
up current, k = 28, vctrl 0.4 V (µA)    236.5       227.5       251.1
up current, k = 28, vctrl 1.0 V (µA)    236.4       227.4       251.0
up current, k = 28, vctrl 1.6 V (µA)    235.5       224.8       250.4
dn current, k = 20, vctrl 0.4 V (µA)    165.1       154.0       181.0
dn current, k = 20, vctrl 1.0 V (µA)    167.6       156.5       186.4
dn current, k = 20, vctrl 1.6 V (µA)    168.4       157.4       187.3
dn current, k = 28, vctrl 0.4 V (µA)    224.5       202.2       246.5
dn current, k = 28, vctrl 1.0 V (µA)    227.7       208.1       252.6
dn current, k = 28, vctrl 1.6 V (µA)    228.7       210.2       253.8
Mismatch, k = 20, vctrl 0.4 V (%)       3.3         6.8         0.1
Mismatch, k = 20, vctrl 1.0 V (%)       1.8         5.2         -2.9
Mismatch, k = 20, vctrl 1.6 V (%)       1.0         4.0         -3.6
Mismatch, k = 28, vctrl 0.4 V (%)       5.2         11.8        1.9
Mismatch, k = 28, vctrl 1.0 V (%)       3.8         8.9         -0.6
Mismatch, k = 28, vctrl 1.6 V (%)       2.9         6.7         -1.3
Charge in 1 µs with en = 0 (fC)         -1.62       -0.33       1.63
VDDA current, k = 20, up (µA)           574         557         605
======================================  ==========  ==========  ==========

The up current is 5 to 6% below 9 µA times k, because the DAC legs run at 0.4 V against the diode's 0.66 V. The dn current is lower again, mostly at low ``vctrl`` and at the slow corner, where the lv sink is close to the edge of saturation. The pump is off in lock, so the mismatch only changes the gain of the frequency-locked helper in one direction against the other.

Design notes
------------

The first bench tied both pumps to one bias pin, so each diode took half of the 20 µA and every current read half its value. Each pump now has its own mirror output, as in the bias block.

The first sink (20 µm) and ``dn`` switch (20 µm) left the sink at the edge of saturation at k = 28, which gave 13% mismatch at typical. Both are now 40 µm.

Not run
-------

The pulse response (charge for a given up or dn width, and the charge-sharing step at each switch-on) was not measured. Nothing was run with mismatch or extraction.
