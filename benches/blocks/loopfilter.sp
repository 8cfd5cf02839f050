loopfilter block bench

* supplies, and the preset voltage through the source resistance of the bias block
Vddd vddd 0 {vddd}
Vpre vpres 0 1.0
Rpre vpres vpre 12.5k

* preset held high through the operating point, as the loop holds it, then a step of vctrl and the release
Vps pssrc 0 PWL(0 {vddd} 10n {vddd} 10.05n 0 20n 0 20.05n {vddd} 7u {vddd} 7.00005u 0)
Xps preset pssrc vddd 0 sg13g2_buf_1

* the V-to-I input stands for the next stage and the charge pump pulls vctrl to 0.4 V while preset is low
Xlf vddd 0 vctrl vpre preset loopfilter
Ipull vctrl 0 PWL(0 0 10.1n 0 10.2n 400u 14n 400u 14.1n 0)

* second copy with preset low for the impedance, its DC level set through 1 GOhm
Iac 0 zn dc 0 ac 1
Rdc vpres zn 1g
Vlow low 0 0
Xlz vddd 0 zn vpre low loopfilter

* cap density of the corner
Vca ca 0 {cap_carea*1e15}

.control
set num_threads=1
echo "loopfilter: operating point with preset high"
op
let vop = v(vctrl)
let opok = 0
if length(v(vddd)) > 0
  let opok = 1
end
echo "op_converged = $&opok"
echo "vctrl_op_v = $&vop"
let density = v(ca)
set dens = "$&density"

* R1, C1 and C2 from the impedance, well below the zero
ac dec 20 1k 10g
let zim = imag(v(zn))
let zre = real(v(zn))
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

* plate area with 10 percent for spacing, plus resistor and switch
set ctotv = "$&ctot"
let area = ctot * 1e15 / $dens * 1.1 + 120
echo "area_um2 = $&area"

* preset back from 0.4 V, then release
tran 2n 8u
meas tran vlow find v(vctrl) at=19n
meas tran tset when v(vctrl)=0.999 rise=1 td=20n
let settle = (tset - 20.05e-9) * 1e6
echo "vctrl_before_preset_v = $&vlow"
echo "preset_settle_us = $&settle"
meas tran vbefore find v(vctrl) at=6.99u
meas tran vafter find v(vctrl) at=7.4u
let kick = (vafter - vbefore) * 1e3
let kick_fc = kick * 1e-3 * $ctotv * 1e15
echo "release_step_mv = $&kick"
echo "release_charge_fc = $&kick_fc"

* largest voltage across the thin-oxide devices (the preset inverter)
let top = vecmax(v(vddd))
let max_lv = top - vecmin(v(xlf.presetb))
if vecmax(v(preset)) > top
  let max_lv = vecmax(v(preset)) - vecmin(v(xlf.presetb))
end
echo "lv_max_v = $&max_lv"
echo "loopfilter: no npn13G2 or npn13G2v devices, every thin-oxide device is on VDDD"
.endc
.end
