Gonatra single pulse from the idle balance
.include $ROOT/benches/macro_idle.spice
.param band=0
VBAND bandsrc 0 {band*vdd}
RBAND bandsrc band 100
.csparam bandc={band}
VCK cksrc 0 DC 0 PWL(0 0 1n 0 1.1n {vdd})

.control
set num_threads=1
echo "band = $&bandc"
op
let p0_uw = -vddc*i(vsup)*1e6
echo "idle_uw = $&p0_uw"

tran 1p 5n 0 2p
let half = vddc/2
meas tran bb_rise when v(bb)=$&half rise=1
meas tran bb_fall when v(bb)=$&half fall=1
meas tran bb_peak max v(bb)
* ratings of the cascoded driver's two devices: drain-source and drain-gate
let x = v(xcore.xcdrv.x)
let vds_cascode = v(d) - x
let vdg_cascode = v(d) - v(vdd)
let vdg_switch = x - v(bb)
meas tran vds_c max vds_cascode
meas tran vds_s max x
meas tran vdg_c max vdg_cascode
meas tran vdg_s max vdg_switch
meas tran vd_node max v(d)
let vd_max = max(vds_c, vds_s)
let vdg_max = max(vdg_c, vdg_s)
let bb_ps = (bb_fall - bb_rise)*1e12
echo "bb_ps = $&bb_ps"
let bb_peak_rel = bb_peak/vddc
echo "bb_peak_v = $&bb_peak"
echo "bb_peak_rel = $&bb_peak_rel"
echo "vd_max_v = $&vd_max"
echo "vd_node_v = $&vd_node"
echo "vdg_max_v = $&vdg_max"

* rail margin: ckd's rise after both gated rails last stood outside 5% of their rails
let up = 0.95*vddc
let down = 0.05*vddc
meas tran ck_rise when v(ck)=$&half rise=1
meas tran ckd_rise when v(xcore.ckd)=$&half rise=1
let outside = (v(xcore.vddv) lt up) or (v(xcore.vssv) gt down)
let late = time*outside*(time lt ckd_rise)
let rails_ok = vecmax(late)
let rail_margin_ps = (ckd_rise - max(rails_ok, ck_rise))*1e12
echo "rail_margin_ps = $&rail_margin_ps"

set wr_singlescale
set wr_vecnames
wrdata pulse.dat v(ck) v(out) i(vdrain) v(bb) v(xcore.en) v(xcore.vddv) v(xcore.vssv) v(xcore.ckd)
.endc
.end
