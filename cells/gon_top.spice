.subckt gon_top CK OUT VDD VSS
Xcore CK D BB VDD VSS gon_core
Xbpf D OUT VDD VSS gon_bpf
.ends gon_top
