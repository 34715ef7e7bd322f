v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {gon_top.sym} 0 0 0 0 {name=X1}
C {devices/lab_pin.sym} -100 -20 0 0 {name=p1 lab=ck_in}
C {devices/lab_pin.sym} -100 20 0 0 {name=p2 lab=band_sel}
C {devices/lab_pin.sym} 100 0 0 1 {name=p3 lab=rf_out}
C {devices/lab_pin.sym} 0 -80 1 1 {name=p4 lab=vdd_a}
C {devices/lab_pin.sym} 0 80 3 1 {name=p5 lab=vss_a}
