* Ring and V-to-I stand-in
.subckt osc_behav VREG VSS vctrl b0 b1 b2 b3 b4 op on f0=3.0375e9 v0=1.0 kv=300e6 amp=0.3 vcm=1.55

* quadrature integrators with amplitude control
* The start-up term drives x to 1 in the first nanosecond, so no initial condition is needed.
Cx x VSS 1p
Cy y VSS 1p
Rx x VSS 1G
Ry y VSS 1G
Bx VSS x I = 1p*(-6.283185307*(f0 + kv*(v(vctrl, VSS) - v0))*v(y, VSS) + 2e8*(1 - v(x, VSS)**2 - v(y, VSS)**2)*v(x, VSS) + 1e9*(time < 1n))
By VSS y I = 1p*(6.283185307*(f0 + kv*(v(vctrl, VSS) - v0))*v(x, VSS) + 2e8*(1 - v(x, VSS)**2 - v(y, VSS)**2)*v(y, VSS))

* CML outputs
Bp opi VSS V = vcm + amp*v(x, VSS)
Bn oni VSS V = vcm - amp*v(x, VSS)
Rp opi op 200
Rn oni on 200
.ends
