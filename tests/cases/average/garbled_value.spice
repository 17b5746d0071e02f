* hand-worked case for the averaged netlist
.subckt hand Y Y_N S S_N VDD VSS
X0 hg S VDD VSS sg13_lv_nmos w=1u l=0.13u
X1 Y S_N hg VSS sg13_lv_nmos w=1u
+ l=0.13u
C1 S hg 4f
C2 VDD VSS 1f
C3 VDD VSS 0.5.f
C4 Y S 3f
C5 Y_N S 1e-15
C6 Y_N S_N 2F
C7 Y Y_N 2000a
C8 hg VSS 1e-15
C9 Y VDD 6f
.ends hand
.end
