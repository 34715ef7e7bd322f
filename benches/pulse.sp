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

* bank switches: plates against the switch gate, and the plates' junctions
meas tran xd_rest find v(xbsw.xd) at=1n
meas tran xp_rest find v(xbsw.xp) at=1n
echo "bank_plate_rest_d_v = $&xd_rest"
echo "bank_plate_rest_p_v = $&xp_rest"
meas tran gate_max max v(xbsw.gate)
meas tran gate_min min v(xbsw.gate)
let gate_bounce_mv = (gate_max - gate_min)*1e3
echo "bank_gate_bounce_mv = $&gate_bounce_mv"
meas tran xd_max max v(xbsw.xd)
meas tran xp_max max v(xbsw.xp)
meas tran xd_min min v(xbsw.xd)
meas tran xp_min min v(xbsw.xp)
let dg_d = abs(v(xbsw.xd) - v(xbsw.gate))
let dg_p = abs(v(xbsw.xp) - v(xbsw.gate))
meas tran dg_d_max max dg_d
meas tran dg_p_max max dg_p
let bank_vds_max = max(max(xd_max, xp_max), -min(xd_min, xp_min))
let bank_vdg_max = max(dg_d_max, dg_p_max)
let bank_plate_min = min(xd_min, xp_min)
echo "bank_vds_max_v = $&bank_vds_max"
echo "bank_vdg_max_v = $&bank_vdg_max"
echo "bank_plate_min_v = $&bank_plate_min"
echo "bank_plate_max_v = $&bank_vds_max"

* supply at the macro's pin through the feed
meas tran vdd_low min v(vdd)
meas tran vdd_high max v(vdd)
let vdd_dip_mv = (vddc - vdd_low)*1e3
let vdd_ring_mv = (vdd_high - vddc)*1e3
echo "vdd_dip_mv = $&vdd_dip_mv"
echo "vdd_ring_mv = $&vdd_ring_mv"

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
