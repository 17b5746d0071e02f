.subckt el_xnor_pullup A A_N B B_N Y Y_N VDD VSS
XUPA VDD A p VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUPB p B Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUPA_N VDD A_N q VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUPB_N q B_N Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUPA_F VDD A r VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUPB_F r B_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUPA_NF VDD A_N s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUPB_NF s B Y_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLOAD Y Y_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLOAD_N Y_N Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.end
