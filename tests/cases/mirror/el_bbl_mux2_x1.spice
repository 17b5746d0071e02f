.subckt el_bbl_mux2_x1 D0 D0_N D1 D1_N S S_N PC PC_b Y Y_N VDD VSS
*.ipin D0
*.ipin D0_N
*.ipin D1
*.ipin D1_N
*.ipin S
*.ipin S_N
*.ipin PC
*.ipin PC_b
*.opin Y
*.opin Y_N
XHEADER VDD PC_b VE VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XFOOTER VF PC_b VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XUPS1 VE S a VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XUPS0 VE S_N b VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XUP1 a D1 Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUP1_N a D1_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUP0 b D0 Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUP0_N b D0_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWN1 Y D1_N c VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWN1_N Y_N D1 c VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWN0 Y D0_N d VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWN0_N Y_N D0 d VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWNS1 c S VF VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XDOWNS0 d S_N VF VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XBRIDGE Y PC_b Y_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBOOSTP Y Y_N PC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XBOOSTP_N Y_N Y PC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XBOOSTN Y Y_N PC_b VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBOOSTN_N Y_N Y PC_b VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.end
