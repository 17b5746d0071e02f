.subckt three A B C
C1 A B 6f
.ends three
