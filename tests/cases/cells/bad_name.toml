[library]
cells = ["el_tap", "el inv x1"]
