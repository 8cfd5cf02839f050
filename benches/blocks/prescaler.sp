* prescaler block bench

* supplies, ramped for a power-up start
Vdda1 vdda1 0 pwl(0 0 1n {vdd})
Vdda2 vdda2 0 pwl(0 0 1n {vdd})
Vddd1 vddd1 0 pwl(0 0 1n {vddd})
Vddd2 vddd2 0 pwl(0 0 1n {vddd})
Vddl vddl 0 pwl(0 0 1n {vddd})

* bias currents through a PMOS mirror like the bias block
Ibr pg 0 pwl(0 0 1n 40u)
XPb0 pg pg vdda1 vdda1 sg13_hv_pmos w=4u l=2u m=2 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XPb1 ib1 pg vdda1 vdda1 sg13_hv_pmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XPb2 ib2 pg vdda1 vdda1 sg13_hv_pmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* ring buffer stand-in, sine through 300 Ohm
Vsp1 sp1 0 sin(1.5 0.25 2.5g)
Vsn1 sn1 0 sin(1.5 -0.25 2.5g)
Rsp1 sp1 ap1 300
Rsn1 sn1 an1 300
Vsp2 sp2 0 sin(1.5 0.25 3.85g)
Vsn2 sn2 0 sin(1.5 -0.25 3.85g)
Rsp2 sp2 ap2 300
Rsn2 sn2 an2 300

* modulus control from a kit buffer, 0 until 20 ns, then 1
Vmc mcs 0 pwl(0 0 20n 0 20.1n {vddd})
Xmb mc mcs vddl 0 sg13g2_buf_1

* blocks under test
X1 vdda1 vddd1 0 ap1 an1 mc ib1 pclk1 prescaler
X2 vdda2 vddd2 0 ap2 an2 mc ib2 pclk2 prescaler

* counter clock load, three flip-flops each
Xl11 l11 pclk1 l11 vddd1 vddd1 0 sg13g2_dfrbpq_1
Xl12 l12 pclk1 l12 vddd1 vddd1 0 sg13g2_dfrbpq_1
Xl13 l13 pclk1 l13 vddd1 vddd1 0 sg13g2_dfrbpq_1
Xl21 l21 pclk2 l21 vddd2 vddd2 0 sg13g2_dfrbpq_1
Xl22 l22 pclk2 l22 vddd2 vddd2 0 sg13g2_dfrbpq_1
Xl23 l23 pclk2 l23 vddd2 vddd2 0 sg13g2_dfrbpq_1

.control
set num_threads=1
echo "prescaler: transient, 2.5 and 3.85 GHz, mc 0 then 1"
tran 5p 36n uic

* divide ratio over four output cycles in each window
meas tran t0a trig v(pclk1) val=0.6 rise=1 td=14n targ v(pclk1) val=0.6 rise=5 td=14n
meas tran t1a trig v(pclk1) val=0.6 rise=1 td=25n targ v(pclk1) val=0.6 rise=5 td=25n
meas tran t0b trig v(pclk2) val=0.6 rise=1 td=14n targ v(pclk2) val=0.6 rise=5 td=14n
meas tran t1b trig v(pclk2) val=0.6 rise=1 td=25n targ v(pclk2) val=0.6 rise=5 td=25n
let r0a = t0a*2.5e9/4
let r1a = t1a*2.5e9/4
let r0b = t0b*3.85e9/4
let r1b = t1b*3.85e9/4
echo "ratio_mc0_2g50 = $&r0a"
echo "ratio_mc1_2g50 = $&r1a"
echo "ratio_mc0_3g85 = $&r0b"
echo "ratio_mc1_3g85 = $&r1b"

* supply currents at 3.85 GHz
meas tran ia avg i(vdda2) from=12n to=19n
meas tran id avg i(vddd2) from=12n to=19n
let ia_ma = -ia*1e3
let id_ma = -id*1e3
let it_ma = ia_ma + id_ma
echo "i_vdda_ma = $&ia_ma"
echo "i_vddd_ma = $&id_ma"
echo "i_total_ma = $&it_ma"

* swing and input load at 3.85 GHz
meas tran q2hi max v(x2.q2) from=12n to=19n
meas tran q2lo min v(x2.q2) from=12n to=19n
let swing = q2hi - q2lo
echo "swing_v = $&swing"
let iin = (v(sp2) - v(ap2))/300
meas tran iinrms rms iin from=12n to=19n
meas tran vinrms rms v(ap2) from=12n to=19n
meas tran vinavg avg v(ap2) from=12n to=19n
let cin = iinrms/(2*3.14159265*3.85e9*sqrt(vinrms^2 - vinavg^2))*1e15
echo "cin_ff = $&cin"
meas tran vib avg v(ib2) from=12n to=19n
echo "v_ib_pre = $&vib"
.endc
.end
