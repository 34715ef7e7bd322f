Gonatra CK rising edge after a long high and a short low
.include $ROOT/benches/macro_idle.spice
.param band=0
VBAND bandsrc 0 {band*vdd}
RBAND bandsrc band 100
* CK's least low time as the datasheet states it; a second run takes 1 ns, outside the conditions
.param low=1.5n
* CK rises at 1 ns, stays high 9 ns, falls, and rises again after the low time (VDD/2 to VDD/2)
VCK cksrc 0 DC 0 PWL(0 0 1n 0 1.1n {vdd} 10n {vdd} 10.1n 0 {10n+low} 0 {10.1n+low} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each run starts from the idle balance; the second edge's pulse has rung down 6 ns after it
op
tran 2p 18n 0 10p
wrdata lowtime.dat v(ck) v(out) v(bb)

alterparam low=1n
reset
op
tran 2p 17n 0 10p
wrdata lowtime_1ns.dat v(ck) v(out) v(bb)
.endc
.end
