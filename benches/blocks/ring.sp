ring, vtoi and ring buffer on a fixed supply
.param vreg=1.8

* Supplies and bias
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREG vreg 0 {vreg}
Xbias vdda 0 vbg vpre ib_reg ib_vtoi ib_ptat ib_rbuf ib_ref ib_dtc ib_gm ib_pre ib_cp ib_out bias

* Terminate the bias outputs of absent blocks in their own diodes
XQreg ib_reg ib_reg 0 0 npn13G2 Nx=1
XQref ib_ref ib_ref 0 0 npn13G2 Nx=1
XQdtc ib_dtc ib_dtc 0 0 npn13G2 Nx=1
XQgm ib_gm ib_gm 0 0 npn13G2 Nx=1
XQpre ib_pre ib_pre 0 0 npn13G2 Nx=1
XQcp ib_cp ib_cp 0 0 npn13G2 Nx=1
XQout ib_out ib_out 0 0 npn13G2 Nx=1

* Control voltage and band 12 through a 2 kOhm source
Vctl vctrl 0 1.0
Vc0 i0 0 0
Vc1 i1 0 0
Vc2 i2 0 {vddd}
Vc3 i3 0 {vddd}
Vc4 i4 0 0
XRc0 i0 b0 0 rppd w=0.5u l=3.6u
XRc1 i1 b1 0 rppd w=0.5u l=3.6u
XRc2 i2 b2 0 rppd w=0.5u l=3.6u
XRc3 i3 b3 0 rppd w=0.5u l=3.6u
XRc4 i4 b4 0 rppd w=0.5u l=3.6u

* Oscillator
* The 0 V source only reads itune
Xvtoi vdda 0 vctrl ib_vtoi itune vtoi
Vitune itune itune_in 0
Xring vreg 0 itune_in ib_ptat b0 b1 b2 b3 b4 op on ring
Xbuf vreg 0 op on ib_rbuf ap an sp sn ringbuf

* Ring buffer loads, 100 fF a side on each branch
XCap ap 0 cap_cmim w=8.16u l=8.16u
XCan an 0 cap_cmim w=8.16u l=8.16u
XCsp sp 0 cap_cmim w=8.16u l=8.16u
XCsn sn 0 cap_cmim w=8.16u l=8.16u

* Start-up kick
Ikick op 0 pulse(0 300u 20p 10p 10p 60p)

* Start the operating point with gmin stepping, because plain Newton never converges on these blocks
.option noopiter
.control
set num_threads=1

* Transfer of vtoi
dc vctl 0.4 1.6 0.2
let itune_ua = 1e6*i(vitune)
let vsweep = v(vctrl)
echo vtoi_table vctrl_v itune_ua
let k = 0
while k < 7
  let vk = vsweep[k]
  let ik = itune_ua[k]
  echo vtoi_table $&vk $&ik
  let k = k + 1
end
let ilow = itune_ua[0]
let ihigh = itune_ua[6]
echo itune_low_ua = $&ilow
echo itune_high_ua = $&ihigh
destroy all

* Nominal point, band 12 at 1.0 V
tran 7p 4.5n
let vd = v(op) - v(on)
meas tran tper trig vd val=0 rise=1 td=2n targ vd val=0 rise=5 td=2n
meas tran rmax max v(op) from=2n to=4.5n
meas tran rmin min v(op) from=2n to=4.5n
meas tran amax max v(ap) from=2n to=4.5n
meas tran amin min v(ap) from=2n to=4.5n
meas tran bmax max v(sp) from=2n to=4.5n
meas tran bmin min v(sp) from=2n to=4.5n
meas tran acm avg v(ap) from=2n to=4.5n
meas tran bcm avg v(sp) from=2n to=4.5n
meas tran ireg avg i(VREG) from=2n to=4.5n
meas tran idda avg i(VDDA) from=2n to=4.5n
let f_ghz = 4e-9/tper
let amp_ring_mv = 1000*(rmax - rmin)
let amp_a_mv = 1000*(amax - amin)
let amp_b_mv = 1000*(bmax - bmin)
let vreg_ma = -1000*ireg
let vdda_ma = -1000*idda
echo f_ghz = $&f_ghz
echo amp_ring_mv = $&amp_ring_mv
echo amp_a_mv = $&amp_a_mv
echo amp_b_mv = $&amp_b_mv
echo cm_a_v = $&acm
echo cm_b_v = $&bcm
echo vreg_ma = $&vreg_ma
echo vdda_ma = $&vdda_ma

* Largest voltage on the thin-oxide devices of ring and ring buffer, all sources at VSS
let lvmax = vecmax(v(b0))
foreach node itune_in ib_ptat ib_rbuf xring.dh xbuf.dh b1 b2 b3 b4
  let lvnode = vecmax(v($node))
  if lvnode > lvmax
    let lvmax = lvnode
  end
end
foreach out o1p o1n o2p o2n op on
  foreach bit 0 1 2 3 4
    let lvnode = vecmax(abs(v(xring.x$out$bit)))
    if lvnode > lvmax
      let lvmax = lvnode
    end
  end
end
echo max_lv_v = $&lvmax
set fnom = "$&f_ghz"
destroy all

* Supply sensitivity, VREG 50 mV up
alter vreg = 1.85
tran 7p 4.5n
let vd = v(op) - v(on)
meas tran tper trig vd val=0 rise=1 td=2n targ vd val=0 rise=5 td=2n
let fsup = 4e-9/tper
let ksup_mhz_per_v = 1000*(fsup - $fnom)/0.05
echo ksup_mhz_per_v = $&ksup_mhz_per_v
destroy all
alter vreg = 1.8

* Drift at a fixed band and control, -40 C to 125 C
option temp = -40
tran 7p 4.5n
let vd = v(op) - v(on)
meas tran tper trig vd val=0 rise=1 td=2n targ vd val=0 rise=5 td=2n
let fcold = 4e-9/tper
set fcold = "$&fcold"
destroy all
option temp = 125
tran 7p 4.5n
let vd = v(op) - v(on)
meas tran tper trig vd val=0 rise=1 td=2n targ vd val=0 rise=5 td=2n
let fhot = 4e-9/tper
let drift_ppm_per_k = 1e6*(fhot - $fcold)/($fnom*165)
echo f_cold_ghz = $fcold
echo f_hot_ghz = $&fhot
echo drift_ppm_per_k = $&drift_ppm_per_k
destroy all
.endc
.end
