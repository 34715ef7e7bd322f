Gonatra baseband width, one mismatch sample
.include $ROOT/cells/gon_core.spice

* the core with its filter load, one ck edge
VSUP sup 0 {vdd}
RSUP sup bond 1
LSUP bond vdd 1n
VCK cksrc 0 DC 0 PWL(0 0 0.5n 0 0.6n {vdd})
RCK cksrc ck 100
XCORE ck d bb vdd 0 gon_core
XBPF d out vdd 0 gon_bpf
CPAD out 0 0.2p
RANT out 0 50

.nodeset v(xcore.go)=0 v(xcore.xpgctl.gob)={vdd} v(xcore.xpgctl.porn)=0
.csparam vddc={vdd}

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
