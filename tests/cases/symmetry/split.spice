* el_bbl_buf_x1, extracted by Magic
.subckt el_bbl_buf_x1 Y Y_N VSS
R0 Y Y__1 12.5
R1 Y__1 Y__2 8.2
R2 Y_N Y_N__1 20.7
Cw0 Y VSS 0.2f
Cw1 Y__1 VSS 0.3f
Cw2 Y__2 VSS 0.5f
Cw3 Y_N__1 VSS 0.6f
Cw4 Y_N VSS 0.4f
Cw5 Y__1 Y__2 0.9f
.ends el_bbl_buf_x1
