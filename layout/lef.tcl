gds readonly true
gds read $env(GDS)
load $env(CELL)
lef write $env(LEF) -hide
quit -noprompt
