* el_bbl_buf_x1, extracted by Magic
.subckt el_bbl_buf_x1 Y Y_N VSS
.param scale=1
Cw0 Y VSS 1.0f
Cw1 Y_N VSS 1.0f
.ends el_bbl_buf_x1
