.subckt gon_ecomb CKD BB VDDV VSSV VDD VSS

* a: three stages, falls on ckd's rise
XMA1P a1 CKD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2          ; idle 1, wide for width sigma
XMA1N a1 CKD VSSV VSS sg13_lv_nmos w=5u l=0.13u ng=1         ; leading edge through the footer
XMA2P a2 a1 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4          ; full rail, 220 fF next would droop vddv
XMA2N a2 a1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2          ; fanout about 4
XMA3P A a2 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=15          ; a returns high before bn falls
XMA3N A a2 VSS VSS sg13_lv_nmos w=45u l=0.13u ng=9           ; fast fall into the 680 fF pull-up gate

* bn: six stages, rises tau after a falls
XMB1P b1 CKD VDD VDD sg13_lv_pmos w=6u l=0.16u ng=2          ; l sets tau, width and length for width sigma
XMB1N b1 CKD VSSV VSS sg13_lv_nmos w=3.6u l=0.16u ng=1       ; as its pmos
XMB2P b2 b1 VDDV VDD sg13_lv_pmos w=6u l=0.16u ng=2          ; as b1
XMB2N b2 b1 VSS VSS sg13_lv_nmos w=3.6u l=0.16u ng=1         ; as b1
XMB3P b3 b2 VDD VDD sg13_lv_pmos w=6u l=0.16u ng=2          ; as b1, fanout 2 into b4
XMB3N b3 b2 VSSV VSS sg13_lv_nmos w=3.6u l=0.16u ng=1        ; as b1
XMB4P b4 b3 VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2          ; full rail from here, fanout about 3.5
XMB4N b4 b3 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2           ; fanout about 3.5
XMB5P b5 b4 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=7          ; fanout about 3.5
XMB5N b5 b4 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4          ; fanout about 3.5
XMB6P BN b5 VDD VDD sg13_lv_pmos w=100u l=0.13u ng=20        ; fast rise into the 800 fF of gates that end the pulse
XMB6N BN b5 VSS VSS sg13_lv_nmos w=64u l=0.13u ng=13         ; fanout about 2.5
XCW1 A VSS cparasitic c=10f                                  ; wire along the pull-up fingers, a and bn interleaved
XCW2 BN VSS cparasitic c=10f                                 ; wire, as a

* bb = nor(a, bn) on the full rails, high while a is low and bn still low
XMNPA np A VDD VDD sg13_lv_pmos w=400u l=0.13u ng=80         ; series pair, bb peaks at vdd on the 550 fF driver gate at ff
XMNPB BB BN np VDD sg13_lv_pmos w=400u l=0.13u ng=80         ; series pair
XMNNA BB A VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2            ; only holds bb low in idle
XMNNB BB BN VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14         ; ends the pulse, the driver gate to 0 in about 40 ps
XCW3 BB VSS cparasitic c=15f                                 ; wire along the driver's gate fingers
.ends gon_ecomb
