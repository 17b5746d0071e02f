[library]
cells = ["el_inv_x1"]
verilog = "build/verilog/{cell}.v"

[[cell]]
name = "el_tap"
verilog = ""

# listed by its entry alone, as signoff allows
[[cell]]
name = 'el_bbl_buf_x1'
