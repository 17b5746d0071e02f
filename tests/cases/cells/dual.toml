[library]
cells = ["el_tap", "el_half_x1", "el_bbl_buf_x1", "el_inv_x1"]
