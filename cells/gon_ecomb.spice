.subckt gon_ecomb CKD BB VDDV VSSV VDD VSS

* a: three stages, falls on ckd's rise
XMA1P a1 CKD VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1        ; idle 1, small load on ckd
XMA1N a1 CKD VSSV VSS sg13_lv_nmos w=1.5u l=0.13u ng=1       ; leading edge through the footer
XMA2P a2 a1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2           ; full rail, 90 fF next would droop vddv
XMA2N a2 a1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1           ; fanout about 3
XMA3P A a2 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=7           ; a returns high before bn falls
XMA3N A a2 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4           ; fast fall into the 250 fF pull-up gate

* bn: six stages, rises tau after a falls
XMB1P b1 CKD VDD VDD sg13_lv_pmos w=2u l=0.18u ng=1          ; l of 0.18 sets tau, 1 um and more for width sigma
XMB1N b1 CKD VSSV VSS sg13_lv_nmos w=1.2u l=0.18u ng=1       ; as its pmos
XMB2P b2 b1 VDDV VDD sg13_lv_pmos w=2u l=0.18u ng=1          ; as b1
XMB2N b2 b1 VSS VSS sg13_lv_nmos w=1.2u l=0.18u ng=1         ; as b1
XMB3P b3 b2 VDD VDD sg13_lv_pmos w=2u l=0.18u ng=1           ; as b1
XMB3N b3 b2 VSSV VSS sg13_lv_nmos w=1.2u l=0.18u ng=1        ; as b1
XMB4P b4 b3 VDD VDD sg13_lv_pmos w=5.6u l=0.13u ng=2         ; full rail from here, fanout about 3
XMB4N b4 b3 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1         ; fanout about 3
XMB5P b5 b4 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4          ; fanout about 3
XMB5N b5 b4 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2          ; fanout about 3
XMB6P BN b5 VDD VDD sg13_lv_pmos w=48u l=0.13u ng=10         ; fast rise into the 330 fF gates that end the pulse
XMB6N BN b5 VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6          ; fanout about 2.5
XCW1 A VSS cparasitic c=10f                                  ; wire along the pull-up fingers, a and bn interleaved
XCW2 BN VSS cparasitic c=10f                                 ; wire, as a

* bb = nor(a, bn) on the full rails, high while a is low and bn still low
XMNPA np A VDD VDD sg13_lv_pmos w=150u l=0.13u ng=30         ; series pair, bb reaches vdd within the pulse at ss
XMNPB BB BN np VDD sg13_lv_pmos w=150u l=0.13u ng=30         ; series pair
XMNNA BB A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1            ; only holds bb low in idle
XMNNB BB BN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8          ; ends the pulse, 400 fF to 0 in about 30 ps
XCW3 BB VSS cparasitic c=15f                                 ; wire along the driver's gate fingers
.ends gon_ecomb
