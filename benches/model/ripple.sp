* Supply ripple on the analog rail of every block, edges at OUTP minus OUTN and at sclk

* Analog rail split by block
* Each rail carries 10 MHz of ripple from 5 ns only when its amplitude is altered from zero.
.csparam vddc={vdd}
Vbias vddb 0 dc {vdd} sin({vdd} 0 10meg 5n)
Vreg vddr 0 dc {vdd} sin({vdd} 0 10meg 5n)
Vvtoi vddv 0 dc {vdd} sin({vdd} 0 10meg 5n)
Vrefbuf vddf 0 dc {vdd} sin({vdd} 0 10meg 5n)
Vdtcrail vddt 0 dc {vdd} sin({vdd} 0 10meg 5n)
Vsampler vdds 0 dc {vdd} sin({vdd} 0 10meg 5n)
Vpump vddp 0 dc {vdd} sin({vdd} 0 10meg 5n)
Voutbuf vddo 0 dc {vdd} sin({vdd} 0 10meg 5n)
VDDD vddd 0 {vddd}
VL vddl 0 {vddd}

* Bias, regulator and V-to-I
Xbias vddb 0 vbg vpre ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_pre ib_cp ib_out bias
XRpre vpre 0 0 rppd w=1u l=48.3u
@DIODES@
Xreg vddr 0 vbg ib_reg vreg regulator
Xvtoi vddv 0 vctrl ib_vtoi itune vtoi

@HOLD@

* Band code through 2 kOhm
Vband0 i0 0 0
Vband1 i1 0 0
Vband2 i2 0 0
Vband3 i3 0 0
Vband4 i4 0 0
XRc0 i0 b0 0 rppd w=0.5u l=3.6u
XRc1 i1 b1 0 rppd w=0.5u l=3.6u
XRc2 i2 b2 0 rppd w=0.5u l=3.6u
XRc3 i3 b3 0 rppd w=0.5u l=3.6u
XRc4 i4 b4 0 rppd w=0.5u l=3.6u

* Ring, ring buffer and output buffer into the ADC's clock input
* The prescaler is not on the rippled rail, so its 40 fF a side of input stands in for it.
Xring vreg 0 itune ib_ptat b0 b1 b2 b3 b4 op on ring
Xbuf vreg 0 op on ib_rbuf ap an sp sn ringbuf
XCpp ap 0 cap_cmim w=5.16u l=5.16u
XCpn an 0 cap_cmim w=5.16u l=5.16u
Xout vddo 0 ap an ib_out OUTP OUTN outbuf
Rload OUTP OUTN 100
Cloadp OUTP 0 150f
Cloadn OUTN 0 150f

* Start-up kick
Ikick op 0 pulse(0 300u 20p 10p 10p 60p)

* REF through 50 Ohm into the reference buffer and DTC
VREF refsrc 0 PULSE(0 1.2 4n 0.3n 0.3n 3.7n 8n)
RREF refsrc REF 50
Xref vddf vddd 0 REF ib_ref rp rn clk refbuf
Xdtc vddt vddd 0 rp rn ib_dtc c0 c1 c2 c3 c4 c5 c6 c7 s0 s1 sclk dtc

* Code and range bits through 1 kOhm, changed while the DTC is quiet
@CODES@

* Loads of clk and sclk besides the sampler and comparator: flip-flop clocks and a logic buffer
XCK clk 0 cap_cmim w=4.5u l=4.5u
XLR regclk sclk vddl 0 sg13g2_buf_1

* Sampler on branch B, Gm into a held filter voltage
* The Gm runs on its rippled rail but feeds a source, because on the filter it would close the loop around a ring that is not locked.
Vgm gmsrc 0 {vddd}
Rgm gmsrc gmen 1k
Xs vdds vddd 0 sp sn sclk gmen ib_gm gmout hp hn sampler
Xc vddd 0 hp hn sclk sign comparator
Vam gmout vheld 0
Vheld vheld 0 @VCTRL@

* Charge pump off, on the filter, static controls through 1 kOhm
Vup ups 0 0
Vdn dns 0 0
Ven ens 0 0
Rup ups up 1k
Rdn dns dn 1k
Ren ens cpen 1k
Vk0 k0 0 0
Vk1 k1 0 0
Vk2 k2 0 0
Vk3 k3 0 {vddd}
Vk4 k4 0 {vddd}
Xcp vddp vddd 0 up dn cpen ib_cp k0 k1 k2 k3 k4 vctrl chargepump

.option noopiter
.control
set num_threads=1
alter vctl = @VCTRL@
alter vband0 = @B0@
alter vband1 = @B1@
alter vband2 = @B2@
alter vband3 = @B3@
alter vband4 = @B4@
save v(OUTP) v(OUTN) v(REF) v(sclk)
@ALTERS@
tran 5p @TSTOP@ 0 @MAXSTEP@
let vd = v(OUTP) - v(OUTN)
wrdata ripple_@LABEL@.dat vd v(REF) v(sclk)
.endc
.end
