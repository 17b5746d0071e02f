.subckt el_bbl_mux4_x1 D0 D0_N D1 D1_N D2 D2_N D3 D3_N S0 S0_N S1 S1_N PC PC_b Y Y_N VDD VSS
*.ipin D0
*.ipin D0_N
*.ipin D1
*.ipin D1_N
*.ipin D2
*.ipin D2_N
*.ipin D3
*.ipin D3_N
*.ipin S0
*.ipin S0_N
*.ipin S1
*.ipin S1_N
*.ipin PC
*.ipin PC_b
*.opin Y
*.opin Y_N
XHEADER VDD PC_b VE VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XFOOTER VF PC_b VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XUPS1 VE S1 e VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XUPS1_N VE S1_N f VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XUPS0A e S0 a VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XUPS0B e S0_N b VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XUPS0C f S0 c VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XUPS0D f S0_N d VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XUP3 a D3 Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUP3_N a D3_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUP2 b D2 Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUP2_N b D2_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUP1 c D1 Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUP1_N c D1_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUP0 d D0 Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XUP0_N d D0_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWN3 Y D3_N g VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWN3_N Y_N D3 g VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWN2 Y D2_N h VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWN2_N Y_N D2 h VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWN1 Y D1_N i VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWN1_N Y_N D1 i VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWN0 Y D0_N j VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWN0_N Y_N D0 j VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDOWNS0G g S0 k VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XDOWNS0H h S0_N k VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XDOWNS0I i S0 l VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XDOWNS0J j S0_N l VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XDOWNS1 k S1 VF VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XDOWNS1_N l S1_N VF VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XBRIDGE Y PC_b Y_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBOOSTP Y Y_N PC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XBOOSTP_N Y_N Y PC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XBOOSTN Y Y_N PC_b VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBOOSTN_N Y_N Y PC_b VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.end
