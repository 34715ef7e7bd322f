Gonatra filter transimpedance from the drain to the antenna
.include $ROOT/cells/gon_ind.spice
.include $ROOT/cells/gon_fcap.spice
.include $ROOT/cells/gon_bpf.spice
.include $ROOT/cells/gon_bsw.spice
.param band=0
VSUP sup 0 {vdd}
RSUP sup bond 1
LSUP bond vdd 1n
XBPF d p out vdd 0 gon_bpf
XBSW band d p vdd 0 gon_bsw
VBAND bandsrc 0 {band*vdd}
RBAND bandsrc band 100
.csparam bandc={band}
CPAD out 0 0.2p
RANT out 0 50

* unit current into the drain node: v(out) is z21 in ohms
IDRAIN 0 d DC 0 AC 1

.control
set num_threads=1
echo "band = $&bandc"
op
ac lin 2000 10meg 20g
set wr_singlescale
set wr_vecnames
wrdata filter.dat v(out)
.endc
.end
