Gonatra power-up, a power cycle, then the first ck edge
.include $ROOT/cells/gon_core.spice
.include $ROOT/cells/gon_pgctl.spice
.include $ROOT/cells/gon_psw.spice
.include $ROOT/cells/gon_dline.spice
.include $ROOT/cells/gon_ecomb.spice
.include $ROOT/cells/gon_cdrv.spice
.include $ROOT/cells/gon_ind.spice
.include $ROOT/cells/gon_fcap.spice
.include $ROOT/cells/gon_bpf.spice
.include $ROOT/cells/gon_bsw.spice
.param ramp=1u cycle=0 band=0
.csparam vddc={vdd}

* supply ramps from 0 with ck low; with cycle=1 it drops 3 us later (1 us down, 5 us off, 1 us up)
* the first edge comes 2 us after the last ramp
VSUP ramped 0 PWL(0 0 {ramp} {vdd})
VDIP sup ramped PWL(0 0 {ramp+3u} 0 {ramp+4u} {-cycle*vdd} {ramp+9u} {-cycle*vdd} {ramp+10u} 0)
RSUP sup bond 1
LSUP bond vdd 1n
VCK cksrc 0 PWL(0 0 {ramp+2u+cycle*10u} 0 {ramp+2u+cycle*10u+100p} {vdd})
RCK cksrc ck 100
XCORE ck d bb vdd 0 gon_core
XBPF d p out vdd 0 gon_bpf
XBSW band d p vdd 0 gon_bsw
VBAND bandsrc 0 {band*vdd}
RBAND bandsrc band 100
CPAD out 0 0.2p
RANT out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 10p 3.006u 0 1n
wrdata startup_fast.dat v(ck) v(out) v(bb)

* the power-on clear still holds at the end of the ramp
meas tran por_ramp find v(xcore.xpgctl.por) at=1u
let por_held_fast = por_ramp/vddc
echo "por_held_fast = $&por_held_fast"

alterparam ramp=1m
reset
tran 10p 1.002006m 0 100n
wrdata startup_slow.dat v(ck) v(out) v(bb)

alterparam ramp=1u
alterparam cycle=1
reset
tran 10p 13.006u 0 1n
wrdata startup_cycle.dat v(ck) v(out) v(bb)
meas tran por_cycle find v(xcore.xpgctl.por) at=11u
let por_held_cycle = por_cycle/vddc
echo "por_held_cycle = $&por_held_cycle"
.endc
.end
