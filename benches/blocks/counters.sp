* counters block bench, prescaler and counters from 3.0375 GHz

* supplies, ramped for a power-up start
Vdda vdda 0 pwl(0 0 1n {vdd})
Vddp vddp 0 pwl(0 0 1n {vddd})
Vddc vddc 0 pwl(0 0 1n {vddd})
Vddl vddl 0 pwl(0 0 1n {vddd})

* prescaler bias through a PMOS mirror like the bias block
Ibr pg 0 20u
XPb0 pg pg vdda vdda sg13_hv_pmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XPb1 ib pg vdda vdda sg13_hv_pmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* ring buffer stand-in, sine through 300 Ohm
Vsp sp 0 sin(1.5 0.25 3.0375g)
Vsn sn 0 sin(1.5 -0.25 3.0375g)
Rsp sp ap 300
Rsn sn an 300

* reset and ratio from kit buffers, ratio steps near the middle of a divider period as REF falls in lock
Vrst rsts 0 pwl(0 0 10n 0 10.1n {vddd})
Xrb rst_n rsts vddl 0 sg13g2_buf_1
Vn0 ns0 0 pwl(0.00n 0 26.13n 0 26.23n {vddd} 32.88n {vddd} 32.98n 0 39.96n 0 40.06n {vddd} 47.37n {vddd} 47.47n 0 55.10n 0 55.20n {vddd} 63.17n {vddd} 63.27n 0 71.56n 0 71.66n {vddd} 80.29n {vddd} 80.39n 0 89.34n 0 89.44n {vddd})
Xnb0 n0 ns0 vddl 0 sg13g2_buf_1
Vn1 ns1 0 pwl(0.00n 0 32.88n 0 32.98n {vddd} 47.37n {vddd} 47.47n 0 63.17n 0 63.27n {vddd} 80.29n {vddd} 80.39n 0)
Xnb1 n1 ns1 vddl 0 sg13g2_buf_1
Vn2 ns2 0 pwl(0.00n {vddd} 47.37n {vddd} 47.47n 0 80.29n 0 80.39n {vddd})
Xnb2 n2 ns2 vddl 0 sg13g2_buf_1
Vn3 ns3 0 pwl(0.00n 0 47.37n 0 47.47n {vddd})
Xnb3 n3 ns3 vddl 0 sg13g2_buf_1
Vn4 ns4 0 pwl(0.00n {vddd})
Xnb4 n4 ns4 vddl 0 sg13g2_buf_1

* blocks under test
Xp vdda vddp 0 ap an mc ib pclk prescaler
Xc vddc 0 pclk n0 n1 n2 n3 n4 rst_n div mc counters

* PFD input load on div
Xdl dq div vddl vddl vddl 0 sg13g2_dfrbpq_1

.control
set num_threads=1
echo "counters: transient, ratios 20 to 29 at 3.0375 GHz"
tran 12p 115n uic

* ring cycles in the first whole divider period that starts 1.5 ns after each ratio change
meas tran tp0 trig v(div) val=0.6 rise=1 td=21.84n targ v(div) val=0.6 rise=2 td=21.84n
let r0 = tp0*3.0375e9
echo "ratio_20 = $&r0"
meas tran tp1 trig v(div) val=0.6 rise=1 td=27.63n targ v(div) val=0.6 rise=2 td=27.63n
let r1 = tp1*3.0375e9
echo "ratio_21 = $&r1"
meas tran tp2 trig v(div) val=0.6 rise=1 td=34.38n targ v(div) val=0.6 rise=2 td=34.38n
let r2 = tp2*3.0375e9
echo "ratio_22 = $&r2"
meas tran tp3 trig v(div) val=0.6 rise=1 td=41.46n targ v(div) val=0.6 rise=2 td=41.46n
let r3 = tp3*3.0375e9
echo "ratio_23 = $&r3"
meas tran tp4 trig v(div) val=0.6 rise=1 td=48.87n targ v(div) val=0.6 rise=2 td=48.87n
let r4 = tp4*3.0375e9
echo "ratio_24 = $&r4"
meas tran tp5 trig v(div) val=0.6 rise=1 td=56.60n targ v(div) val=0.6 rise=2 td=56.60n
let r5 = tp5*3.0375e9
echo "ratio_25 = $&r5"
meas tran tp6 trig v(div) val=0.6 rise=1 td=64.67n targ v(div) val=0.6 rise=2 td=64.67n
let r6 = tp6*3.0375e9
echo "ratio_26 = $&r6"
meas tran tp7 trig v(div) val=0.6 rise=1 td=73.06n targ v(div) val=0.6 rise=2 td=73.06n
let r7 = tp7*3.0375e9
echo "ratio_27 = $&r7"
meas tran tp8 trig v(div) val=0.6 rise=1 td=81.79n targ v(div) val=0.6 rise=2 td=81.79n
let r8 = tp8*3.0375e9
echo "ratio_28 = $&r8"
meas tran tp9 trig v(div) val=0.6 rise=1 td=90.84n targ v(div) val=0.6 rise=2 td=90.84n
let r9 = tp9*3.0375e9
echo "ratio_29 = $&r9"

* counter supply
let pwr = -i(vddc)*v(vddc)
meas tran ic avg i(vddc) from=20n to=100n
meas tran pc avg pwr from=20n to=100n
let ic_ua = -ic*1e6
let pc_mw = pc*1e3
echo "i_counters_ua = $&ic_ua"
echo "p_counters_mw = $&pc_mw"
.endc
.end
