Gonatra four-edge pulse train
.include $ROOT/benches/macro_idle.spice
.param band=0
VBAND bandsrc 0 {band*vdd}
RBAND bandsrc band 100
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
wrdata train.dat v(ck) v(out) v(bb)
.endc
.end
