* Reference buffer stand-in
.subckt refbuf_behav VDDA VDDD VSS REF ib_ref rp rn clk
Bclk clki VSS V = 0.5*v(VDDD, VSS)*(1 + tanh(20*(v(REF, VSS) - 0.6)))
Bp rpi VSS V = 2.0 + 0.2*tanh(20*(v(REF, VSS) - 0.6))
Bn rni VSS V = 2.0 - 0.2*tanh(20*(v(REF, VSS) - 0.6))
Rclk clki clk 100
Rp rpi rp 100
Rn rni rn 100
.ends
