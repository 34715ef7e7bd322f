* macro, supply feed and antenna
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
VSUP sup 0 {vdd}
RSUP sup bond 1
LSUP bond vdd 1n
RCK cksrc ck 100
XCORE ck dpin bb vdd 0 gon_core
* ammeter of the driver's drain current, for the model
VDRAIN d dpin 0
XBPF d p out vdd 0 gon_bpf
* band banks; each deck drives band
XBSW band d p vdd 0 gon_bsw
CPAD out 0 0.2p
RANT out 0 50

* idle balance: latch cleared, power-on clear run out, switches open
.nodeset v(xcore.go)=0 v(xcore.xpgctl.gob)={vdd} v(xcore.xpgctl.porn)=0
.csparam vddc={vdd}
