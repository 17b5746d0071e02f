v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=HEADER
l=0.13u
w=2.80u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PC_b}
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
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=PC_b}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=UP
l=0.13u
w=1.20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=VE}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=DOWN
l=0.13u
w=0.95u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=A_N}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=VF}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=UP_N
l=0.13u
w=1.20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=VE}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=A_N}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=Y_N}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=DOWN_N
l=0.13u
w=0.95u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 170 0 1 {name=l21 lab=Y_N}
C {lab_pin.sym} 220 200 0 0 {name=l22 lab=A}
C {lab_pin.sym} 260 230 0 1 {name=l23 lab=VF}
C {lab_pin.sym} 260 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=BRIDGE
l=1.0u
w=0.30u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 170 0 1 {name=l25 lab=Y}
C {lab_pin.sym} 460 200 0 0 {name=l26 lab=PC_b}
C {lab_pin.sym} 500 230 0 1 {name=l27 lab=Y_N}
C {lab_pin.sym} 500 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=BOOSTP
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 230 0 1 {name=l29 lab=Y}
C {lab_pin.sym} 700 200 0 0 {name=l30 lab=Y_N}
C {lab_pin.sym} 740 170 0 1 {name=l31 lab=PC}
C {lab_pin.sym} 740 200 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=BOOSTP_N
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=Y_N}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=Y}
C {lab_pin.sym} 20 370 0 1 {name=l35 lab=PC}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=BOOSTN
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 370 0 1 {name=l37 lab=Y}
C {lab_pin.sym} 220 400 0 0 {name=l38 lab=Y_N}
C {lab_pin.sym} 260 430 0 1 {name=l39 lab=PC_b}
C {lab_pin.sym} 260 400 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=BOOSTN_N
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 370 0 1 {name=l41 lab=Y_N}
C {lab_pin.sym} 460 400 0 0 {name=l42 lab=Y}
C {lab_pin.sym} 500 430 0 1 {name=l43 lab=PC_b}
C {lab_pin.sym} 500 400 0 1 {name=l44 lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p45 lab=A}
C {ipin.sym} -200 40 0 0 {name=p46 lab=A_N}
C {ipin.sym} -200 80 0 0 {name=p47 lab=PC}
C {ipin.sym} -200 120 0 0 {name=p48 lab=PC_b}
C {opin.sym} -200 160 0 0 {name=p49 lab=Y}
C {opin.sym} -200 200 0 0 {name=p50 lab=Y_N}
C {iopin.sym} -200 240 0 0 {name=p51 lab=VDD}
C {iopin.sym} -200 280 0 0 {name=p52 lab=VSS}
