v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 40 -30 60 -30 {}
L 7 0 -70 0 -50 {}
L 7 0 50 0 70 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=A dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=A_N dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=EN dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=Z dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -35 35 0 0 0.15 0.15 {}
T {@name} 45 -65 0 0 0.2 0.2 {}
T {A} -35 -35 0 0 0.12 0.12 {}
T {A_N} -35 -15 0 0 0.12 0.12 {}
T {EN} -35 5 0 0 0.12 0.12 {}
T {Z} 25 -35 0 0 0.12 0.12 {}
