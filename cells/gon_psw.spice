.subckt gon_psw EN ENB VDDV VSSV VDD VSS

* headers, four devices along the vddv rail
XMH1 VDDV ENB VDD VDD sg13_hv_pmos w=40u l=0.45u ng=2       ; 160 um in all, about 100 ohm on
XMH2 VDDV ENB VDD VDD sg13_hv_pmos w=40u l=0.45u ng=2       ; as xmh1
XMH3 VDDV ENB VDD VDD sg13_hv_pmos w=40u l=0.45u ng=2       ; as xmh1
XMH4 VDDV ENB VDD VDD sg13_hv_pmos w=40u l=0.45u ng=2       ; as xmh1

* footers, two devices along the vssv rail
XMF1 VSSV EN VSS VSS sg13_hv_nmos w=30u l=0.45u ng=2        ; 60 um in all, about 80 ohm on
XMF2 VSSV EN VSS VSS sg13_hv_nmos w=30u l=0.45u ng=2        ; as xmf1

* keepers, bound the idle drift of the gated rails to their own weak leakage
XMK1 VDDV VSS VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1       ; weak, sets vddv near vdd in idle where the gated stages leak femtoamperes
XMK2 VSSV VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1       ; as xmk1 for vssv

* rail decoupling
XCD1 VDDV VSS cap_cmim w=20u l=20u                          ; 0.6 pF holds vddv through the gated edge stages
XCD2 VDD VSSV cap_cmim w=20u l=20u                          ; 0.6 pF holds vssv through the edge stages
.ends gon_psw
