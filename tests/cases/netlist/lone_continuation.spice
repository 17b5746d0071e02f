+ VDD VSS
.subckt el_tap VDD VSS
.ends
