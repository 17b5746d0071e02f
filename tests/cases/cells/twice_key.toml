[library]
cells = ["el_tap"]
cells = ["el_inv_x1"]
