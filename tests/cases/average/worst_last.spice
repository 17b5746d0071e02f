.subckt worst A A_N B Z
C1 A B 1f
C2 A Z 4f
.ends worst
