Gonatra power-up, then the first ck edge
.include $ROOT/cells/gon_core.spice
.include $ROOT/cells/gon_top.spice
.param ramp=1u

* supply ramps from 0 with ck low; the first edge comes 2 us after the ramp
VSUP sup 0 PWL(0 0 {ramp} {vdd})
RSUP sup bond 1
LSUP bond vdd 1n
VCK cksrc 0 PWL(0 0 {ramp+2u} 0 {ramp+2u+100p} {vdd})
RCK cksrc ck 100
XDUT ck out vdd 0 gon_top
CPAD out 0 0.2p
RANT out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 10p 3.006u 0 1n
wrdata startup_fast.dat v(ck) v(out) v(xdut.bb)

alterparam ramp=1m
reset
tran 10p 1.002006m 0 500n
wrdata startup_slow.dat v(ck) v(out) v(xdut.bb)
.endc
.end
