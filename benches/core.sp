Gonatra core with its filter load, four-edge train
.include $ROOT/cells/gon_core.spice
.include $ROOT/cells/gon_ind.spice
.include $ROOT/cells/gon_bpf.spice

VSUP sup 0 {vdd}
RSUP sup bond 1
LSUP bond vdd 1n
RCK cksrc ck 100
XCORE ck d bb vdd 0 gon_core
XBPF d out vdd 0 gon_bpf
CPAD out 0 0.2p
RANT out 0 50
.nodeset v(xcore.go)=0 v(xcore.xpgctl.gob)={vdd} v(xcore.xpgctl.porn)=0

* two edges 10 ns apart with 1 ns high, then two 200 ns apart with 150 ns high
VCK cksrc 0 DC 0 PWL(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0
+ 11n 0 11.1n {vdd} 12n {vdd} 12.1n 0
+ 211n 0 211.1n {vdd} 361n {vdd} 361.1n 0
+ 411n 0 411.1n {vdd} 561n {vdd} 561.1n 0)

.control
set num_threads=1
op
tran 2p 566n 0 20p
set wr_singlescale
set wr_vecnames
wrdata core.dat v(ck) v(out) v(bb)
.endc
.end
