.subckt gon_top CK BAND OUT VDD VSS
Xcore CK D BB VDD VSS gon_core
Xbpf D P OUT VDD VSS gon_bpf
Xbsw BAND D P VDD VSS gon_bsw
.ends gon_top
