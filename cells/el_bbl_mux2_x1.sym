v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -90 40 -90 {}
L 4 40 -90 40 90 {}
L 4 40 90 -40 90 {}
L 4 -40 90 -40 -90 {}
L 4 -60 -70 -40 -70 {}
L 4 -60 -50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 -60 50 -40 50 {}
L 4 -60 70 -40 70 {}
L 4 40 -30 60 -30 {}
L 4 40 -10 60 -10 {}
L 7 0 -110 0 -90 {}
L 7 0 90 0 110 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=D0 dir=in}
B 5 -62.5 -52.5 -57.5 -47.5 {name=D0_N dir=in}
B 5 -62.5 -32.5 -57.5 -27.5 {name=D1 dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=D1_N dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=S dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=S_N dir=in}
B 5 -62.5 47.5 -57.5 52.5 {name=PC dir=in}
B 5 -62.5 67.5 -57.5 72.5 {name=PC_b dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=Y dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=Y_N dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {@symname} -35 75 0 0 0.15 0.15 {}
T {@name} 45 -105 0 0 0.2 0.2 {}
T {D0} -35 -75 0 0 0.12 0.12 {}
T {D0_N} -35 -55 0 0 0.12 0.12 {}
T {D1} -35 -35 0 0 0.12 0.12 {}
T {D1_N} -35 -15 0 0 0.12 0.12 {}
T {S} -35 5 0 0 0.12 0.12 {}
T {S_N} -35 25 0 0 0.12 0.12 {}
T {PC} -35 45 0 0 0.12 0.12 {}
T {PC_b} -35 65 0 0 0.12 0.12 {}
T {Y} 25 -35 0 0 0.12 0.12 {}
T {Y_N} 15 -15 0 0 0.12 0.12 {}
