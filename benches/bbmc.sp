Gonatra baseband width, one mismatch sample
.include $ROOT/benches/macro_idle.spice
.param band=0
VBAND bandsrc 0 {band*vdd}
RBAND bandsrc band 100
VCK cksrc 0 DC 0 PWL(0 0 0.5n 0 0.6n {vdd})

.control
set num_threads=1
op
tran 1p 2n 0 2p
let half = vddc/2
meas tran bb_rise when v(bb)=$&half rise=1
meas tran bb_fall when v(bb)=$&half fall=1
let width_ps = (bb_fall - bb_rise)*1e12
echo "width_ps = $&width_ps"
.endc
.end
