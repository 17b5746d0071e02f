* Fourteen-device BBL buffer of the study (benches/study/el_bbl_buf_x1.sp)
.subckt el_bbl_buf_x1 A A_N PC PC_b Y Y_N VDD VSS
*.PININFO A:I A_N:I PC:I PC_b:I Y:O Y_N:O VDD:B VSS:B
XHEADER VDD HG VE VSS sg13_lv_nmos w=2.80u l=0.13u ng=2 m=1
XFOOTER VF HG VSS VSS sg13_lv_nmos w=1.10u l=0.13u ng=2 m=1
XUP VE A Y VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1
XDOWN Y A_N VF VSS sg13_lv_nmos w=0.95u l=0.13u ng=1 m=1
XUP_N VE A_N Y_N VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1
XDOWN_N Y_N A VF VSS sg13_lv_nmos w=0.95u l=0.13u ng=1 m=1
XBRIDGE Y PC_b Y_N VSS sg13_lv_nmos w=0.30u l=1.0u ng=2 m=1
XBOOSTP Y Y_N PC VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XBOOSTP_N Y_N Y PC VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XBOOSTN Y Y_N PC_b VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XBOOSTN_N Y_N Y PC_b VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XEQUALISER Y PC Y_N VDD sg13_lv_pmos w=2.00u l=0.13u ng=2 m=1
XGATEP HG PC PC_b VDD sg13_lv_pmos w=0.30u l=0.4u ng=2 m=1
XGATEN HG PC VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2 m=1
.ends
