* Dead-zone phase-frequency detector

.subckt pfd VDDD VSS clk div en clr up dn esc

* edge flip-flops
Xfu qu qun clk VDDD rstb VDDD VSS sg13g2_dfrbp_1
Xfd qd qdn div VDDD rstb VDDD VSS sg13g2_dfrbp_1

* delayed reset
Xr1 rsta qu qd VDDD VSS sg13g2_nand2_1
Xr2 rstb rsta VDDD VSS sg13g2_dlygate4sd1_1 $ widens the reset pulse, the kit flip-flops need it

* dead-zone delay of up
Xu1 ua qu VDDD VSS sg13g2_inv_2
XRu1 ua ub VSS rppd w=0.5u l=38u $ 20 kOhm
XCu1 ub VSS cap_cmim w=1.75u l=1.75u $ 4.6 fF, 0.43 ns with the flip-flop and inverters
Xu2 qud ub VDDD VSS sg13g2_inv_1

* escape delay of up
Xu3 uc qud VDDD VSS sg13g2_inv_2
XRu2 uc ue VSS rppd w=0.5u l=38u
XCu2 ue VSS cap_cmim w=4.6u l=4.6u $ 32 fF puts the escape between 1.0 and 1.4 ns at typical
Xu4 que ue VDDD VSS sg13g2_inv_1

* dead-zone delay of dn
Xd1 da qd VDDD VSS sg13g2_inv_2
XRd1 da db VSS rppd w=0.5u l=38u
XCd1 db VSS cap_cmim w=1.75u l=1.75u
Xd2 qdd db VDDD VSS sg13g2_inv_1

* escape delay of dn
Xd3 dc qdd VDDD VSS sg13g2_inv_2
XRd2 dc de VSS rppd w=0.5u l=38u
XCd2 de VSS cap_cmim w=4.6u l=4.6u
Xd4 qde de VDDD VSS sg13g2_inv_1

* gated pump outputs
Xgu up en qu qdn qud VDDD VSS sg13g2_and4_1
Xgd dn en qd qun qdd VDDD VSS sg13g2_and4_1

* sticky escape flag
Xe1 eun qu qdn que VDDD VSS sg13g2_nand3_1
Xe2 edn qd qun qde VDDD VSS sg13g2_nand3_1
Xe3 eck eun edn VDDD VSS sg13g2_nand2_1
Xe4 clrn clr VDDD VSS sg13g2_inv_1
Xfe esc eck VDDD clrn VDDD VSS sg13g2_dfrbpq_1

* wire loads
Cw1 up VSS 5f
Cw2 dn VSS 5f
Cw3 esc VSS 5f

.ends pfd
