* el_bbl_buf_x1, extracted by Magic
.subckt el_bbl_buf_x1 A A_N Y Y_N VSS
Cw0 A VSS 1.0f
Cw1 A_N VSS 0.97f
Cw2 Y VSS 2.0f
Cw3 Y_N VSS 1.99f
.ends el_bbl_buf_x1
