* two cells and the wiring between them
.subckt inner A B
C1 A B 9f
.ends
.subckt top A B OUT
X1 A B inner
C1 A VSS 1.5f
C2 B VSS 0.5f
C3 A B 250a
C4 OUT VSS 0.002p
C5 OUT VSS 3e-15
.ends
