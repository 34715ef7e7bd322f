v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_sym_def="* gon_top comes from cells/gon_top.spice"
}
V {}
S {}
E {}
L 4 -100 -20 -70 -20 {}
L 4 -100 20 -70 20 {}
L 4 70 0 100 0 {}
L 4 0 -80 0 -50 {}
L 4 0 50 0 80 {}
P 4 5 -70 -50 70 -50 70 50 -70 50 -70 -50 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CK dir=in sim_pinnumber=1}
B 5 -102.5 17.5 -97.5 22.5 {name=BAND dir=in sim_pinnumber=2}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out sim_pinnumber=3}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=4}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=5}
T {CK} -65 -26.25 0 0 0.2 0.2 {}
T {BAND} -65 13.75 0 0 0.2 0.2 {}
T {OUT} 65 -6.25 0 1 0.2 0.2 {}
T {VDD} 5 -46.25 0 0 0.2 0.2 {}
T {VSS} 5 33.75 0 0 0.2 0.2 {}
T {@symname} -35 -6.25 0 0 0.25 0.25 {}
T {@name} 75 -67.5 0 0 0.2 0.2 {}
