[library]
cells = ["el_tap"]

[[cell]
name = "el_tap"
