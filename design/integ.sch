v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integrating capacitor, top plate on TRI} 0 -260 0 0 0.25 0.25 {}
T {lead resistor: RAMP runs
Io Rz ahead of TRI, so the
comparator trips early by
the crossing-to-peak delay} -200 -200 0 0 0.2 0.2 {}
T {14 um: Rz C_T matches the
crossing-to-peak delay of the
drawn loop; wide body for
small mismatch} -200 -60 0 0 0.2 0.2 {}
T {0.43 pF each; with the
0.1 pF of plate fringe that
the extraction adds, four
units give 1.83 pF of the
2.0 pF ramp node} 100 90 0 0 0.2 0.2 {}
T {unit repeated, not m=,
so the layout can
centroid it} 340 90 0 0 0.2 0.2 {}
N -200 -160 -80 -160 {}
N -80 -160 -80 -130 {}
N -80 -70 -80 -30 {}
N -80 -70 120 -70 {}
N -100 -100 -120 -100 {}
N -120 -100 -120 70 {}
N -120 70 0 70 {}
N 120 -70 120 -30 {}
N 120 30 120 70 {}
N 360 -70 360 -30 {}
N 360 30 360 70 {}
N 600 -70 600 -30 {}
N 600 30 600 70 {}
N 840 -70 840 -30 {}
N 840 30 840 70 {}
N 120 -70 360 -70 {}
N 360 -70 600 -70 {}
N 600 -70 840 -70 {}
N 0 70 120 70 {}
N 120 70 360 70 {}
N 360 70 600 70 {}
N 600 70 840 70 {}
N 0 -30 -80 -30 {}
C {sky130_fd_pr/res_high_po_2p85.sym} -80 -100 0 0 {name=R1 L=14.0 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=C1 model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C2 model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3 model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=C4 model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {iopin.sym} -200 -160 0 1 {name=p3 lab=RAMP}
C {iopin.sym} 0 -30 0 0 {name=p1 lab=TRI}
C {iopin.sym} 0 70 0 1 {name=p2 lab=VSS}
