.subckt right A B VSS
C1 A VSS 0.5f
.ends
