v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/ntap1.sym} 0 -80 0 0 {name=R1
model=ntap1
spiceprefix=X
w=0.96e-6
l=0.30e-6
}
C {sg13g2_pr/ptap1.sym} 0 80 0 0 {name=R2
model=ptap1
spiceprefix=X
w=0.96e-6
l=0.30e-6
}
C {lab_pin.sym} 0 -110 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} 0 -50 0 0 {name=p2 lab=VDD}
C {lab_pin.sym} 0 50 0 0 {name=p3 lab=VSS}
C {lab_pin.sym} 0 110 0 0 {name=p4 lab=VSS}
C {iopin.sym} -120 -110 0 0 {name=p5 lab=VDD}
C {iopin.sym} -120 110 0 0 {name=p6 lab=VSS}
