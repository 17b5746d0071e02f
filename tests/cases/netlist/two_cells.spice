.subckt el_tap VDD VSS
XR1 VDD VDD ntap1 w=0.96e-6
.ends
.subckt other A
.ends
