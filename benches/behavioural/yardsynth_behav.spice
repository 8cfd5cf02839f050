* yardsynth behavioural loop
.subckt yardsynth_behav VDDA VDDD VSS REF OUTP OUTN clk sclk sign div esc c0 c1 c2 c3 c4 c5 c6 c7 s0 s1
+ n0 n1 n2 n3 n4 k0 k1 k2 k3 k4 b0 b1 b2 b3 b4 gmen cpen preset clr divrst_n
xosc VDDA VSS vctrl b0 b1 b2 b3 b4 rop ron osc_behav
xrbuf VDDA VSS rop ron ib_rbuf ap an sp sn ringbuf_behav
xref VDDA VDDD VSS REF ib_ref rp rn clk refbuf_behav
xdtc VDDA VDDD VSS rp rn ib_dtc c0 c1 c2 c3 c4 c5 c6 c7 s0 s1 sclk dtc_behav
xsmp VDDA VDDD VSS sp sn sclk gmen ib_gm vctrl hp hn sampler_behav
xlf VDDD VSS vctrl vpre preset loopfilter_behav
Rsign sign VSS 10k
Rdiv div VSS 10k
Resc esc VSS 10k
Rout OUTP ap 10
Rout2 OUTN an 10
.ends
