loopfilter block bench

* Supplies, and the preset voltage through the source resistance of the bias block
Vddd vddd 0 {vddd}
Vpre vpres 0 1.0
Rpre vpres vpre 12.5k
Vps pssrc 0 PWL(0 0 10n 0 10.05n {vddd} 7u {vddd} 7.00005u 0)
Xps preset pssrc vddd 0 sg13g2_buf_1

* Filter under test, driven by a current for the ac run
Iac 0 vctrl dc 0 ac 1
Xlf vddd 0 vctrl vpre preset loopfilter

* Cap density of the corner
Vca ca 0 {cap_carea*1e15}

.ic v(vctrl)=0.4 v(xlf.mid)=0.4

.control
set num_threads=1

* Extract R1, C1 and C2 from the impedance, well below the zero
op
let density = v(ca)
set dens = "$&density"
ac dec 20 1k 10g
let zim = imag(v(vctrl))
let zre = real(v(vctrl))
meas ac zlo find zim at=30k
meas ac rlo find zre at=30k
meas ac zhi find zim at=1g
let ctot = -1 / (2 * pi * 30e3 * zlo)
let c2 = -1 / (2 * pi * 1e9 * zhi)
let c1 = ctot - c2
let r1 = rlo * (ctot / c1)^2
let fz = 1 / (2 * pi * r1 * c1) / 1e6
let fp = ctot / (2 * pi * r1 * c1 * c2) / 1e6
let c1_pf = c1 * 1e12
let c2_pf = c2 * 1e12
let r1_kohm = r1 / 1e3
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "r1_kohm = $&r1_kohm"
echo "zero_mhz = $&fz"
echo "pole_mhz = $&fp"

* Plate area with 10 percent for spacing, plus resistor and switch
set ctotv = "$&ctot"
let area = ctot * 1e15 / $dens * 1.1 + 120
echo "area_um2 = $&area"

* Preset from 0.4 V, then release
tran 2n 8u uic
meas tran tset when v(vctrl)=0.999 rise=1
let settle = (tset - 10.05e-9) * 1e6
echo "preset_settle_us = $&settle"
meas tran vbefore find v(vctrl) at=6.99u
meas tran vafter find v(vctrl) at=7.4u
let kick = (vafter - vbefore) * 1e3
let kick_fc = kick * 1e-3 * $ctotv * 1e15
echo "release_step_mv = $&kick"
echo "release_charge_fc = $&kick_fc"
.endc
.end
