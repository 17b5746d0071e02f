.subckt el_bbl_xor2_x1 A A_N B B_N PC PC_b Y Y_N VDD VSS
XHEADER VDD PC_b VE VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XFOOTER VF PC_b VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XUPA VE A a VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XUPA_N VE A_N b VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XUPB a B_N Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUPB_N a B Y_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUPC b B Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUPC_N b B_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWNB Y B c VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWNB_N Y_N B_N c VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWNC Y B_N d VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWNC_N Y_N B d VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWNA c A VF VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XDOWNA_N d A_N VF VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XBRIDGE Y PC_b Y_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBOOSTP Y Y_N PC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XBOOSTP_N Y_N Y PC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XBOOSTN Y Y_N PC_b VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBOOSTN_N Y_N Y PC_b VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.end
