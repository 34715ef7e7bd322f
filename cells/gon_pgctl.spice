.subckt gon_pgctl CK GO EN ENB CKEND VDD VSS

* power-on clear, porn follows a rising vdd and then decays, a falling vdd pulls it under 0
XCRC VDD porn cap_cmim w=20u l=20u                          ; 0.6 pF timing capacitor
XMRC porn VDD VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1         ; decay, por ends about 0.7 us after a 1 us ramp at tt, 1.5 us at ss_cold
XMRIP porb porn VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1       ; weak, with a low threshold a part-charged porn still fires the clear
XMRIN porb porn VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1       ; strong against the pmos, long l keeps the slow-edge crowbar small
XMR2P POR porb VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1      ; as the first inverter
XMR2N POR porb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1      ; as the first inverter

* ck rising-edge detector
XMI1P ckb1 CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        ; small input load on the 100 ohm ck feed
XMI1N ckb1 CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      ; half the pmos for equal edges
XMI2P ckd2 ckb1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1     ; long l, the set pulse lasts about 0.5 ns, under ck's 1 ns least high time
XMI2N ckd2 ckb1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1     ; long l, as its pmos
XMI3P ckdl ckd2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1     ; long l; ckdl is ck delayed and inverted, and its rise after ck falls sets ck's least low time of 1.5 ns
XMI3N ckdl ckd2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1     ; long l, as its pmos

* set pulse = ck and ckdl
XMS1P setb CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        ; nand pull-up
XMS2P setb ckdl VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1      ; nand pull-up
XMS1N setb CK sn VSS sg13_lv_nmos w=1u l=0.13u ng=1         ; series pair at twice the unit nmos
XMS2N sn ckdl VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1        ; series pair
XMS3P set setb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1       ; drives the latch and the enable nor
XMS3N set setb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1       ; half the pmos

* reset-dominant latch, go = nor(ckend, por, gob) and gob = nor(set, go)
XMG1P gp1 CKEND VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1      ; three-high stack for go's rise
XMG2P gp2 POR gp1 VDD sg13_lv_pmos w=4u l=0.13u ng=1        ; stack
XMG3P GO gob gp2 VDD sg13_lv_pmos w=4u l=0.13u ng=1         ; stack; go drives the delay line's first stage
XMG1N GO CKEND VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     ; reset pull-down
XMG2N GO POR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1       ; power-on clear pull-down
XMG3N GO gob VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1       ; hold pull-down
XMB1P bp1 set VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1        ; two-high stack
XMB2P gob GO bp1 VDD sg13_lv_pmos w=2u l=0.13u ng=1         ; stack
XMB1N gob set VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1        ; set pull-down, fast
XMB2N gob GO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1       ; weak hold, so the latch powers up with go low

* enable, enr = not(ck and ckdl or go or ckend or por)
XME1P ep1 CK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1         ; parallel pair of the edge term
XME2P ep1 ckdl VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1       ; parallel pair of the edge term
XME3P ep2 GO ep1 VDD sg13_lv_pmos w=4u l=0.13u ng=1         ; stack, only its slow rise ends the pulse
XME4P ep3 CKEND ep2 VDD sg13_lv_pmos w=4u l=0.13u ng=1      ; stack
XME5P enr POR ep3 VDD sg13_lv_pmos w=4u l=0.13u ng=1        ; stack
XME1N enr CK en0 VSS sg13_lv_nmos w=4u l=0.13u ng=1         ; series pair, the edge pulls enr down one stage after ck
XME2N en0 ckdl VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1       ; series pair
XME3N enr GO VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1         ; go holds it once the edge term ends
XME4N enr CKEND VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; ckend holds it until the trailing edge is home
XME5N enr POR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1        ; power-on clear closes the switches

* switch-gate buffers, en to the footers and enb to the headers
XMN1P en1 enr VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1        ; fanout about 3
XMN1N en1 enr VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1        ; fanout about 3
XMN2P ENB en1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2        ; unused direction, pulls enb high at the end
XMN2N ENB en1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3       ; enb falls on the wake path into the header gates
XMN3P EN enr VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4        ; en rises on the wake path into the footer gates
XMN3N EN enr VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1         ; unused direction
.ends gon_pgctl
