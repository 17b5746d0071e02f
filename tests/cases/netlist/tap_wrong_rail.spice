.subckt el_tap VDD VSS
XR1 VSS VSS ntap1 w=0.96e-6 l=0.3e-6
XR2 VSS VSS ptap1 w=0.96e-6 l=0.3e-6
.ends
