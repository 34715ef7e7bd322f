Gonatra idle power by block, schematic core
.include $ROOT/cells/gon_pgctl.spice
.include $ROOT/cells/gon_psw.spice
.include $ROOT/cells/gon_dline.spice
.include $ROOT/cells/gon_ecomb.spice
.include $ROOT/cells/gon_cdrv.spice

* gon_core's blocks, each supply pin through its own ammeter
VSUP vdd 0 {vdd}
VCK ck 0 0
Xpgctl ck go en enb ckend vdd_pgctl 0 gon_pgctl
Xpsw en enb vddv vssv vdd_psw 0 gon_psw
Xdline go ckd ckend vddv_dline vssv vdd_dline 0 gon_dline
Xecomb ckd bb vddv_ecomb vssv vdd_ecomb 0 gon_ecomb
Xcdrv bb d vdd_cdrv 0 gon_cdrv
VPGCTL vdd vdd_pgctl 0
VPSW vdd vdd_psw 0
VDLINE vdd vdd_dline 0
VDLINEV vddv vddv_dline 0
VECOMB vdd vdd_ecomb 0
VECOMBV vddv vddv_ecomb 0
VCDRV vdd vdd_cdrv 0

* the filter's first resonator holds the driver's drain at vdd
VDRAIN vdd d 0

* latch cleared, power-on clear run out, switches open
.nodeset v(go)=0 v(xpgctl.gob)={vdd} v(xpgctl.porn)=0
.csparam vddc={vdd}

.control
set num_threads=1
op

* current into the gated rails is charged to the stage that draws it
let p0_ecomb_uw = vddc*(i(vecomb) + i(vecombv))*1e6
let p0_cdrv_uw = vddc*(i(vcdrv) + i(vdrain))*1e6
let p0_pgctl_uw = vddc*i(vpgctl)*1e6
let p0_psw_uw = vddc*(i(vpsw) - i(vdlinev) - i(vecombv))*1e6
let p0_dline_uw = vddc*(i(vdline) + i(vdlinev))*1e6
let p0_core_uw = -vddc*i(vsup)*1e6
echo "p0_ecomb_uw = $&p0_ecomb_uw"
echo "p0_cdrv_uw = $&p0_cdrv_uw"
echo "p0_pgctl_uw = $&p0_pgctl_uw"
echo "p0_psw_uw = $&p0_psw_uw"
echo "p0_dline_uw = $&p0_dline_uw"
echo "p0_core_uw = $&p0_core_uw"
print v(vddv) v(vssv) v(en) v(enb) v(go)
.endc
.end
