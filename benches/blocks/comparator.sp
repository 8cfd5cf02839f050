comparator block bench

* supplies
Vddd vddd 0 {vddd}
Vdddb vdddb 0 {vddd}

* sampling clock from a CMOS driver, hold edge at 2 ns in every 8 ns cycle
Vclk clksrc 0 PULSE(0 {vddd} 1.97n 60p 60p 3.94n 8n)
Rclk clksrc clkin 50
Xdrv sclk clkin vdddb 0 sg13g2_inv_16

* input hp - hn, changed while tracking: -2 mV, +2 mV, -2 mV, +2 mV for the decision time, then a staircase from -8 mV to +8 mV in 0.25 mV steps for the offset, then -0.25 mV and +0.25 mV
Vcm cm 0 0.1
Vd dp cm PWL(0 -1m 7n -1m 7.1n 1m 15n 1m 15.1n -1m 23n -1m 23.1n 1m 31n 1m
+ 31.1n -4m 39.0n -4m 39.1n -3.875m 47.0n -3.875m 47.1n -3.75m 55.0n -3.75m 55.1n -3.625m 63.0n -3.625m 63.1n -3.5m 71.0n -3.5m 71.1n -3.375m 79.0n -3.375m
+ 79.1n -3.25m 87.0n -3.25m 87.1n -3.125m 95.0n -3.125m 95.1n -3m 103.0n -3m 103.1n -2.875m 111.0n -2.875m 111.1n -2.75m 119.0n -2.75m 119.1n -2.625m 127.0n -2.625m
+ 127.1n -2.5m 135.0n -2.5m 135.1n -2.375m 143.0n -2.375m 143.1n -2.25m 151.0n -2.25m 151.1n -2.125m 159.0n -2.125m 159.1n -2m 167.0n -2m 167.1n -1.875m 175.0n -1.875m
+ 175.1n -1.75m 183.0n -1.75m 183.1n -1.625m 191.0n -1.625m 191.1n -1.5m 199.0n -1.5m 199.1n -1.375m 207.0n -1.375m 207.1n -1.25m 215.0n -1.25m 215.1n -1.125m 223.0n -1.125m
+ 223.1n -1m 231.0n -1m 231.1n -0.875m 239.0n -0.875m 239.1n -0.75m 247.0n -0.75m 247.1n -0.625m 255.0n -0.625m 255.1n -0.5m 263.0n -0.5m 263.1n -0.375m 271.0n -0.375m
+ 271.1n -0.25m 279.0n -0.25m 279.1n -0.125m 287.0n -0.125m 287.1n 0m 295.0n 0m 295.1n 0.125m 303.0n 0.125m 303.1n 0.25m 311.0n 0.25m 311.1n 0.375m 319.0n 0.375m
+ 319.1n 0.5m 327.0n 0.5m 327.1n 0.625m 335.0n 0.625m 335.1n 0.75m 343.0n 0.75m 343.1n 0.875m 351.0n 0.875m 351.1n 1m 359.0n 1m 359.1n 1.125m 367.0n 1.125m
+ 367.1n 1.25m 375.0n 1.25m 375.1n 1.375m 383.0n 1.375m 383.1n 1.5m 391.0n 1.5m 391.1n 1.625m 399.0n 1.625m 399.1n 1.75m 407.0n 1.75m 407.1n 1.875m 415.0n 1.875m
+ 415.1n 2m 423.0n 2m 423.1n 2.125m 431.0n 2.125m 431.1n 2.25m 439.0n 2.25m 439.1n 2.375m 447.0n 2.375m 447.1n 2.5m 455.0n 2.5m 455.1n 2.625m 463.0n 2.625m
+ 463.1n 2.75m 471.0n 2.75m 471.1n 2.875m 479.0n 2.875m 479.1n 3m 487.0n 3m 487.1n 3.125m 495.0n 3.125m 495.1n 3.25m 503.0n 3.25m 503.1n 3.375m 511.0n 3.375m
+ 511.1n 3.5m 519.0n 3.5m 519.1n 3.625m 527.0n 3.625m 527.1n 3.75m 535.0n 3.75m 535.1n 3.875m 543.0n 3.875m 543.1n 4m 551.0n 4m
+ 551.1n -0.125m 559.0n -0.125m 559.1n 0.125m 567.0n 0.125m)
Edn cm dn dp cm 1
Rsp dp sp 300
Rsn dn sn 300

