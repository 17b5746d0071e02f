[library]
layout = "build/gds/{cell}.gds"

[[bench]]
name = "bbl_chain"
