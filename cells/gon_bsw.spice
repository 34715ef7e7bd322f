.subckt gon_bsw BAND D P VDD VSS

* switch-gate drive, always on
XMI1P bandb BAND VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1      ; small load on the band input
XMI1N bandb BAND VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; half the pmos
XMI2P gate bandb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1      ; 0.6 pF of switch gates in about 1 ns, band is static
XMI2N gate bandb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; half the pmos

* bank at d
XCBD D xd cap_cmim w=19.95u l=19.95u                         ; 0.6 pF of band 2 at the drain (band-2 sweep)
XMSD xd gate VSS VSS sg13_lv_nmos w=387u l=0.13u ng=78       ; open residual 0.3 of the bank, q about 40 at 5 GHz, ss_hot
XMBD VDD bandb xd VSS sg13_hv_nmos w=0.15u l=1u ng=1          ; plate bias about 0.5 V, a follower that band turns off

* bank at p
XCBP P xp cap_cmim w=17.27u l=17.27u                         ; 0.45 pF of band 2 at p (band-2 sweep)
XMSP xp gate VSS VSS sg13_lv_nmos w=226u l=0.13u ng=46       ; open residual 0.25 of the bank
XMBP VDD bandb xp VSS sg13_hv_nmos w=0.15u l=1u ng=1          ; plate bias, as at d
.ends gon_bsw
