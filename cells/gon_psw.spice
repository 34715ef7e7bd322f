.subckt gon_psw EN ENB VDDV VSSV VDD VSS

* headers, four devices along the vddv rail
XMH1 VDDV ENB VDD VDD sg13_hv_pmos w=40u l=0.45u ng=8       ; 160 um in all, about 100 ohm on
XMH2 VDDV ENB VDD VDD sg13_hv_pmos w=40u l=0.45u ng=8       ; as xmh1
XMH3 VDDV ENB VDD VDD sg13_hv_pmos w=40u l=0.45u ng=8       ; as xmh1
XMH4 VDDV ENB VDD VDD sg13_hv_pmos w=40u l=0.45u ng=8       ; as xmh1

* footers, two devices along the vssv rail
XMF1 VSSV EN VSS VSS sg13_hv_nmos w=30u l=0.45u ng=6        ; 60 um in all, about 80 ohm on
XMF2 VSSV EN VSS VSS sg13_hv_nmos w=30u l=0.45u ng=6        ; as xmf1

* rail decoupling
XCD1 VDDV VSS cap_cmim w=20u l=20u                          ; 0.6 pF holds vddv through the gated edge stages
XCD2 VDD VSSV cap_cmim w=20u l=20u                          ; 0.6 pF holds vssv through the edge stages

* estimated wire loads until drawn
XCW1 VDDV VSS cparasitic c=60f                               ; rail along the gated stages
XCW2 VSSV VSS cparasitic c=60f                               ; rail along the gated stages
.ends gon_psw
