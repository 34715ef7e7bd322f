* macro, supply feed and antenna
.include $ROOT/cells/gon_core.spice
.include $ROOT/cells/gon_top.spice
VSUP sup 0 {vdd}
RSUP sup bond 1
LSUP bond vdd 1n
RCK cksrc ck 100
XDUT ck out vdd 0 gon_top
CPAD out 0 0.2p
RANT out 0 50

* idle balance: latch cleared, power-on clear run out, switches open
.nodeset v(xdut.xcore.go)=0 v(xdut.xcore.xpgctl.gob)={vdd} v(xdut.xcore.xpgctl.porn)=0
.csparam vddc={vdd}
