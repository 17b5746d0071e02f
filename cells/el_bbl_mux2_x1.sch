v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=HEADER
l=0.13u
w=2.80u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=HG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VE}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=FOOTER
l=0.13u
w=1.10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=VF}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=HG}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=UP_S
l=0.13u
w=2.40u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=VE}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=S}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=VE1}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=UP_SN
l=0.13u
w=2.40u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=VE}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=S_N}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=VE0}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=UP_D1
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=VE1}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=Y}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=UP_D1_N
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 170 0 1 {name=l21 lab=VE1}
C {lab_pin.sym} 220 200 0 0 {name=l22 lab=D1_N}
C {lab_pin.sym} 260 230 0 1 {name=l23 lab=Y_N}
C {lab_pin.sym} 260 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=UP_D0
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 170 0 1 {name=l25 lab=VE0}
C {lab_pin.sym} 460 200 0 0 {name=l26 lab=D0}
C {lab_pin.sym} 500 230 0 1 {name=l27 lab=Y}
C {lab_pin.sym} 500 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=UP_D0_N
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 170 0 1 {name=l29 lab=VE0}
C {lab_pin.sym} 700 200 0 0 {name=l30 lab=D0_N}
C {lab_pin.sym} 740 230 0 1 {name=l31 lab=Y_N}
C {lab_pin.sym} 740 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=DOWN_D1_N
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=Y}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=D1_N}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=VF1}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=DOWN_D1
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 370 0 1 {name=l37 lab=Y_N}
C {lab_pin.sym} 220 400 0 0 {name=l38 lab=D1}
C {lab_pin.sym} 260 430 0 1 {name=l39 lab=VF1}
C {lab_pin.sym} 260 400 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=DOWN_D0_N
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 370 0 1 {name=l41 lab=Y}
C {lab_pin.sym} 460 400 0 0 {name=l42 lab=D0_N}
C {lab_pin.sym} 500 430 0 1 {name=l43 lab=VF0}
C {lab_pin.sym} 500 400 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=DOWN_D0
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 370 0 1 {name=l45 lab=Y_N}
C {lab_pin.sym} 700 400 0 0 {name=l46 lab=D0}
C {lab_pin.sym} 740 430 0 1 {name=l47 lab=VF0}
C {lab_pin.sym} 740 400 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=DOWN_S
l=0.13u
w=1.90u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=VF1}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=S}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=VF}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 0 {name=DOWN_SN
l=0.13u
w=1.90u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 570 0 1 {name=l53 lab=VF0}
C {lab_pin.sym} 220 600 0 0 {name=l54 lab=S_N}
C {lab_pin.sym} 260 630 0 1 {name=l55 lab=VF}
C {lab_pin.sym} 260 600 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=BRIDGE
l=1.0u
w=0.30u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 570 0 1 {name=l57 lab=Y}
C {lab_pin.sym} 460 600 0 0 {name=l58 lab=PC_b}
C {lab_pin.sym} 500 630 0 1 {name=l59 lab=Y_N}
C {lab_pin.sym} 500 600 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=EQUALISER
l=0.13u
w=2.00u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 570 0 1 {name=l61 lab=Y_N}
C {lab_pin.sym} 700 600 0 0 {name=l62 lab=PC}
C {lab_pin.sym} 740 630 0 1 {name=l63 lab=Y}
C {lab_pin.sym} 740 600 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=BOOSTP
l=0.13u
w=1.60u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=PC}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=Y_N}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=Y}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 800 0 0 {name=BOOSTP_N
l=0.13u
w=1.60u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 770 0 1 {name=l69 lab=PC}
C {lab_pin.sym} 220 800 0 0 {name=l70 lab=Y}
C {lab_pin.sym} 260 830 0 1 {name=l71 lab=Y_N}
C {lab_pin.sym} 260 800 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=BOOSTN
l=0.13u
w=1.00u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 770 0 1 {name=l73 lab=Y}
C {lab_pin.sym} 460 800 0 0 {name=l74 lab=Y_N}
C {lab_pin.sym} 500 830 0 1 {name=l75 lab=PC_b}
C {lab_pin.sym} 500 800 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=BOOSTN_N
l=0.13u
w=1.00u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 770 0 1 {name=l77 lab=Y_N}
C {lab_pin.sym} 700 800 0 0 {name=l78 lab=Y}
C {lab_pin.sym} 740 830 0 1 {name=l79 lab=PC_b}
C {lab_pin.sym} 740 800 0 1 {name=l80 lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p81 lab=D0}
C {ipin.sym} -200 40 0 0 {name=p82 lab=D0_N}
C {ipin.sym} -200 80 0 0 {name=p83 lab=D1}
C {ipin.sym} -200 120 0 0 {name=p84 lab=D1_N}
C {ipin.sym} -200 160 0 0 {name=p85 lab=S}
C {ipin.sym} -200 200 0 0 {name=p86 lab=S_N}
C {ipin.sym} -200 240 0 0 {name=p87 lab=PC}
C {ipin.sym} -200 280 0 0 {name=p88 lab=PC_b}
C {opin.sym} -200 320 0 0 {name=p89 lab=Y}
C {opin.sym} -200 360 0 0 {name=p90 lab=Y_N}
C {iopin.sym} -200 400 0 0 {name=p91 lab=VDD}
C {iopin.sym} -200 440 0 0 {name=p92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=GATEP
l=0.13u
w=1.00u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=l201 lab=PC_b}
C {lab_pin.sym} -20 1000 0 0 {name=l202 lab=PC}
C {lab_pin.sym} 20 1030 0 1 {name=l203 lab=HG}
C {lab_pin.sym} 20 1000 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1000 0 0 {name=GATEN
l=0.13u
w=1.00u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 970 0 1 {name=l205 lab=HG}
C {lab_pin.sym} 220 1000 0 0 {name=l206 lab=PC}
C {lab_pin.sym} 260 1030 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 260 1000 0 1 {name=l208 lab=VSS}
