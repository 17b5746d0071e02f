.subckt el_buf2 A Y VDD VSS
XP1 n1 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 Y n1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=2 m=1
XN2 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2 m=1
.ends
