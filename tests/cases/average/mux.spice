* hand-written el_bbl_mux2_x1 in the form of a Magic extraction, one device a finger kind
.subckt el_bbl_mux2_x1 D0 D0_N D1 D1_N S S_N PC PC_b Y Y_N VDD VSS
X0 hg PC VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 ve hg VDD VSS sg13_lv_nmos w=0.7u l=0.13u
X2 vf hg VSS VSS sg13_lv_nmos w=0.55u l=0.13u
X3 ve S ve1 VSS sg13_lv_nmos w=1.2u l=0.13u
X4 ve S_N ve0 VSS sg13_lv_nmos w=1.2u l=0.13u
X5 ve1 D1 Y VSS sg13_lv_nmos w=1u l=0.13u
X6 ve1 D1_N Y_N VSS sg13_lv_nmos w=1u l=0.13u
X7 ve0 D0 Y VSS sg13_lv_nmos w=1u l=0.13u
X8 ve0 D0_N Y_N VSS sg13_lv_nmos w=1u l=0.13u
X9 Y D1_N vf1 VSS sg13_lv_nmos w=0.8u l=0.13u
X10 Y_N D1 vf1 VSS sg13_lv_nmos w=0.8u l=0.13u
X11 Y D0_N vf0 VSS sg13_lv_nmos w=0.8u l=0.13u
X12 Y_N D0 vf0 VSS sg13_lv_nmos w=0.8u l=0.13u
X13 vf1 S vf VSS sg13_lv_nmos w=0.95u l=0.13u
X14 vf0 S_N vf VSS sg13_lv_nmos w=0.95u l=0.13u
X15 Y PC_b Y_N VSS sg13_lv_nmos w=0.15u l=1u
X16 Y PC Y_N VDD sg13_lv_pmos w=1u l=0.13u
X17 Y Y_N PC VDD sg13_lv_pmos w=0.8u l=0.13u
X18 Y_N Y PC VDD sg13_lv_pmos w=0.8u l=0.13u
X19 Y Y_N PC_b VSS sg13_lv_nmos w=0.5u l=0.13u
X20 Y_N Y PC_b VSS sg13_lv_nmos w=0.5u l=0.13u
X21 hg PC PC_b VDD sg13_lv_pmos w=0.5u l=0.13u
Cw0 S hg 4.31f
Cw1 S_N hg 0.02f
Cw2 PC_b ve1 3.1f
Cw3 PC_b ve0 0.04f
Cw4 S_N ve0 0.8f
Cw5 S ve1 0.02f
Cw6 ve0 vf1 2.71f
Cw7 ve1 vf0 2.02f
Cw8 VDD Y_N 0.79f
Cw9 VDD Y 0.28f
Cw10 Y Y_N 2.1f
Cw11 D0 VSS 0.26f
Cw12 D0 VSS 0.01f
.ends
