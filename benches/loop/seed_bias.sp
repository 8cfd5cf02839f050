Bias alone with the prescaler's bias diode as its load
* supplies
VA vdda 0 @VDD@
VD vddd 0 @VDDD@

* bias
@BIAS@
@DIODES@

.option @OPTIONS@

.control
set num_threads=1
tran 10p 20p
echo @NAME@_done
.endc
.end
