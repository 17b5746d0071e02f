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
B 5 -62.5 -32.5 -57.5 -28.5 {name=A dir=in}
B 5 -62.5 -12.5 -57.5 -8.5 {name=A_N dir=in}
B 5 -62.5 8.5 -57.5 12.5 {name=PC dir=in}
B 5 -62.5 28.5 -57.5 32.5 {name=PC_b dir=in}
B 5 -62.5 48.5 -57.5 52.5 {name=Y dir=in}
B 5 -62.5 68.5 -57.5 72.5 {name=Y_N dir=in}
B 5 -62.5 88.5 -57.5 92.5 {name=VDD dir=in}
B 5 -62.5 108.5 -57.5 112.5 {name=VSS dir=in}
