[library]
cells = ["el_tap", "el_inv_x1"]
verilog = ""

[[cell]]
name = "el_inv_x1"
verilog = "build/verilog/{cell}.v"
