[library]
cells = ["el_tap", "el_inv_x1", "el_tap"]
