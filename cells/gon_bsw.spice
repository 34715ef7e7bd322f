.subckt gon_bsw BAND P OUT VDD VSS

* switch-gate drive, always on
XMI1P bandb BAND VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1      ; small load on the band input
XMI1N bandb BAND VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; half the pmos
XMI2P gate bandb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1      ; drives the bank switches' gates
XMI2N gate bandb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; half the pmos

* bank at p
XCBP P xp cap_cmim w=20u l=20u                               ; band-2 capacitance at p
XMSP xp gate VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8         ; bank switch
XMBP VDD bandb xp VSS sg13_lv_nmos w=0.15u l=1u ng=1          ; plate bias, a follower that band turns off

* bank at out
XCBO OUT xo cap_cmim w=13u l=13u                             ; band-2 capacitance at out
XMSO xo gate VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4         ; bank switch
XMBO VDD bandb xo VSS sg13_lv_nmos w=0.15u l=1u ng=1          ; plate bias, as at p
.ends gon_bsw
