v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integ: written by design/schgen.tcl from design/src/integ.tcl, not edited by hand} 0 -260 0 0 0.4 0.4 {}
T {integrating capacitor, top plate on TRI} 0 -200 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=TRI}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=TRI}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=VSS}
T {0.46 pF each, four units give 1.84 pF of the 2.0 pF TRI node} -40 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 100 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l3 lab=TRI}
C {lab_pin.sym} 420 130 0 0 {name=l4 lab=VSS}
T {unit repeated, not m=, so the layout can centroid it} 380 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 100 0 0 {name=C3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 70 0 0 {name=l5 lab=TRI}
C {lab_pin.sym} 840 130 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 100 0 0 {name=C4 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 70 0 0 {name=l7 lab=TRI}
C {lab_pin.sym} 1260 130 0 0 {name=l8 lab=VSS}
