.subckt gon_bpf D P OUT VDD VSS

* first resonator, biases the drain at vdd
XL1 VDD D VSS gon_ind l=600p                                 ; with XL2 0.3 nH, raised from 0.25 for the energy of band 2 within the cascode's ratings (band-2 sweep)
XL2 VDD D VSS gon_ind l=600p                                 ; as XL1
XC1 D VSS cap_cmim w=29.79u l=29.79u                         ; resonant with 0.3 nH, band 1 raised 4%, less the drain bank's open residual

* coupling and shunt resonator
XCS D P cap_cmim w=22.39u l=22.39u                           ; series capacitor of the Norton section, band 1 raised 4%
XLP P VSS VSS gon_ind l=937p                                 ; 1.18 nH ideal, shortened to offset the Q = 10 losses
XCP P VSS cap_cmim w=14.43u l=14.43u                         ; Norton section with the losses' correction, less the p bank's open residual

* output section
XLS P OUT VSS gon_ind l=1090p                                ; series inductor of the Norton section toward the load
XC2 OUT VSS cap_cmim w=7.54u l=7.54u                         ; last shunt capacitor with the 0.2 pF pad, the wire and the inductor's end, band 1 raised 4%

* wire loads
XCWD D VSS cparasitic c=20f                                  ; driver to the inductors and XC1
XCWO OUT VSS cparasitic c=20f                                ; XC2 to the pad

* decoupling beside the driver, 168 pF, holds bb_peak and the ss_hot amplitude behind 1 ohm and 1 nH (decap sweep)
XCD1 VDD VSS cap_cmim w=75u l=75u                            ; 8.4 pF, the largest mim of the kit
XCD2 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
XCD3 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
XCD4 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
XCD5 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
XCD6 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
XCD7 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
XCD8 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
XCD9 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
XCD10 VDD VSS cap_cmim w=75u l=75u                           ; as XCD1
XCD11 VDD VSS cap_cmim w=75u l=75u                           ; as XCD1
XCD12 VDD VSS cap_cmim w=75u l=75u                           ; as XCD1
XCD13 VDD VSS cap_cmim w=75u l=75u                           ; as XCD1
XCD14 VDD VSS cap_cmim w=75u l=75u                           ; as XCD1
XCD15 VDD VSS cap_cmim w=75u l=75u                           ; as XCD1
XCD16 VDD VSS cap_cmim w=75u l=75u                           ; as XCD1
XCD17 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
XCD18 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
XCD19 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
XCD20 VDD VSS cap_cmim w=75u l=75u                            ; as XCD1
.ends gon_bpf
