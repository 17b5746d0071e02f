.subckt el_cvt_tbuf_x1 A A_N EN Z VDD VSS
XSET     SET   A     A_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSETP    SET   A     VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XRESET   RESET A_N   A   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRESETP  RESET A_N   VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPUSH    Q     SET   VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XPUSH_N  QB    RESET VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XCUT     Q     SET   QS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XQN      QS    QB    VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCUT_N   QB    RESET QBS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XQBN     QBS   Q     VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XQP      Q     QB    VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
XQBP     QB    Q     VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
XENN     EN_N  EN    VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XENP     EN_N  EN    VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XZN      Z     QB    ZN  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XZNEN    ZN    EN    VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XZP      Z     QB    ZP  VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
XZPEN    ZP    EN_N  VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
.ends
