* hand-written el_bbl_buf_x1 in the form of a Magic extraction
.subckt el_bbl_buf_x1 A A_N PC PC_b Y Y_N VDD VSS
X0 VDD PC_b ve VSS sg13_lv_nmos w=1.4u l=0.13u
X1 ve PC_b VDD VSS sg13_lv_nmos w=1.4u l=0.13u
X2 vf PC_b VSS VSS sg13_lv_nmos w=1.1u l=0.13u
X3 ve A Y VSS sg13_lv_nmos w=1.2u l=0.13u
X4 Y PC_b Y_N VSS sg13_lv_nmos w=0.3u l=1u
.ends el_bbl_buf_x1