* track-and-hold source with the sampler's switches, cancelling devices and hold capacitors
XMsp sp sclk hp 0 sg13_lv_nmos w=50u l=0.13u as=24p ad=24p ps=100.96u pd=100.96u
XMsn sn sclk hn 0 sg13_lv_nmos w=50u l=0.13u as=24p ad=24p ps=100.96u pd=100.96u
Xinv sclkb sclk vdddb 0 sg13g2_inv_4
XMkp hp sclkb hp 0 sg13_lv_nmos w=25u l=0.13u as=12p ad=12p ps=50.96u pd=50.96u
XMkn hn sclkb hn 0 sg13_lv_nmos w=25u l=0.13u as=12p ad=12p ps=50.96u pd=50.96u
XChp hp 0 cap_cmim w=7.6u l=7.6u
XChn hn 0 cap_cmim w=7.6u l=7.6u

* Gm input gates at the sampler's tail and mirror voltages
Vgt gt 0 0.75
Vgd gd 0 0.4
XMgp gd hp gt vddd sg13_lv_pmos w=5u l=0.2u as=2.4p ad=2.4p ps=10.96u pd=10.96u
XMgn gd hn gt vddd sg13_lv_pmos w=5u l=0.2u as=2.4p ad=2.4p ps=10.96u pd=10.96u

* comparator under test and its load
Xc vddd 0 hp hn sclk sign comparator
Xld q sign vdddb 0 sg13g2_buf_1

.control
set num_threads=1
echo "comparator: operating point"
op
let sign_op = v(sign)/v(vddd)
* Test with if, because a comparison in let redirects the output to a file
let opok = 0
if length(v(vddd)) > 0
  let opok = 1
end
echo "op_converged = $&opok"
echo "sign_at_op = $&sign_op"

echo "comparator: transient, 2 mV decisions, an offset staircase and 0.25 mV decisions"
tran 2p 570n 0 10p

* decisions of the +2 mV and -2 mV cycles, read before the next hold edge
meas tran rail find v(vddd) at=1n
meas tran s1 find v(sign) at=17.5n
meas tran s2 find v(sign) at=25.5n
meas tran s3 find v(sign) at=33.5n
let pos = (s1 + s3) / 2 / rail
let neg = s2 / rail
echo "sign_at_plus_2mv = $&pos"
echo "sign_at_minus_2mv = $&neg"

* delay from the 50% point of the hold edge to the decision
meas tran te1 when v(sclk)=0.6 fall=2
meas tran td1 when v(sign)=0.6 rise=1 td=10n
meas tran te2 when v(sclk)=0.6 fall=3
meas tran td2 when v(sign)=0.6 fall=1 td=18n
meas tran tf when v(xc.fire)=0.6 rise=1 td=18n
let rise_ns = (td1 - te1) * 1e9
let fall_ns = (td2 - te2) * 1e9
let fire_ns = (tf - te2) * 1e9
echo "fire_ns = $&fire_ns"
echo "decision_rise_ns = $&rise_ns"
echo "decision_fall_ns = $&fall_ns"

* decision on +0.25 mV after -0.25 mV
meas tran te3 when v(sclk)=0.6 fall=71
meas tran td3 when v(sign)=0.6 rise=1 td=560n
let small_ns = (td3 - te3) * 1e9
echo "decision_small_ns = $&small_ns"

* kickback onto the held nodes in the -2 mV cycle: drift inside the Gm window, while the latch is still in reset, then the excursion up to the rising edge of sclk
let window_start = te2 + 0.3e-9
let window_end = te2 + 4e-9
set window_start = "$&window_start"
set window_end = "$&window_end"
let held = v(hp) - v(hn)
let common = (v(hp) + v(hn)) / 2
meas tran held_start find held at=$window_start
meas tran held_fire find held at=$&tf
meas tran common_fire find common at=$&tf
let window_drift_uv = (held_fire - held_start) * 1e6
echo "kick_window_uv = $&window_drift_uv"
let excursion = abs(held - held_fire)
meas tran kick_peak max excursion from=$&tf to=$window_end
meas tran common_peak max common from=$&tf to=$window_end
meas tran held_end find held at=$window_end
let kick_diff_mv = kick_peak * 1e3
let kick_common_mv = (common_peak - common_fire) * 1e3
let kick_left_mv = (held_end - held_fire) * 1e3
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_common_mv = $&kick_common_mv"
echo "kick_left_mv = $&kick_left_mv"

* systematic offset from the staircase, midway between the last step that reads 0 and the first that reads 1
meas tran tflip when v(sign)=0.6 rise=1 td=36n
let step = floor((tflip - 34e-9) / 8e-9)
let offset_sys_mv = -8 + 0.25 * step - 0.125
echo "offset_sys_mv = $&offset_sys_mv"
set offset_sys = "$&offset_sys_mv"

* supply current over the 2 mV cycles
meas tran ic avg i(vddd) from=10n to=34n
let current_ua = -ic * 1e6
echo "current_ua = $&current_ua"

