** exported by xschem from cells/el_bbl_mux2_x1.sch (make build/netlist/el_bbl_mux2_x1.spice)
.subckt el_bbl_mux2_x1 D0 D0_N D1 D1_N S S_N PC PC_b Y Y_N VDD VSS
*.PININFO D0:I D0_N:I D1:I D1_N:I S:I S_N:I PC:I PC_b:I Y:O Y_N:O VDD:B VSS:B
XHEADER VDD HG VE VSS sg13_lv_nmos w=2.80u l=0.13u ng=4 m=1
XFOOTER VF HG VSS VSS sg13_lv_nmos w=1.10u l=0.13u ng=2 m=1
XUP_S VE S VE1 VSS sg13_lv_nmos w=2.40u l=0.13u ng=2 m=1
XUP_SN VE S_N VE0 VSS sg13_lv_nmos w=2.40u l=0.13u ng=2 m=1
XUP_D1 VE1 D1 Y VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XUP_D1_N VE1 D1_N Y_N VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XUP_D0 VE0 D0 Y VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XUP_D0_N VE0 D0_N Y_N VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XDOWN_D1_N Y D1_N VF1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XDOWN_D1 Y_N D1 VF1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XDOWN_D0_N Y D0_N VF0 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XDOWN_D0 Y_N D0 VF0 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XDOWN_S VF1 S VF VSS sg13_lv_nmos w=1.90u l=0.13u ng=2 m=1
XDOWN_SN VF0 S_N VF VSS sg13_lv_nmos w=1.90u l=0.13u ng=2 m=1
XBRIDGE Y PC_b Y_N VSS sg13_lv_nmos w=0.30u l=1.0u ng=2 m=1
XEQUALISER Y PC Y_N VDD sg13_lv_pmos w=2.00u l=0.13u ng=2 m=1
XBOOSTP Y Y_N PC VDD sg13_lv_pmos w=1.60u l=0.13u ng=2 m=1
XBOOSTP_N Y_N Y PC VDD sg13_lv_pmos w=1.60u l=0.13u ng=2 m=1
XBOOSTN Y Y_N PC_b VSS sg13_lv_nmos w=1.00u l=0.13u ng=2 m=1
XBOOSTN_N Y_N Y PC_b VSS sg13_lv_nmos w=1.00u l=0.13u ng=2 m=1
XGATEP HG PC PC_b VDD sg13_lv_pmos w=1.00u l=0.13u ng=2 m=1
XGATEN HG PC VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2 m=1
.ends
