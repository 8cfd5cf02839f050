Ring in the preset band at one control voltage
* supplies
VA vdda 0 @VDD@
VD vddd 0 @VDDD@

* bias and regulator
@BIAS@
xreg vdda 0 vbg ib_reg vreg regulator

* control voltage and band through 1 kOhm
Vctl vctrl 0 @VCTRL@
@BANDS@

* oscillator with its loads: prescaler and output buffer inputs, sampler coupling
xvtoi vdda 0 vctrl ib_vtoi itune vtoi
xring vreg 0 itune ib_ptat b0 b1 b2 b3 b4 rop ron ring
xrbuf vreg 0 rop ron ib_rbuf ap an sp sn ringbuf
XCap ap 0 cap_cmim w=8.16u l=8.16u
XCan an 0 cap_cmim w=8.16u l=8.16u
XCsp sp 0 cap_cmim w=8.16u l=8.16u
XCsn sn 0 cap_cmim w=8.16u l=8.16u

* start-up kick of the ring
Ikick rop 0 pulse(0 300u 20p 10p 10p 60p)

.option noopiter

.control
set num_threads=1
save v(rop) v(ron)
tran 5p @TSTOP@ 0 @MAXSTEP@
let vd = v(rop) - v(ron)
meas tran ta when vd=0 rise=1 td=@FROM@
meas tran tb when vd=0 rise=16 td=@FROM@
meas tran hi max v(rop) from=@FROM@ to=@TO@
meas tran lo min v(rop) from=@FROM@ to=@TO@
echo @NAME@_done
.endc
.end
