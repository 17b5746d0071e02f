* BBL xor2, Y = A xor B, with both evaluation networks fully connected
.subckt el_bbl_xor2_x1 A A_N B B_N PC PC_b Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I PC:I PC_b:I Y:O Y_N:O VDD:B VSS:B
XHEADER VDD PC_b VE VSS sg13_lv_nmos w=2.80u l=0.13u ng=2 m=1
XFOOTER VF PC_b VSS VSS sg13_lv_nmos w=1.10u l=0.13u ng=2 m=1
XUP_A VE A VE1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1
XUP_AN VE A_N VE0 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1
XUP_B1 VE1 B_N Y VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XUP_B1_N VE1 B Y_N VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XUP_B0 VE0 B Y VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XUP_B0_N VE0 B_N Y_N VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XDOWN_B1 Y B VF1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XDOWN_B1_N Y_N B_N VF1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XDOWN_B0 Y B_N VF0 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XDOWN_B0_N Y_N B VF0 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XDOWN_A VF1 A VF VSS sg13_lv_nmos w=0.95u l=0.13u ng=1 m=1
XDOWN_AN VF0 A_N VF VSS sg13_lv_nmos w=0.95u l=0.13u ng=1 m=1
XBRIDGE Y PC_b Y_N VSS sg13_lv_nmos w=0.30u l=1.0u ng=2 m=1
XBOOSTP Y Y_N PC VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XBOOSTP_N Y_N Y PC VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XBOOSTN Y Y_N PC_b VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XBOOSTN_N Y_N Y PC_b VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
.ends
