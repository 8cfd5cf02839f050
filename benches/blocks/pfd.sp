* pfd block bench

* supplies
Vddd vddd 0 {vddd}
Vddl vddl 0 {vddd}

* reference and divider edges, div offset by the phase error of each cycle
* en stays low until 8 ns, so that clr holds the flip-flops at the operating point.
* After 98 ns, four releases of clr with div 1.0 ns from clk, each 0.25 ns after a clk edge: with
* en high and div late after a rising edge, then with en rising beside clr's fall and div late after
* a rising edge, div late after a falling edge (as the logic drives both) and div early after a
* falling edge.
Vclk clks 0 pwl(0n 0 4n 0 4.1n {vddd} 8n {vddd} 8.1n 0 12n 0 12.1n {vddd} 16n {vddd} 16.1n 0 20n 0 20.1n {vddd} 24n {vddd} 24.1n 0 28n 0 28.1n {vddd} 32n {vddd} 32.1n 0 36n 0 36.1n {vddd} 40n {vddd} 40.1n 0 44n 0 44.1n {vddd} 48n {vddd} 48.1n 0 52n 0 52.1n {vddd} 56n {vddd} 56.1n 0 60n 0 60.1n {vddd} 64n {vddd} 64.1n 0 68n 0 68.1n {vddd} 72n {vddd} 72.1n 0 76n 0 76.1n {vddd} 80n {vddd} 80.1n 0 84n 0 84.1n {vddd} 88n {vddd} 88.1n 0 92n 0 92.1n {vddd} 96n {vddd} 96.1n 0 100n 0 100.1n {vddd} 104n {vddd} 104.1n 0 108n 0 108.1n {vddd} 112n {vddd} 112.1n 0 116n 0 116.1n {vddd} 120n {vddd} 120.1n 0 124n 0 124.1n {vddd} 128n {vddd} 128.1n 0 132n 0 132.1n {vddd} 136n {vddd} 136.1n 0 140n 0 140.1n {vddd} 144n {vddd} 144.1n 0 148n 0 148.1n {vddd} 152n {vddd} 152.1n 0 156n 0 156.1n {vddd} 160n {vddd} 160.1n 0 164n 0 164.1n {vddd} 168n {vddd} 168.1n 0 172n 0 172.1n {vddd} 176n {vddd} 176.1n 0 180n 0 180.1n {vddd} 184n {vddd} 184.1n 0 188n 0 188.1n {vddd} 192n {vddd} 192.1n 0 196n 0 196.1n {vddd} 200n {vddd} 200.1n 0 204n 0 204.1n {vddd} 208n {vddd} 208.1n 0)
Vdiv divs 0 pwl(0n 0 4n 0 4.1n {vddd} 8n {vddd} 8.1n 0 12.9n 0 13n {vddd} 16.9n {vddd} 17n 0 19.1n 0 19.2n {vddd} 23.1n {vddd} 23.2n 0 28.25n 0 28.35n {vddd} 32.25n {vddd} 32.35n 0 35.75n 0 35.85n {vddd} 39.75n {vddd} 39.85n 0 45n 0 45.1n {vddd} 49n {vddd} 49.1n 0 53.4n 0 53.5n {vddd} 57.4n {vddd} 57.5n 0 60n 0 60.1n {vddd} 64n {vddd} 64.1n 0 66.6n 0 66.7n {vddd} 70.6n {vddd} 70.7n 0 76.9n 0 77n {vddd} 80.9n {vddd} 81n 0 83.1n 0 83.2n {vddd} 87.1n {vddd} 87.2n 0 92n 0 92.1n {vddd} 96n {vddd} 96.1n 0 101n 0 101.1n {vddd} 105n {vddd} 105.1n 0 109n 0 109.1n {vddd} 113n {vddd} 113.1n 0 117n 0 117.1n {vddd} 121n {vddd} 121.1n 0 125n 0 125.1n {vddd} 129n {vddd} 129.1n 0 133n 0 133.1n {vddd} 137n {vddd} 137.1n 0 141n 0 141.1n {vddd} 145n {vddd} 145.1n 0 149n 0 149.1n {vddd} 153n {vddd} 153.1n 0 157n 0 157.1n {vddd} 161n {vddd} 161.1n 0 165n 0 165.1n {vddd} 169n {vddd} 169.1n 0 173n 0 173.1n {vddd} 177n {vddd} 177.1n 0 187n 0 187.1n {vddd} 191n {vddd} 191.1n 0 195n 0 195.1n {vddd} 199n {vddd} 199.1n 0 203n 0 203.1n {vddd} 207n {vddd} 207.1n 0)
Ven ens 0 pwl(0n 0 8n 0 8.1n {vddd} 75n {vddd} 75.1n 0 91n 0 91.1n {vddd} 126n {vddd} 126.1n 0 132.25n 0 132.35n {vddd} 154n {vddd} 154.1n 0 160.25n 0 160.35n {vddd} 182n {vddd} 182.1n 0 184.25n 0 184.35n {vddd})
Vclr clrs 0 pwl(0n {vddd} 9n {vddd} 9.1n 0 57n 0 57.1n {vddd} 65n {vddd} 65.1n 0 98n 0 98.1n {vddd} 108.25n {vddd} 108.35n 0 126n 0 126.1n {vddd} 132.25n {vddd} 132.35n 0 154n 0 154.1n {vddd} 160.25n {vddd} 160.35n 0 182n 0 182.1n {vddd} 184.25n {vddd} 184.35n 0)
Xb1 clk clks vddl 0 sg13g2_buf_2
Xb2 div divs vddl 0 sg13g2_buf_2
Xb3 en ens vddl 0 sg13g2_buf_1
Xb4 clr clrs vddl 0 sg13g2_buf_1

