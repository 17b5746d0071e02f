* el_bbl_buf_x1, extracted by Magic
.subckt el_bbl_buf_x1 Y Y_N VSS
Cw0 Y VSS 1.0f
Cw1 Y_N 1.0f
.ends el_bbl_buf_x1
