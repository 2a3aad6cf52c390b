v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integrating capacitor, top plate on TRI} 0 -160 0 0 0.25 0.25 {}
T {0.43 pF each; with the
0.1 pF of plate fringe that
the extraction adds, four
units give 1.83 pF of the
2.0 pF TRI node} 100 90 0 0 0.2 0.2 {}
T {unit repeated, not m=,
so the layout can
centroid it} 340 90 0 0 0.2 0.2 {}
N 120 -70 120 -30 {}
N 120 30 120 70 {}
N 360 -70 360 -30 {}
N 360 30 360 70 {}
N 600 -70 600 -30 {}
N 600 30 600 70 {}
N 840 -70 840 -30 {}
N 840 30 840 70 {}
N 0 -70 120 -70 {}
N 120 -70 360 -70 {}
N 360 -70 600 -70 {}
N 600 -70 840 -70 {}
N 0 70 120 70 {}
N 120 70 360 70 {}
N 360 70 600 70 {}
N 600 70 840 70 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=C1 model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C2 model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3 model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=C4 model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {iopin.sym} 0 -70 0 1 {name=p1 lab=TRI}
C {iopin.sym} 0 70 0 1 {name=p2 lab=VSS}
