[library]
cells = ["el_bbl_buf_x1", "el_bbl_bare_x1"]
