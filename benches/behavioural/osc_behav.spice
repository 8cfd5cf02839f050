* Ring and V-to-I stand-in
.subckt osc_behav VREG VSS vctrl b0 b1 b2 b3 b4 op on f0=3.0375e9 v0=1.0 kv=300e6 amp=0.3 vcm=1.55

* phase in cycles
* The phase is integrated from the frequency, which trap does exactly, because a quadrature
* resonator at 50 steps a cycle runs about 0.1% off its set frequency. The source is off at the
* operating point so that the phase starts at zero.
Cph ph VSS 1n
Rph ph VSS 1e12
Bph VSS ph I = (time > 0) ? 1n*(f0 + kv*(v(vctrl, VSS) - v0)) : 0

* CML outputs
Bp opi VSS V = vcm + amp*sin(6.283185307*v(ph, VSS))
Bn oni VSS V = vcm - amp*sin(6.283185307*v(ph, VSS))
Rp opi op 200
Rn oni on 200
.ends