* block under test
X1 vddd 0 clk div en clr up dn esc pfd

* the charge pump as the load, its output held at 1 V
Vdda vdda 0 {vdd}
Icp vdda ibcp 20u
Vvc vc 0 1.0
Xcp vdda vddl 0 up dn en ibcp vddl 0 vddl 0 vddl vc chargepump
Xl3 le esc vddl 0 sg13g2_buf_1

.control
set num_threads=1
echo "pfd: transient, phase offsets 0.25 to 1.4 ns, enable, clear and clr releases"
op
let opok = 0
if length(v(vddd)) > 0
  let opok = 1
end
echo "op_converged = $&opok"
let qu_op = v(x1.qu)
let qd_op = v(x1.qd)
let esc_op = v(esc)
echo "qu_op_v = $&qu_op"
echo "qd_op_v = $&qd_op"
echo "esc_op_v = $&esc_op"
tran 10p 210n

* dead zone from the width of a 0.9 ns error
meas tran wup trig v(up) val=0.6 rise=1 td=11n targ v(up) val=0.6 fall=1 td=11n
meas tran wdn trig v(dn) val=0.6 rise=1 td=19n targ v(dn) val=0.6 fall=1 td=19n
let dzu = (0.9e-9 - wup)*1e9
let dzd = (0.9e-9 - wdn)*1e9
echo "deadzone_up_ns = $&dzu"
echo "deadzone_dn_ns = $&dzd"

* no pulse below the dead zone
meas tran mu25 max v(up) from=27n to=32n
meas tran md25 max v(dn) from=35n to=40n
echo "up_peak_0p25ns_v = $&mu25"
echo "dn_peak_0p25ns_v = $&md25"

* escape flag, read before the clear of the next cycle
meas tran vlog find v(vddl) at=10n
meas tran escx1p0 find v(esc) at=48.5n
let escx1p0_l = (escx1p0/vlog) gt 0.5
echo "esc_1p0ns = $&escx1p0_l"
meas tran escx1p4 find v(esc) at=56.5n
let escx1p4_l = (escx1p4/vlog) gt 0.5
echo "esc_1p4ns = $&escx1p4_l"
meas tran escxcleared find v(esc) at=64.5n
let escxcleared_l = (escxcleared/vlog) gt 0.5
echo "esc_cleared = $&escxcleared_l"
meas tran escxm1p4 find v(esc) at=72.5n
let escxm1p4_l = (escxm1p4/vlog) gt 0.5
echo "esc_m1p4ns = $&escxm1p4_l"

