.subckt gon_bsw BAND D P VDD VSS

* switch-gate drive, always on
XMI1P bandb BAND VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1      ; small load on the band input
XMI1N bandb BAND VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; half the pmos
XMI2P gate bandb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2      ; holds the gates high in band 2
XMI2N gate bandb VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4     ; holds the gates low in band 1, 40 ps with the gate capacitance, against the plates' swing
XCG gate VSS cap_cmim w=26u l=26u                           ; 1 pF against the switches' 0.2 pF of drain overlap

* bank at d
XCBD D xd cap_cmim w=19.95u l=19.95u                         ; 0.6 pF of band 2 at the drain (band-2 sweep)
XMSD xd gate VSS VSS sg13_lv_nmos w=387u l=0.13u ng=78       ; open residual 0.3 of the bank, q about 40 at 5 GHz, ss_hot
XMBD VDD bandb xd VSS sg13_hv_nmos w=0.5u l=0.5u ng=1         ; plate bias, a follower that band turns off
XMDD xd xd VSS VSS sg13_hv_nmos w=0.15u l=2u ng=1            ; against the follower, 0.44 to 0.66 V over the corners, and 20 pA at ss_cold so the plate has a dc path

* bank at p
XCBP P xp cap_cmim w=17.27u l=17.27u                         ; 0.45 pF of band 2 at p (band-2 sweep)
XMSP xp gate VSS VSS sg13_lv_nmos w=226u l=0.13u ng=46       ; open residual 0.25 of the bank
XMBP VDD bandb xp VSS sg13_hv_nmos w=0.5u l=0.5u ng=1         ; plate bias, as at d
XMDP xp xp VSS VSS sg13_hv_nmos w=0.15u l=2u ng=1            ; as at d
.ends gon_bsw
