* el_bbl_buf_x1, extracted by Magic
.subckt el_bbl_buf_x1 A Y Y_N VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
X1 Y_N Y VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
Cw0 Y VSS 1.0f
Cw1 A VSS 1.0f
.ends el_bbl_buf_x1
