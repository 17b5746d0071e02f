.subckt worst A A_N B Z
C1 A B 4f
C2 A Z 1f
.ends worst
