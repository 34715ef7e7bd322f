Gonatra four-edge pulse train
.include $ROOT/cells/gon_core.spice
.include $ROOT/cells/gon_top.spice

* supply, ck source and antenna
VSUP sup 0 {vdd}
RSUP sup vdd 1
VCK cksrc 0 DC 0 PWL(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0
+ 11n 0 11.1n {vdd} 12n {vdd} 12.1n 0
+ 211n 0 211.1n {vdd} 361n {vdd} 361.1n 0
+ 411n 0 411.1n {vdd} 561n {vdd} 561.1n 0)
RCK cksrc ck 100
XDUT ck out vdd 0 gon_top
CPAD out 0 0.2p
RANT out 0 50

* idle balance: latch cleared, power-on clear run out, switches open
.nodeset v(xdut.xcore.go)=0 v(xdut.xcore.xpgctl.gob)={vdd} v(xdut.xcore.xpgctl.porc)={vdd}

.control
set num_threads=1
op
tran 2p 566n 0 20p
set wr_singlescale
set wr_vecnames
wrdata train.dat v(ck) v(out) v(xdut.bb)
.endc
.end
