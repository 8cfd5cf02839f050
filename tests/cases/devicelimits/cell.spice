* Inverter and a two-stage block built on it

.subckt inverter y a vdd vss
XN0 y a vss vss sg13_lv_nmos w=0.74u l=0.13u
XP0 y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u
.ends

.subckt chain out in vdd vss
Xi1 mid in vdd vss inverter
Xi2 out mid vdd vss inverter
XR1 mid vss vss rppd w=1u l=10u
.ends
