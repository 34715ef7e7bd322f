.subckt gon_dline GO CKD CKEND VDDV VSSV VDD VSS

* launch, go to ckd
XM1P d1 GO VDD VDD sg13_lv_pmos w=1u l=0.18u ng=1           ; slowed while the rails recover, so ckd follows them
XM1N d1 GO VSSV VSS sg13_lv_nmos w=0.5u l=0.18u ng=1        ; half the pmos for equal edges
XM2P d2 d1 VDDV VDD sg13_lv_pmos w=1u l=0.18u ng=1          ; as stage 1
XM2N d2 d1 VSS VSS sg13_lv_nmos w=0.5u l=0.18u ng=1         ; as stage 1
XM3P d3 d2 VDD VDD sg13_lv_pmos w=1u l=0.18u ng=1           ; as stage 1
XM3N d3 d2 VSSV VSS sg13_lv_nmos w=0.5u l=0.18u ng=1        ; as stage 1
XM6P CKD d3 VDDV VDD sg13_lv_pmos w=6u l=0.13u ng=2         ; sharp ckd edge into ecomb
XM6N CKD d3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1        ; half the pmos for equal edges

* hold, ckd to ckend
XM7P d7 CKD VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1          ; long l, ckend must follow bb's trailing edge at every corner
XM7N d7 CKD VSSV VSS sg13_lv_nmos w=0.5u l=0.25u ng=1       ; half the pmos for equal edges
XM8P d8 d7 VDDV VDD sg13_lv_pmos w=1u l=0.25u ng=1          ; as stage 7
XM8N d8 d7 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1         ; as stage 7
XM9P d9 d8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1           ; as stage 7
XM9N d9 d8 VSSV VSS sg13_lv_nmos w=0.5u l=0.25u ng=1        ; as stage 7
XM10P d10 d9 VDDV VDD sg13_lv_pmos w=1u l=0.25u ng=1        ; as stage 7
XM10N d10 d9 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1       ; as stage 7
XM11P d11 d10 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1        ; as stage 7
XM11N d11 d10 VSSV VSS sg13_lv_nmos w=0.5u l=0.25u ng=1     ; as stage 7
XM12P CKEND d11 VDDV VDD sg13_lv_pmos w=1u l=0.25u ng=1     ; ckend drives pgctl's two nors
XM12N CKEND d11 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1    ; as stage 7
.ends gon_dline
