* el_bbl_buf_x1, extracted by Magic
.subckt el_bbl_buf_x1 Y Y_N VSS
Cw0 Y Y_N 1.0f
Cw1 Y VSS 0.5f
Cw2 Y_N VSS 0.5f
.ends el_bbl_buf_x1
