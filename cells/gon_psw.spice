.subckt gon_psw EN ENB VDDV VSSV VDD VSS

* headers, four devices along the vddv rail
XMH1 VDDV ENB VDD VDD sg13_hv_pmos w=40u l=0.45u ng=2       ; 160 um in all, about 100 ohm on
XMH2 VDDV ENB VDD VDD sg13_hv_pmos w=40u l=0.45u ng=2       ; as xmh1
XMH3 VDDV ENB VDD VDD sg13_hv_pmos w=40u l=0.45u ng=2       ; as xmh1
XMH4 VDDV ENB VDD VDD sg13_hv_pmos w=40u l=0.45u ng=2       ; as xmh1

* footers, two devices along the vssv rail
XMF1 VSSV EN VSS VSS sg13_hv_nmos w=30u l=0.45u ng=2        ; 60 um in all, about 80 ohm on
XMF2 VSSV EN VSS VSS sg13_hv_nmos w=30u l=0.45u ng=2        ; as xmf1

* keepers, return the gated rails from the switches' turn-off charge within 10 ns
XMK1 VDDV VSS VDD VDD sg13_hv_pmos w=2.1u l=0.4u ng=7      ; 12 kohm at ss_cold (24.8 kohm um), fingers of 0.3 um fit the room over the headers
XMK2 VSSV VDD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1       ; 7.5 kohm at ss_cold (7.5 kohm um), vssv carries less charge than vddv

* rail decoupling
XCD1 VDDV VSS cap_cmim w=20u l=20u                          ; 0.6 pF holds vddv through the gated edge stages
XCD2 VDD VSSV cap_cmim w=20u l=20u                          ; 0.6 pF holds vssv through the edge stages
.ends gon_psw
