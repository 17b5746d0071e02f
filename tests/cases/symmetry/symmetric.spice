* el_bbl_buf_x1, extracted by Magic
.subckt el_bbl_buf_x1 A A_N Y Y_N PC VSS
X0 Y A VE VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
X1 Y_N A_N VE VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
Cw0 A VSS 4.2e-16
Cw1 A_N VSS 4.2e-16
Cw2 A Y 1.1e-16
Cw3 A_N Y_N 1.1e-16
Cw4 Y VSS 6.4e-16
Cw5 Y_N VSS 6.4e-16
Cw6 Y PC 2.5e-16
Cw7 Y_N PC 2.5e-16
Cw8 VE VSS 1.9e-16
.ends el_bbl_buf_x1
