.subckt el_tap VDD VSS
*.PININFO VDD:B VSS:B
XR1 VDD VDD ntap1 R=349 w=0.96e-6 l=0.30e-6
XR2 VSS VSS ptap1 R=349 w=0.96e-6 l=0.30e-6
.ends
