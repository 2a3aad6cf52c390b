.subckt top A B
C1 A VSS 1.5f
C2 B VSS many
.ends
