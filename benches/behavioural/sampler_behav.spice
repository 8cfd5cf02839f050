* Sampler and Gm stand-in
.subckt sampler_behav VDDA VDDD VSS sp sn sclk gmen ib_gm vctrl hp hn gm=50u vshift=1.2

* track and hold
Chp hp VSS 50f
Chn hn VSS 50f
Bhp VSS hp I = (v(sp, VSS) - vshift - v(hp, VSS))*0.5*(1 + tanh(20*(v(sclk, VSS) - 0.6)))/300
Bhn VSS hn I = (v(sn, VSS) - vshift - v(hn, VSS))*0.5*(1 + tanh(20*(v(sclk, VSS) - 0.6)))/300

* Gm window, 1 ns after the hold edge
Cw w VSS 1p
Rw w VSS 1G
Bw VSS w I = v(sclk, VSS) > 0.6 ? -1e-2*v(w, VSS) : 1e-3
Bgm VSS vctrl I = -gm*v(hp, hn)*(v(sclk, VSS) < 0.6)*(v(w, VSS) < 1.0)*(v(gmen, VSS) > 0.6)
.ends
