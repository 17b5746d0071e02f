* el_bbl_buf_x1, extracted by Magic
.subckt el_bbl_buf_x1 A Y Y_N VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
Cw0 Y VDD 2.0e-16
Cw1 Y VSS 3.0e-16
Cw2 Y Y_N 0.5f
Cw3 Y_N VDD 0.2f
Cw4 Y_N VSS 2.7e-16
Cw5 VDD VSS 4.4e-16
.ends el_bbl_buf_x1
