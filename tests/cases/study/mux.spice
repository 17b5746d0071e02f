* hand-written el_bbl_mux2_x1 in the form of a Magic extraction
.param outside=1
.subckt el_bbl_mux2_x1 D0 D0_N D1 D1_N S S_N PC PC_b Y Y_N VDD VSS
X0 hg PC VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 ve hg VDD VSS sg13_lv_nmos w=0.7u l=0.13u
X2 Y D0 ve0 VSS sg13_lv_nmos w=1u l=0.13u
X3 Y PC Y_N VDD sg13_lv_pmos w=1u l=0.13u
X4 Y_N PC Y VDD sg13_lv_pmos w=1u l=0.13u
X5 Y PC_b Y_N VSS sg13_lv_nmos w=0.15u l=1u
X6 Y_N PC Y VSS sg13_lv_nmos w=0.3u l=0.13u
X7 Y PC_b Y_N VDD sg13_lv_pmos w=0.3u l=0.13u
X8 Y PC ve VDD sg13_lv_pmos w=0.3u l=0.13u
X9 PC Y Y_N VDD sg13_lv_pmos w=0.8u l=0.13u
Cw0 Y Y_N 1e-15
.ends el_bbl_mux2_x1
