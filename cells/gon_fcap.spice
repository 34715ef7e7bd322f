.subckt gon_fcap D P OUT VDD VSS

* filter
XC1 D VSS cap_cmim w=29.79u l=29.79u                         ; resonant with 0.3 nH, band 1 raised 4%, less the drain bank's open residual
XCS D P cap_cmim w=22.39u l=22.39u                           ; series capacitor of the Norton section, band 1 raised 4%
XCP P VSS cap_cmim w=14.43u l=14.43u                         ; Norton section with the losses' correction, less the p bank's open residual
XC2 OUT VSS cap_cmim w=7.54u l=7.54u                         ; last shunt capacitor with the 0.2 pF pad, the wire and the inductor's end, band 1 raised 4%

* decoupling beside the driver: eight sites, each a mim over an sg13_hv mos capacitor, the fewest that hold
* bb_peak at ss_hot_bcs as the 20 mims before them did (decap sweep)
XCD1 VDD VSS cap_cmim w=75u l=75u                            ; 8.4 pF, the largest mim of the kit
XMD1 VSS VDD VSS VSS sg13_hv_nmos w=35.5u l=2u ng=1 m=62     ; 19.6 pF at 1.2 V: 2 rows of 31 fingers under a 76 um site, a ptap on both sides of each row (lu.b); one finger size with m, because the model's gate resistance is per instance and magic extracts each finger
XCD2 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
XMD2 VSS VDD VSS VSS sg13_hv_nmos w=35.5u l=2u ng=1 m=62     ; as XMD1
XCD3 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
XMD3 VSS VDD VSS VSS sg13_hv_nmos w=35.5u l=2u ng=1 m=62     ; as XMD1
XCD4 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
XMD4 VSS VDD VSS VSS sg13_hv_nmos w=35.5u l=2u ng=1 m=62     ; as XMD1
XCD5 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
XMD5 VSS VDD VSS VSS sg13_hv_nmos w=35.5u l=2u ng=1 m=62     ; as XMD1
XCD6 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
XMD6 VSS VDD VSS VSS sg13_hv_nmos w=35.5u l=2u ng=1 m=62     ; as XMD1
XCD7 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
XMD7 VSS VDD VSS VSS sg13_hv_nmos w=35.5u l=2u ng=1 m=62     ; as XMD1
XCD8 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
XMD8 VSS VDD VSS VSS sg13_hv_nmos w=35.5u l=2u ng=1 m=62     ; as XMD1
.ends gon_fcap
