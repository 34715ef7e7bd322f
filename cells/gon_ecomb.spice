.subckt gon_ecomb CKD BB VDDV VSSV VDD VSS

* shared front, ckd to a2
XMA1P a1 CKD VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3          ; idle 1
XMA1N a1 CKD VSSV VSS sg13_lv_nmos w=8u l=0.13u ng=2         ; leading edge through the footer
XMA2P a2 a1 VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8          ; full rail, 0.6 pF next would droop vddv
XMA2N a2 a1 VSS VSS sg13_lv_nmos w=25u l=0.13u ng=5          ; a and bn both start here, so a1 and a2 drop out of tau's mismatch

* a, one stage after the branch
XMA3P A a2 VDD VDD sg13_lv_pmos w=100u l=0.13u ng=20         ; a returns high before bn falls
XMA3N A a2 VSS VSS sg13_lv_nmos w=100u l=0.13u ng=20         ; fast fall into the 1 pF pull-up gate starts bb

* bn, two stages after the branch, rises tau after a falls
XRTAU a2 a3 VSS rppd w=2u l=1.1u                             ; 180 ohm into b3's gate, a part of tau that the mos corners do not scale
XMB3P b3 a3 VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16         ; sharp edge into bn, fanout about 2
XMB3N b3 a3 VSS VSS sg13_lv_nmos w=50u l=0.13u ng=10         ; as its pmos
XMB6P BN b3 VDD VDD sg13_lv_pmos w=170u l=0.13u ng=34        ; fast rise into the 1.2 pF of gates that end the pulse
XMB6N BN b3 VSS VSS sg13_lv_nmos w=108u l=0.13u ng=22        ; fanout about 4

* bb = nor(a, bn) on the full rails, high while a is low and bn still low
XMNPB np BN VDD VDD sg13_lv_pmos w=560u l=0.13u ng=112       ; holds np at vdd in idle, so a's fall only has bb to lift
XMNPA BB A np VDD sg13_lv_pmos w=560u l=0.13u ng=112         ; bb reaches vdd on the 550 fF driver gate for tau down to 85 ps
XMNNA BB A VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2            ; only holds bb low in idle
XMNNB BB BN VSS VSS sg13_lv_nmos w=120u l=0.13u ng=24        ; ends the pulse, the driver gate to 0 in about 40 ps
.ends gon_ecomb
