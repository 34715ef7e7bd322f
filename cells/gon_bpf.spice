.subckt gon_bpf D P OUT VDD VSS

* first resonator, biases the drain at vdd
XL1 VDD D VSS gon_ind l=600p                                 ; with XL2 0.3 nH, raised from 0.25 for the energy of band 2 within the cascode's ratings (band-2 sweep)
XL2 VDD D VSS gon_ind l=600p                                 ; as XL1

* coupling and shunt resonator
XLP P VSS VSS gon_ind l=937p                                 ; 1.18 nH ideal, shortened to offset the Q = 10 losses

* output section
XLS P OUT VSS gon_ind l=1090p                                ; series inductor of the Norton section toward the load

* capacitors and decoupling, the drawn leaf
Xfcap D P OUT VDD VSS gon_fcap

* wires between the drawn cells and the inductors, from the floorplan
XCWD D VSS cparasitic c=32f                                  ; 152 um trunk and five branches of TopMetal2, 8 um wide for 120 mA
XCWO OUT VSS cparasitic c=38f                                ; 362 um trunk of TopMetal2 along the inductors to the pad, and two branches

.ends gon_bpf
