[library]
cells = [
    "el_tap",       # well tie
    "el_inv_x1",
    # "el_commented_x1",
    "el_bbl_buf_x1",
]
verilog = "build/verilog/{cell}.v"   # every cell with logic
