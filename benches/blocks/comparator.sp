comparator block bench

* Supplies
Vddd vddd 0 {vddd}
Vdddb vdddb 0 {vddd}

* Sampling clock from a CMOS driver, hold edge at 2 ns in every 8 ns cycle
Vclk clksrc 0 PULSE(0 {vddd} 1.97n 60p 60p 3.94n 8n)
Rclk clksrc clkin 50
Xdrv sclk clkin vdddb 0 sg13g2_inv_8

* Input of +2 mV in odd cycles and -2 mV in even cycles, changed while tracking
Vcm cm 0 0.1
Vd dp cm PWL(0 1m 7n 1m 7.1n -1m 15n -1m 15.1n 1m 23n 1m 23.1n -1m 31n -1m 31.1n 1m 39n 1m 39.1n -1m)
Vdn cm dn PWL(0 1m 7n 1m 7.1n -1m 15n -1m 15.1n 1m 23n 1m 23.1n -1m 31n -1m 31.1n 1m 39n 1m 39.1n -1m)
Rsp dp sp 300
Rsn dn sn 300

* Track-and-hold source with switches of the sampler size
XMsp sp sclk hp 0 sg13_lv_nmos w=16u l=0.13u as=7.68p ad=7.68p ps=32.96u pd=32.96u
XMsn sn sclk hn 0 sg13_lv_nmos w=16u l=0.13u as=7.68p ad=7.68p ps=32.96u pd=32.96u
XChp hp 0 cap_cmim w=4u l=4u
XChn hn 0 cap_cmim w=4u l=4u

* Comparator under test and its load
Xc vddd 0 hp hn sclk sign comparator
Xld q sign vdddb 0 sg13g2_buf_1

.tran 2p 42n 0 10p

.control
set num_threads=1
run

* Decisions, read 5.5 ns after each hold edge
meas tran s1 find v(sign) at=15.5n
meas tran s2 find v(sign) at=23.5n
meas tran s3 find v(sign) at=31.5n
meas tran s4 find v(sign) at=39.5n
meas tran rail find v(vddd) at=1n
let pos = (s2 + s4) / 2 / rail
let neg = (s1 + s3) / 2 / rail
echo "sign_at_plus_2mv = $&pos"
echo "sign_at_minus_2mv = $&neg"

* Delay from the hold edge to the decision
meas tran te1 when v(sclk)=0.6 fall=3
meas tran td1 when v(sign)=0.6 rise=1 td=18n
meas tran te2 when v(sclk)=0.6 fall=4
meas tran td2 when v(sign)=0.6 fall=1 td=26n
let rise_ns = (td1 - te1) * 1e9
let fall_ns = (td2 - te2) * 1e9
echo "decision_rise_ns = $&rise_ns"
echo "decision_fall_ns = $&fall_ns"

* Supply current
meas tran ic avg i(vddd) from=10n to=42n
let current_ua = -ic * 1e6
echo "current_ua = $&current_ua"
.endc
.end
