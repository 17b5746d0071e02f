* el_bbl_buf_x1, extracted by Magic
.subckt el_bbl_buf_x1 Y Y_N VSS
Cw0 Y VSS 6.0e-16
Cw1 Y VSS 4.0e-16
Cw2 Y_N VSS 5.81e-16
Cw3 Y_N VSS 4.0e-16
.ends el_bbl_buf_x1
