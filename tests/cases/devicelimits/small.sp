* Device limits known-answer deck
.lib models.lib devices
.include cell.spice

* HBTs
* VCE of XQa peaks at 1.75 V mid-run, and XQb sees its emitter 2.0 V above its collector.
Vca ca 0 pwl(0 0.5 1n 2.05 2n 0.8)
Vea ea 0 0.3
Vba ba 0 0.9
XQa ca ba ea 0 npn13G2 Nx=1
Vcb cb 0 0.4
Veb eb 0 pwl(0 0.4 1n 2.4 2n 0.4)
XQb cb ba eb 0 npn13G2 Nx=1
Vcv cv 0 pwl(0 1.0 0.5n 2.35 2n 1.0)
XQv cv ba 0 0 npn13G2v Nx=1

* Thin-oxide devices
* The chain's input dips to -0.45 V while its rail sits at 1.2 V, so the largest pair is 1.65 V
* gate to source of Xch.Xi1.XP0, in the negative direction.
Vdd vdd 0 1.2
Vin in 0 pwl(0 0 1.5n -0.45 2n 0)
Vout out 0 0.6
Xch out in vdd 0 chain
XMs d1 in 0 0 sg13_lv_nmos w=1u l=0.13u
Vd1 d1 0 pwl(0 0 1n 1.1 2n 0)

* High-voltage device, outside every class
XMh vdd in 0 0 sg13_hv_nmos w=1u l=0.45u

.control
tran 10p 2n
set devicelimits_plots = ( $curplot )
source small.cir
.endc
.end
