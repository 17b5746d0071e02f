[library]
cells = ["el_tap", "el_inv_x1"
layout = "build/gds/{cell}.gds"
