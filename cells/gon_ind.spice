.subckt gon_ind A B VSS l=1n
L1 A m {l}                                                  ; value from the instance
R1 m B {l*2*3.14159265*6.5e9/10}                            ; Q = 10 at 6.5 GHz
XCA A VSS cparasitic c=15f                                  ; winding to substrate, half at each end
XCB B VSS cparasitic c=15f                                  ; winding to substrate, half at each end
.ends gon_ind
