* el_cvt_tbuf_x1 with fixed trip points, for the converter study only. The sense
* inverters have their sources on VSS, so each fires on its own input's level.

* WIDTHS AND LENGTHS
.param w_sense=0.5u w_sensep=0.3u w_push=1.0u
.param w_holdn=0.5u w_cut=0.5u w_holdp=0.15u l_holdp=0.3u
.param w_zn=0.74u w_zp=1.10u w_enn=0.5u w_enp=0.74u

.subckt el_cvt_tbuf_x1 A A_N EN Z VDD VSS
XSET      SET   A    VSS  VSS sg13_lv_nmos w={w_sense} l=0.13u
XSETP     SET   A    VDD  VDD sg13_lv_pmos w={w_sensep} l=0.13u
XRESET    RESET A_N  VSS  VSS sg13_lv_nmos w={w_sense} l=0.13u
XRESETP   RESET A_N  VDD  VDD sg13_lv_pmos w={w_sensep} l=0.13u
XPUSH     Q     SET   VDD VDD sg13_lv_pmos w={w_push} l=0.13u
XPUSH_N   QB    RESET VDD VDD sg13_lv_pmos w={w_push} l=0.13u
XCUT      Q     SET   QS  VSS sg13_lv_nmos w={w_cut} l=0.13u
XQN       QS    QB   VSS  VSS sg13_lv_nmos w={w_holdn} l=0.13u
XCUT_N    QB    RESET QBS VSS sg13_lv_nmos w={w_cut} l=0.13u
XQBN      QBS   Q    VSS  VSS sg13_lv_nmos w={w_holdn} l=0.13u
XQP       Q     QB   VDD  VDD sg13_lv_pmos w={w_holdp} l={l_holdp}
XQBP      QB    Q    VDD  VDD sg13_lv_pmos w={w_holdp} l={l_holdp}
XENN      EN_N  EN   VSS  VSS sg13_lv_nmos w={w_enn} l=0.13u
XENP      EN_N  EN   VDD  VDD sg13_lv_pmos w={w_enp} l=0.13u
XZN       Z     QB   ZN   VSS sg13_lv_nmos w={w_zn} l=0.13u
XZNEN     ZN    EN   VSS  VSS sg13_lv_nmos w={w_zn} l=0.13u
XZP       Z     QB   ZP   VDD sg13_lv_pmos w={w_zp} l=0.13u
XZPEN     ZP    EN_N VDD  VDD sg13_lv_pmos w={w_zp} l=0.13u
.ends
