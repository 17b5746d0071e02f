.subckt el_tap VDD VSS
XR1 VDD w=0.96e-6 VDD ntap1
.ends
