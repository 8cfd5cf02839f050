* Ring buffer stand-in
.subckt ringbuf_behav VREG VSS ip in ib_rbuf ap an sp sn
Bap api VSS V = v(ip, VSS)
Ban ani VSS V = v(in, VSS)
Bsp spi VSS V = v(ip, VSS)
Bsn sni VSS V = v(in, VSS)
Rap api ap 100
Ran ani an 100
Rsp spi sp 100
Rsn sni sn 100
.ends
