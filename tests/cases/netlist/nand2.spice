.subckt el_nand2 A B Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XP2 Y B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XN1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
