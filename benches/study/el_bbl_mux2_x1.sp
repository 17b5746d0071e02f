* WIDTHS AND LENGTHS
* Names carry mux_ so that the buffer's study copy can be included beside this one.
.param mux_w_header=2.8u mux_w_footer=1.1u
.param mux_w_select_up=2.4u mux_w_data_up=1.0u
.param mux_w_select_down=1.9u mux_w_data_down=0.8u
.param mux_w_bridge=0.3u mux_l_bridge=1.0u
.param mux_w_equaliser=2.0u
.param mux_w_gatep=1.0u mux_l_gatep=0.13u mux_w_gaten=1.0u
.param mux_w_boostp=1.6u mux_w_boostn=1.0u
.param mux_l_eval=0.13u

* Devices that map onto themselves in the mirror are two fingers, one per side.
.subckt el_bbl_mux2_x1 D0 D0_N D1 D1_N S S_N PC PC_b Y Y_N VDD VSS

* HEADER AND FOOTER, AND THEIR GATE DRIVER
XHEADER    VDD  HG   VE   VSS sg13_lv_nmos w={mux_w_header} l=0.13u ng=4
XFOOTER    VF   HG   VSS  VSS sg13_lv_nmos w={mux_w_footer} l=0.13u ng=2
XGATEP     HG   PC   PC_b VDD sg13_lv_pmos w={mux_w_gatep} l={mux_l_gatep} ng=2
XGATEN     HG   PC   VSS  VSS sg13_lv_nmos w={mux_w_gaten} l=0.13u ng=2

* PULL-UP NETWORK
XUP_S      VE   S    VE1  VSS sg13_lv_nmos w={mux_w_select_up} l={mux_l_eval} ng=2
XUP_SN     VE   S_N  VE0  VSS sg13_lv_nmos w={mux_w_select_up} l={mux_l_eval} ng=2
XUP_D1     VE1  D1   Y    VSS sg13_lv_nmos w={mux_w_data_up} l={mux_l_eval}
XUP_D1_N   VE1  D1_N Y_N  VSS sg13_lv_nmos w={mux_w_data_up} l={mux_l_eval}
XUP_D0     VE0  D0   Y    VSS sg13_lv_nmos w={mux_w_data_up} l={mux_l_eval}
XUP_D0_N   VE0  D0_N Y_N  VSS sg13_lv_nmos w={mux_w_data_up} l={mux_l_eval}

* PULL-DOWN NETWORK
XDOWN_D1_N Y    D1_N VF1  VSS sg13_lv_nmos w={mux_w_data_down} l={mux_l_eval}
XDOWN_D1   Y_N  D1   VF1  VSS sg13_lv_nmos w={mux_w_data_down} l={mux_l_eval}
XDOWN_D0_N Y    D0_N VF0  VSS sg13_lv_nmos w={mux_w_data_down} l={mux_l_eval}
XDOWN_D0   Y_N  D0   VF0  VSS sg13_lv_nmos w={mux_w_data_down} l={mux_l_eval}
XDOWN_S    VF1  S    VF   VSS sg13_lv_nmos w={mux_w_select_down} l={mux_l_eval} ng=2
XDOWN_SN   VF0  S_N  VF   VSS sg13_lv_nmos w={mux_w_select_down} l={mux_l_eval} ng=2

* BRIDGE, EQUALISER AND BOOST
XBRIDGE    Y    PC_b Y_N  VSS sg13_lv_nmos w={mux_w_bridge} l={mux_l_bridge} ng=2
XEQUALISER Y    PC   Y_N  VDD sg13_lv_pmos w={mux_w_equaliser} l=0.13u ng=2
XBOOSTP    Y    Y_N  PC   VDD sg13_lv_pmos w={mux_w_boostp} l=0.13u ng=2
XBOOSTP_N  Y_N  Y    PC   VDD sg13_lv_pmos w={mux_w_boostp} l=0.13u ng=2
XBOOSTN    Y    Y_N  PC_b VSS sg13_lv_nmos w={mux_w_boostn} l=0.13u ng=2
XBOOSTN_N  Y_N  Y    PC_b VSS sg13_lv_nmos w={mux_w_boostn} l=0.13u ng=2
.ends
