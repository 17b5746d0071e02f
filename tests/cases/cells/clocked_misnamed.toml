[library]
cells = ["el_bbl_buf_x1", "el_clocked_x1"]
