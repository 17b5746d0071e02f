[library]
cells = ["el_tap"]

[[cell]]
verilog = ""
