Gonatra first pulse after a change of BAND
.include $ROOT/benches/macro_idle.spice
.param band=0 settle=1u

* the macro rests in the other band, BAND moves to {band} at 20 ns, and CK rises one settling time later
VBAND bandsrc 0 PWL(0 {(1-band)*vdd} 20n {(1-band)*vdd} 20.1n {band*vdd})
RBAND bandsrc band 100
VCK cksrc 0 DC 0 PWL(0 0 {20n+settle} 0 {20.1n+settle} {vdd})
.csparam start={20n+settle-1n}
.csparam before={20n+settle-0.5n}
.csparam stop={20n+settle+4n}

.control
set num_threads=1

* a 1 us record at the pulse bench's 2 ps bound would take hours, so the bound is 100 ps and the
* truncation-error control sets the steps through the pulse
tran 100p $&stop $&start 100p
meas tran plate_d find v(xbsw.xd) at=$&before
meas tran plate_p find v(xbsw.xp) at=$&before
echo "plate_d_v = $&plate_d"
echo "plate_p_v = $&plate_p"
set wr_singlescale
set wr_vecnames
wrdata bandchange.dat v(ck) v(out)
.endc
.end
