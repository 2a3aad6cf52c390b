* extraction of one cell
.subckt left A OUT VSS
C1 A VSS 0.5f
C2 A OUT 0.25f
.ends
