v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=SET
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 1 {name=l1 lab=SET}
C {lab_pin.sym} -20 120 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=A_N}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=SETP
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=SET}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 120 0 0 {name=RESET
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 90 0 1 {name=l9 lab=RESET}
C {lab_pin.sym} 220 120 0 0 {name=l10 lab=A_N}
C {lab_pin.sym} 260 150 0 1 {name=l11 lab=A}
C {lab_pin.sym} 260 120 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -120 0 0 {name=RESETP
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 -150 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 220 -120 0 0 {name=l14 lab=A_N}
C {lab_pin.sym} 260 -90 0 1 {name=l15 lab=RESET}
C {lab_pin.sym} 260 -120 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -120 0 0 {name=PUSH
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -150 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 460 -120 0 0 {name=l18 lab=SET}
C {lab_pin.sym} 500 -90 0 1 {name=l19 lab=Q}
C {lab_pin.sym} 500 -120 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -120 0 0 {name=PUSH_N
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -150 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 940 -120 0 0 {name=l22 lab=RESET}
C {lab_pin.sym} 980 -90 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 980 -120 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 120 0 0 {name=QN
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 90 0 1 {name=l25 lab=QS}
C {lab_pin.sym} 700 120 0 0 {name=l26 lab=QB}
C {lab_pin.sym} 740 150 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 740 120 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=QBN
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 90 0 1 {name=l29 lab=QBS}
C {lab_pin.sym} 1180 120 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 1220 150 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 120 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -120 0 0 {name=QP
l=0.30u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 -150 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 700 -120 0 0 {name=l34 lab=QB}
C {lab_pin.sym} 740 -90 0 1 {name=l35 lab=Q}
C {lab_pin.sym} 740 -120 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=QBP
l=0.30u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -150 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1180 -120 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 1220 -90 0 1 {name=l39 lab=QB}
C {lab_pin.sym} 1220 -120 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 120 0 0 {name=ENN
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 90 0 1 {name=l41 lab=EN_N}
C {lab_pin.sym} 1420 120 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 1460 150 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1460 120 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -120 0 0 {name=ENP
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -150 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1420 -120 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 1460 -90 0 1 {name=l47 lab=EN_N}
C {lab_pin.sym} 1460 -120 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 80 0 0 {name=ZN
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 50 0 1 {name=l49 lab=Z}
C {lab_pin.sym} 1660 80 0 0 {name=l50 lab=QB}
C {lab_pin.sym} 1700 110 0 1 {name=l51 lab=ZN}
C {lab_pin.sym} 1700 80 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=ZNEN
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 170 0 1 {name=l53 lab=ZN}
C {lab_pin.sym} 1660 200 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 1700 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1700 200 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -80 0 0 {name=ZP
l=0.13u
w=1.10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -110 0 1 {name=l57 lab=ZP}
C {lab_pin.sym} 1660 -80 0 0 {name=l58 lab=QB}
C {lab_pin.sym} 1700 -50 0 1 {name=l59 lab=Z}
C {lab_pin.sym} 1700 -80 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -200 0 0 {name=ZPEN
l=0.13u
w=1.10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -230 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1660 -200 0 0 {name=l62 lab=EN_N}
C {lab_pin.sym} 1700 -170 0 1 {name=l63 lab=ZP}
C {lab_pin.sym} 1700 -200 0 1 {name=l64 lab=VDD}
C {ipin.sym} -160 -240 0 0 {name=p65 lab=A}
C {ipin.sym} -160 -200 0 0 {name=p66 lab=A_N}
C {ipin.sym} -160 -160 0 0 {name=p67 lab=EN}
C {opin.sym} 1880 -240 0 0 {name=p68 lab=Z}
C {iopin.sym} -160 -320 0 0 {name=p69 lab=VDD}
C {iopin.sym} -160 320 0 0 {name=p70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 120 0 0 {name=CUT
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 90 0 1 {name=l65 lab=Q}
C {lab_pin.sym} 460 120 0 0 {name=l66 lab=SET}
C {lab_pin.sym} 500 150 0 1 {name=l67 lab=QS}
C {lab_pin.sym} 500 120 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 120 0 0 {name=CUT_N
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 90 0 1 {name=l69 lab=QB}
C {lab_pin.sym} 940 120 0 0 {name=l70 lab=RESET}
C {lab_pin.sym} 980 150 0 1 {name=l71 lab=QBS}
C {lab_pin.sym} 980 120 0 1 {name=l72 lab=VSS}
