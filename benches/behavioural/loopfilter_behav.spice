* Loop filter stand-in
.subckt loopfilter_behav VDDD VSS vctrl vpre preset
R1 vctrl z 6k
C1 z VSS 35p
C2 vctrl VSS 2.5p
.ends
