* el_bbl_buf_x1, extracted by Magic
.subckt el_bbl_buf_x1 Y Y_N VSS
Cw0 Y VSS 1.2f
Cw1 Y VSS 3e-17
Cw2 Y_N VSS 0.00123p
.ends el_bbl_buf_x1
