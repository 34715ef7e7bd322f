* gaussian-modulated pulse after one ck edge, written by wrdata in both layouts
.param amplitude=0.5 sigma=110p carrier=6.2g centre=2.3n
vck ck 0 pwl(0 0 1n 0 1.1n 1.2 3n 1.2 3.1n 0)
bout out 0 v = amplitude*exp(-0.5*((time-centre)/sigma)^2)*cos(2*pi*carrier*(time-centre))
rload out 0 50
.tran 1p 7n 0 1p
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata single.txt v(ck) v(out)
unset wr_singlescale
wrdata paired.txt v(ck) v(out)
.endc
.end
