Gonatra standby power and switch release
.include $ROOT/benches/macro_idle.spice
.param band=0
VBAND bandsrc 0 {band*vdd}
RBAND bandsrc band 100
VCK cksrc 0 DC 0 PWL(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0)

.control
set num_threads=1

* idle balance with ck low, then with ck high
op
let p_low = -vddc*i(vsup)*1e6
set p_low = $&p_low
alter vck dc=$&vddc
op
let p_high = -vddc*i(vsup)*1e6
set p_high = $&p_high
alter vck dc=0

* one pulse, then 1 us of hold with ck low
tran 10p 1.002u 0 0.5n
meas tran i_hold avg i(vsup) from=0.902u to=1.002u
meas tran en_end find v(xcore.en) at=1.002u

* gated rails from 10 ns after the switches open to the end of the hold
let en_half = vddc/2
meas tran t_open when v(xcore.en)=$&en_half fall=1
let t_settled = t_open + 10n
let vddv_error = abs(v(xcore.vddv) - v(vdd))
let vssv_error = abs(v(xcore.vssv))
meas tran vddv_off max vddv_error from=$&t_settled to=1.002u
meas tran vssv_off max vssv_error from=$&t_settled to=1.002u
let vddv_off_mv = vddv_off*1e3
let vssv_off_mv = vssv_off*1e3
let p_hold = -vddc*i_hold*1e6
let p0_uw = max(max($p_low, $p_high), p_hold)
echo "p0_ck_low_uw = $p_low"
echo "p0_ck_high_uw = $p_high"
echo "p0_hold_uw = $&p_hold"
echo "p0_uw = $&p0_uw"
echo "en_v = $&en_end"
echo "vddv_off_mv = $&vddv_off_mv"
echo "vssv_off_mv = $&vssv_off_mv"
.endc
.end
