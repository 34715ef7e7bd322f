.subckt gon_core CK D BB VDD VSS
Xpgctl CK GO EN ENB CKEND VDD VSS gon_pgctl
Xpsw EN ENB VDDV VSSV VDD VSS gon_psw
Xdline GO CKD CKEND VDDV VSSV VDD VSS gon_dline
Xecomb CKD BB VDDV VSSV VDD VSS gon_ecomb
Xcdrv BB D VDD VSS gon_cdrv
.ends gon_core
