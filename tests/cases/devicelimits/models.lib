* Stand-in device models for the device-limit tests

* The tests need the kit's device names and port counts, not its physics, so each device is a
* resistor star that ngspice runs in milliseconds without the kit.
.lib devices
.subckt sg13_lv_nmos d g s b w=1u l=0.13u
R1 d s 1meg
R2 g s 1meg
R3 b s 1meg
.ends
.subckt sg13_lv_pmos d g s b w=1u l=0.13u
R1 d s 1meg
R2 g s 1meg
R3 b s 1meg
.ends
.subckt sg13_hv_nmos d g s b w=1u l=0.45u
R1 d s 1meg
.ends
.subckt npn13G2 c b e bn Nx=1
R1 c e 1meg
R2 b e 1meg
.ends
.subckt npn13G2v c b e bn Nx=1
R1 c e 1meg
R2 b e 1meg
.ends
.subckt rppd 1 2 bn w=1u l=1u
R1 1 2 1k
.ends
.endl
