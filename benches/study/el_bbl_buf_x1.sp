* WIDTHS AND LENGTHS
.param w_header=2.8u w_footer=1.1u
.param w_pullup=1.2u w_pulldown=0.95u
.param w_bridge=0.3u l_bridge=1.0u
.param w_boostp=0.9u w_boostn=1.0u
.param l_eval=0.13u
.param w_equaliser=2.0u w_gatep=0.3u l_gatep=0.4u w_gaten=1.0u

* Devices that map onto themselves in the mirror are two fingers, one per side.
.subckt el_bbl_buf_x1 A A_N PC PC_b Y Y_N VDD VSS
XHEADER   VDD  HG   VE   VSS sg13_lv_nmos w={w_header} l=0.13u ng=2
XFOOTER   VF   HG   VSS  VSS sg13_lv_nmos w={w_footer} l=0.13u ng=2
XUP       VE   A    Y    VSS sg13_lv_nmos w={w_pullup} l={l_eval}
XDOWN     Y    A_N  VF   VSS sg13_lv_nmos w={w_pulldown} l={l_eval}
XUP_N     VE   A_N  Y_N  VSS sg13_lv_nmos w={w_pullup} l={l_eval}
XDOWN_N   Y_N  A    VF   VSS sg13_lv_nmos w={w_pulldown} l={l_eval}
XBRIDGE   Y    PC_b Y_N  VSS sg13_lv_nmos w={w_bridge} l={l_bridge} ng=2
XBOOSTP   Y    Y_N  PC   VDD sg13_lv_pmos w={w_boostp} l=0.13u
XBOOSTP_N Y_N  Y    PC   VDD sg13_lv_pmos w={w_boostp} l=0.13u
XBOOSTN   Y    Y_N  PC_b VSS sg13_lv_nmos w={w_boostn} l=0.13u
XBOOSTN_N Y_N  Y    PC_b VSS sg13_lv_nmos w={w_boostn} l=0.13u
XEQUALISER Y  PC   Y_N  VDD sg13_lv_pmos w={w_equaliser} l=0.13u ng=2
XGATEP    HG   PC   PC_b VDD sg13_lv_pmos w={w_gatep} l={l_gatep} ng=2
XGATEN    HG   PC   VSS  VSS sg13_lv_nmos w={w_gaten} l=0.13u ng=2
.ends
