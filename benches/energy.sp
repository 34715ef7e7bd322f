Gonatra dynamic energy per pulse
.include $ROOT/benches/macro_idle.spice
.param band=0
VBAND bandsrc 0 {band*vdd}
RBAND bandsrc band 100
VCK cksrc 0 DC 0 PWL(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0)

.control
set num_threads=1
op
let p0 = -vddc*i(vsup)
set p0 = $&p0

* supply energy in a fixed 20 ns window through one pulse, less the idle power
tran 2p 20n 0 5p
let psup = -vddc*i(vsup)
meas tran e_window integ psup from=0 to=20n
let eac_pj = (e_window - $p0*20n)*1e12
echo "eac_pj = $&eac_pj"
.endc
.end
