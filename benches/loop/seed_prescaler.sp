Prescaler alone with a balanced clock at the ring buffer's common mode
VA vdda 0 @VDD@
VD vddd 0 @VDDD@
Vclk ap 0 @CLOCK@
Vclkn an 0 @CLOCK@
Vmc mc 0 @MC@
Vib ib_pre 0 @IBPRE@
Vrst rst_n 0 0
xpre vdda vddd 0 ap an mc rst_n ib_pre pclk prescaler

.option @OPTIONS@

.control
set num_threads=1
tran 10p 20p
echo @NAME@_done
.endc
.end
