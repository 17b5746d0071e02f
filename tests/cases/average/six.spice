.subckt six N1 N2 N3 N4 N5 N6
C1 N1 N2 1f
.ends six