* largest voltage across any two terminals of every thin-oxide device of the comparator
define mx(a, b) (a + b + abs(a - b)) / 2
define mn(a, b) (a + b - abs(a - b)) / 2
let lvmax = 0
set lvworst = none
let w = vecmax(mx(mx(v(xc.sa),v(sclk)),0) - mn(mn(v(xc.sa),v(sclk)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xma1"
end
let w = vecmax(mx(mx(v(xc.sa),v(sclk)),v(vddd)) - mn(mn(v(xc.sa),v(sclk)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xma2"
end
let w = vecmax(mx(mx(v(xc.late),v(xc.sb)),0) - mn(mn(v(xc.late),v(xc.sb)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmb1"
end
let w = vecmax(mx(mx(v(xc.late),v(xc.sb)),v(vddd)) - mn(mn(v(xc.late),v(xc.sb)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmb2"
end
let w = vecmax(mx(mx(v(xc.ea),v(xc.late)),0) - mn(mn(v(xc.ea),v(xc.late)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmc1"
end
let w = vecmax(mx(mx(v(xc.ea),v(xc.late)),v(vddd)) - mn(mn(v(xc.ea),v(xc.late)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmc2"
end
let w = vecmax(mx(mx(v(xc.fire),v(xc.late)),0) - mn(mn(v(xc.fire),v(xc.late)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmo1"
end
let w = vecmax(mx(mx(v(xc.fire),v(xc.eb)),0) - mn(mn(v(xc.fire),v(xc.eb)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmo2"
end
let w = vecmax(mx(mx(mx(v(xc.fire),v(xc.late)),v(xc.om)),v(vddd)) - mn(mn(mn(v(xc.fire),v(xc.late)),v(xc.om)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmo3"
end
let w = vecmax(mx(mx(v(xc.om),v(xc.eb)),v(vddd)) - mn(mn(v(xc.om),v(xc.eb)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmo4"
end
let w = vecmax(mx(mx(v(xc.rst),v(xc.fire)),0) - mn(mn(v(xc.rst),v(xc.fire)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmo5"
end
let w = vecmax(mx(mx(v(xc.rst),v(xc.fire)),v(vddd)) - mn(mn(v(xc.rst),v(xc.fire)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmo6"
end
let w = vecmax(mx(mx(v(xc.t),v(xc.rst)),v(vddd)) - mn(mn(v(xc.t),v(xc.rst)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmt"
end
let w = vecmax(mx(mx(mx(v(xc.a1),v(hp)),v(xc.t)),v(vddd)) - mn(mn(mn(v(xc.a1),v(hp)),v(xc.t)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xm1"
end
let w = vecmax(mx(mx(mx(v(xc.a2),v(hn)),v(xc.t)),v(vddd)) - mn(mn(mn(v(xc.a2),v(hn)),v(xc.t)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xm2"
end
let w = vecmax(mx(mx(mx(v(xc.o1),v(xc.o2)),v(xc.a1)),v(vddd)) - mn(mn(mn(v(xc.o1),v(xc.o2)),v(xc.a1)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xm3"
end
let w = vecmax(mx(mx(mx(v(xc.o2),v(xc.o1)),v(xc.a2)),v(vddd)) - mn(mn(mn(v(xc.o2),v(xc.o1)),v(xc.a2)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xm4"
end
let w = vecmax(mx(mx(v(xc.o1),v(xc.o2)),0) - mn(mn(v(xc.o1),v(xc.o2)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xm5"
end
let w = vecmax(mx(mx(v(xc.o2),v(xc.o1)),0) - mn(mn(v(xc.o2),v(xc.o1)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xm6"
end
let w = vecmax(mx(mx(v(xc.o1),v(xc.rst)),0) - mn(mn(v(xc.o1),v(xc.rst)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xr1"
end
let w = vecmax(mx(mx(v(xc.o2),v(xc.rst)),0) - mn(mn(v(xc.o2),v(xc.rst)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xr2"
end
let w = vecmax(mx(mx(v(xc.a1),v(xc.rst)),0) - mn(mn(v(xc.a1),v(xc.rst)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xr3"
end
let w = vecmax(mx(mx(v(xc.a2),v(xc.rst)),0) - mn(mn(v(xc.a2),v(xc.rst)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xr4"
end
let w = vecmax(mx(mx(v(xc.t),v(xc.rst)),0) - mn(mn(v(xc.t),v(xc.rst)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xr5"
end
let w = vecmax(mx(mx(v(xc.o1b),v(xc.o1)),0) - mn(mn(v(xc.o1b),v(xc.o1)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmi1"
end
let w = vecmax(mx(mx(v(xc.o1b),v(xc.o1)),v(vddd)) - mn(mn(v(xc.o1b),v(xc.o1)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmi2"
end
let w = vecmax(mx(mx(v(xc.o2b),v(xc.o2)),0) - mn(mn(v(xc.o2b),v(xc.o2)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmi3"
end
let w = vecmax(mx(mx(v(xc.o2b),v(xc.o2)),v(vddd)) - mn(mn(v(xc.o2b),v(xc.o2)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmi4"
end
let w = vecmax(mx(mx(v(xc.alive),v(xc.rst)),v(vddd)) - mn(mn(v(xc.alive),v(xc.rst)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmk1"
end
let w = vecmax(mx(mx(mx(v(xc.alive),v(vddd)),v(xc.kx)),0) - mn(mn(mn(v(xc.alive),v(vddd)),v(xc.kx)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmk2"
end
let w = vecmax(mx(mx(v(xc.kx),v(vddd)),0) - mn(mn(v(xc.kx),v(vddd)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmk3"
end
let w = vecmax(mx(mx(mx(v(sign),v(xc.o2b)),v(xc.sx)),0) - mn(mn(mn(v(sign),v(xc.o2b)),v(xc.sx)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xms1"
end
let w = vecmax(mx(mx(mx(v(xc.sx),v(xc.qb)),v(xc.sy)),0) - mn(mn(mn(v(xc.sx),v(xc.qb)),v(xc.sy)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xms2"
end
let w = vecmax(mx(mx(v(xc.sy),v(xc.alive)),0) - mn(mn(v(xc.sy),v(xc.alive)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xms5"
end
let w = vecmax(mx(mx(v(sign),v(xc.o2b)),v(vddd)) - mn(mn(v(sign),v(xc.o2b)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xms3"
end
let w = vecmax(mx(mx(v(sign),v(xc.qb)),v(vddd)) - mn(mn(v(sign),v(xc.qb)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xms4"
end
let w = vecmax(mx(mx(v(sign),v(xc.alive)),v(vddd)) - mn(mn(v(sign),v(xc.alive)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xms6"
end
let w = vecmax(mx(mx(mx(v(xc.qb),v(xc.o1b)),v(xc.qx)),0) - mn(mn(mn(v(xc.qb),v(xc.o1b)),v(xc.qx)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmq1"
end
let w = vecmax(mx(mx(v(xc.qx),v(sign)),0) - mn(mn(v(xc.qx),v(sign)),0))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmq2"
end
let w = vecmax(mx(mx(v(xc.qb),v(xc.o1b)),v(vddd)) - mn(mn(v(xc.qb),v(xc.o1b)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmq3"
end
let w = vecmax(mx(mx(v(xc.qb),v(sign)),v(vddd)) - mn(mn(v(xc.qb),v(sign)),v(vddd)))
if w > lvmax
  let lvmax = w
  set lvworst = "xc.xmq4"
end
echo "lv_max_v = $&lvmax"
echo "lv worst device: $lvworst"

* random offset from the kit's threshold mismatch: the input pair counts one for one, the latch pairs by the shift that a 10 mV threshold step gives
alter @n.xc.xm3.nsg13_lv_pmos[delvto] = 0.01
tran 2p 554n 0 10p
meas tran tflip3 when v(sign)=0.6 rise=1 td=36n
let sens3 = ((-8 + 0.25 * floor((tflip3 - 34e-9) / 8e-9) - 0.125) - $offset_sys) / 10
set sens3 = "$&sens3"
alter @n.xc.xm3.nsg13_lv_pmos[delvto] = 0
alter @n.xc.xm5.nsg13_lv_nmos[delvto] = 0.01
tran 2p 554n 0 10p
meas tran tflip5 when v(sign)=0.6 rise=1 td=36n
let sens5 = ((-8 + 0.25 * floor((tflip5 - 34e-9) / 8e-9) - 0.125) - $offset_sys) / 10
set sens5 = "$&sens5"
alter @n.xc.xm5.nsg13_lv_nmos[delvto] = 0
let sigma1 = 2.2 / sqrt(24 * 0.25)
let sigma3 = 2.2 / sqrt(12 * 0.13) * $sens3
let sigma5 = 3.9 / sqrt(8 * 0.13) * $sens5
let offset_sigma_mv = sqrt(2 * (sigma1^2 + sigma3^2 + sigma5^2))
let offset_3sigma_mv = 3 * offset_sigma_mv + abs($offset_sys)
echo "latch_pmos_sensitivity = $sens3"
echo "latch_nmos_sensitivity = $sens5"
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "offset_3sigma_mv = $&offset_3sigma_mv"
.endc
.end
