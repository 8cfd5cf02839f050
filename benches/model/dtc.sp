* DTC delay over a code sequence, with the reference buffer and DTC on rails of their own

* Supplies
* The two analog rails carry 10 MHz of ripple from 5 ns only when their amplitude is altered from zero.
.csparam vddc={vdd}
Vbias vddb 0 {vdd}
Vrefbuf vddf 0 dc {vdd} sin({vdd} 0 10meg 5n)
Vdtcrail vddt 0 dc {vdd} sin({vdd} 0 10meg 5n)
VDDD vddd 0 {vddd}
VL vddl 0 {vddd}

* Bias
Xbias vddb 0 vbg vpre ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_pre ib_cp ib_out bias
XRpre vpre 0 0 rppd w=1u l=48.3u
@DIODES@

* REF through 50 Ohm
VREF refsrc 0 PULSE(0 1.2 4n 0.3n 0.3n 3.7n 8n)
RREF refsrc REF 50

* Reference buffer and DTC
xref vddf vddd 0 REF ib_ref rp rn clk refbuf
xdtc vddt vddd 0 rp rn ib_dtc c0 c1 c2 c3 c4 c5 c6 c7 s0 s1 sclk dtc

* Code and range bits through 1 kOhm, changed while the DTC is quiet
@CODES@

* Loads of clk and sclk: flip-flop clocks, sampler and dummy gates, comparator clock, logic buffer
XCK clk 0 cap_cmim w=4.5u l=4.5u
XCS sclk 0 cap_cmim w=4.47u l=4.47u
XLC cmpclk sclk vddl 0 sg13g2_inv_2
XLR regclk sclk vddl 0 sg13g2_buf_1

.option noopiter
.control
set num_threads=1
save v(REF) v(sclk)
* Runs 1 to 3: quiet, reference buffer rippled, DTC rippled
foreach run 1 2 3
  if $run = 1
    set label = quiet
  end
  if $run = 2
    set label = refbuf
    alter @vrefbuf[sin] = [ $&vddc @AMPLITUDE@ 10meg 5n ]
  end
  if $run = 3
    set label = dtc
    alter @vrefbuf[sin] = [ $&vddc 0 10meg 5n ]
    alter @vdtcrail[sin] = [ $&vddc @AMPLITUDE@ 10meg 5n ]
  end
  if $run = 1
    tran 5p @TSTOP@ 0 5p
  else
    tran 5p @RIPPLESTOP@ 0 5p
  end
  wrdata dtc_{$label}.dat v(REF) v(sclk)
  destroy all
end
.endc
.end
