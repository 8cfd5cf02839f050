* Output buffer into the ADC clock load

* Power each buffer from its own source
Vdda vdda 0 {vdd}
Vout1 vdd1 0 {vdd}
Vout2 vdd2 0 {vdd}

* Bias both buffers from the bias block
* Use ib_pre as the second copy of ib_out
Xbias vdda 0 vbg vpre spare spare spare spare spare spare spare ibb spare iba bias
XDspare spare spare 0 0 npn13G2 Nx=10

* Drive ap and an as ring buffer branch A does at its weakest (158 mVpp a side at the slow corner), through its 420 Ohm loads at 1.47 V
Vsp1 sp1 0 sin(1.47 0.079 2.5g 0 0 0)
Vsn1 sn1 0 sin(1.47 0.079 2.5g 0 0 180)
Rsp1 sp1 ap1 420
Rsn1 sn1 an1 420
Vsp2 sp2 0 sin(1.47 0.079 3.5g 0 0 0)
Vsn2 sn2 0 sin(1.47 0.079 3.5g 0 0 180)
Rsp2 sp2 ap2 420
Rsn2 sn2 an2 420

* Place one buffer at 2.5 GHz and one at 3.5 GHz
X1 vdd1 0 ap1 an1 iba outp1 outn1 outbuf
X2 vdd2 0 ap2 an2 ibb outp2 outn2 outbuf

* Load each with the ADC clock input
Rl1 outp1 outn1 100
Cp1 outp1 0 150f
Cn1 outn1 0 150f
Rl2 outp2 outn2 100
Cp2 outp2 0 150f
Cn2 outn2 0 150f

* Start the operating point near balance
* Without it the typical operating point reports a singular matrix in the pair
.nodeset v(outp1)=1.85 v(outn1)=1.85 v(outp2)=1.85 v(outn2)=1.85 v(ap1)=1.47 v(an1)=1.47 v(ap2)=1.47 v(an2)=1.47

.control
set num_threads=1
echo "outbuf: operating point"
op
let tail_op = v(x2.tail)
let opok = length(v(vdda)) > 0
echo "op_converged = $&opok"
echo "tail_op_v = $&tail_op"
echo "outbuf: transient at 2.5 and 3.5 GHz"
tran 2p 12n 0 5p

* Take swings and current over the last 4 ns
let vd1 = v(outp1) - v(outn1)
let vd2 = v(outp2) - v(outn2)
let vin2 = v(ap2) - v(an2)
meas tran d1max max vd1 from=8n to=12n
meas tran d1min min vd1 from=8n to=12n
meas tran d2max max vd2 from=8n to=12n
meas tran d2min min vd2 from=8n to=12n
meas tran in2max max vin2 from=8n to=12n
meas tran in2min min vin2 from=8n to=12n
meas tran iavg avg i(vout2) from=8n to=12n
meas tran out_cm_v avg v(outp2) from=8n to=12n
meas tran tail_v avg v(x2.tail) from=8n to=12n
let out_swing_2g5_mvppd = (d1max - d1min)*1e3
let out_swing_3g5_mvppd = (d2max - d2min)*1e3
let in_swing_3g5_mvppd = (in2max - in2min)*1e3
let supply_ma = -iavg*1e3
print out_swing_2g5_mvppd out_swing_3g5_mvppd in_swing_3g5_mvppd supply_ma

* largest voltage across the thin-oxide devices (the tail mirrors)
let top = 0
foreach node x1.tail x2.tail iba ibb
  if vecmax(v($node)) > top
    let top = vecmax(v($node))
  end
end
echo "max_lv_v = $&top"
.endc
.end