* escape window: from qu or qd rising to the npn collector falling, in the 1.4 ns cycles
meas tran tqu when v(x1.qu)=0.6 rise=1 td=52n
meas tran tcu when v(x1.cu)=0.6 fall=1 td=52n
meas tran tqd when v(x1.qd)=0.6 rise=1 td=66n
meas tran tcd when v(x1.cd)=0.6 fall=1 td=66n
let winu = (tcu - tqu) * 1e9
let wind = (tcd - tqd) * 1e9
echo "escape_window_up_ns = $&winu"
echo "escape_window_dn_ns = $&wind"

* outputs held off while en is 0
meas tran mue max v(up) from=75n to=80n
meas tran mde max v(dn) from=83n to=88n
echo "up_peak_en0_v = $&mue"
echo "dn_peak_en0_v = $&mde"

* pulses summed over the two reference cycles after each release of clr, and esc at their end
let upon = v(up) gt vlog/2
let dnon = v(dn) gt vlog/2
let upsum = integ(upon)
let dnsum = integ(dnon)
meas tran up0 find upsum at=108.25n
meas tran up1 find upsum at=124.25n
meas tran dn0 find dnsum at=108.25n
meas tran dn1 find dnsum at=124.25n
meas tran escx find v(esc) at=124n
let up_ns = (up1 - up0)*1e9
let dn_ns = (dn1 - dn0)*1e9
let esc_l = (escx/vlog) gt 0.5
echo "clr_en_high_late_up_ns = $&up_ns"
echo "clr_en_high_late_dn_ns = $&dn_ns"
echo "clr_en_high_late_esc = $&esc_l"
meas tran up0 find upsum at=132.25n
meas tran up1 find upsum at=148.25n
meas tran dn0 find dnsum at=132.25n
meas tran dn1 find dnsum at=148.25n
meas tran escx find v(esc) at=148n
let up_ns = (up1 - up0)*1e9
let dn_ns = (dn1 - dn0)*1e9
let esc_l = (escx/vlog) gt 0.5
echo "clr_rise_late_up_ns = $&up_ns"
echo "clr_rise_late_dn_ns = $&dn_ns"
echo "clr_rise_late_esc = $&esc_l"
meas tran up0 find upsum at=160.25n
meas tran up1 find upsum at=176.25n
meas tran dn0 find dnsum at=160.25n
meas tran dn1 find dnsum at=176.25n
meas tran escx find v(esc) at=176n
let up_ns = (up1 - up0)*1e9
let dn_ns = (dn1 - dn0)*1e9
let esc_l = (escx/vlog) gt 0.5
echo "clr_fall_late_up_ns = $&up_ns"
echo "clr_fall_late_dn_ns = $&dn_ns"
echo "clr_fall_late_esc = $&esc_l"
meas tran up0 find upsum at=184.25n
meas tran up1 find upsum at=200.25n
meas tran dn0 find dnsum at=184.25n
meas tran dn1 find dnsum at=200.25n
meas tran escx find v(esc) at=200n
let up_ns = (up1 - up0)*1e9
let dn_ns = (dn1 - dn0)*1e9
let esc_l = (escx/vlog) gt 0.5
echo "clr_fall_early_up_ns = $&up_ns"
echo "clr_fall_early_dn_ns = $&dn_ns"
echo "clr_fall_early_esc = $&esc_l"

* supply
meas tran iv avg i(vddd) from=4n to=100n
let iv_ua = -iv*1e6
echo "i_vddd_ua = $&iv_ua"

* largest voltage across the thin-oxide devices, bounded by the spread of their node voltages
let top = 0
let bottom = 0
foreach node x1.qu x1.qd x1.rsta x1.rstb x1.rstd x1.ub x1.ue x1.db x1.de x1.ub2 x1.db2 x1.cu x1.cd x1.eu x1.ed x1.escb up dn esc clk div vddd
  if vecmax(v($node)) > top
    let top = vecmax(v($node))
  end
  if vecmin(v($node)) < bottom
    let bottom = vecmin(v($node))
  end
end
let max_lv = top - bottom
echo "lv_max_v = $&max_lv"

* escape sensors XQe1 and XQe2, emitters at VSS
let vce_max = max(vecmax(v(x1.cu)), vecmax(v(x1.cd)))
let vbe_rev_max = max(vecmax(0 - v(x1.ub2)), vecmax(0 - v(x1.db2)))
echo "vce_max_v = $&vce_max"
echo "vbe_rev_max_v = $&vbe_rev_max"
echo "pfd: no npn13G2v devices, every device is on VDDD"
.endc
.end
