.subckt el_bbl_buf_x1 A A_N PC PC_b Y Y_N VDD VSS
*.ipin A
*.ipin A_N
*.ipin PC
*.ipin PC_b
*.opin Y
*.opin Y_N
XHEADER VDD PC_b VE VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XFOOTER VF PC_b VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XUP VE A Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWN Y A_N VF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUP_N VE A_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWN_N Y_N A VF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBRIDGE Y PC_b Y_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBOOSTP Y Y_N PC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XBOOSTP_N Y_N Y PC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XBOOSTN Y Y_N PC_b VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBOOSTN_N Y_N Y PC_b VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.end
