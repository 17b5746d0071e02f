* hand-written cells file in the form of a sign-off run

* el_bbl_buf_x1, extracted by Magic
.subckt el_bbl_buf_x1 A A_N PC PC_b Y Y_N VDD VSS
X0 VDD PC_b ve VSS sg13_lv_nmos w=1.4u l=0.13u
X1 Y PC Y_N VDD sg13_lv_pmos w=1u l=0.13u
.ends el_bbl_buf_x1

* el_bbl_mux2_x1, extracted by Magic
.subckt el_bbl_mux2_x1 D0 D0_N D1 D1_N S S_N PC PC_b Y Y_N VDD VSS
X0 hg PC VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 Y Y_N 1e-15
.ends el_bbl_mux2_x1

* sg13g2_mux2_1, extracted by Magic
.subckt sg13g2_mux2_1 X A0 A1 S VDD VSS
X0 X S A0 VSS sg13_lv_nmos w=0.42u l=0.13u
.ends sg13g2_mux2_1
