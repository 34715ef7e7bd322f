.subckt gon_cdrv BB D VDD VSS
XM1 X BB VSS VSS sg13_lv_nmos w=370u l=0.13u ng=74          ; 60 mA and 0.45 pJ at ss_hot with tau = 60 ps; narrower than XM2 to spare the taper
XM2 D VDD X VSS sg13_lv_nmos w=560u l=0.13u ng=112          ; cascode, keeps vds under 2.0 V and vgd under 1.65 V at ff_hot; its width costs no gate load
.ends gon_cdrv
