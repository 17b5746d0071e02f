include = "signoff/el_cells.limits.toml"

[library]
cells = ["el_tap", "el_inv_x1", "el_bbl_buf_x1"]
layout = "build/gds/{cell}.gds"
verilog = "build/verilog/{cell}.v"
tap = "el_tap"

[[cell]]
name = "el_tap"
verilog = ""
bench = "standby_leakage"

[[cell]]
name = "el_bbl_buf_x1"
legal = "A ^ A_N"
vectors = ["? PC=0 PC_b=1 A=1 A_N=0", "PC=1 PC_b=0"]

[[bench]]
name = "bbl_chain"
deck = "benches/bbl_chain.sp"
