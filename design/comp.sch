v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp: written by design/schgen.tcl from design/src/comp.tcl, not edited by hand} 0 -260 0 0 0.4 0.4 {}
T {lvt input pair with diode loads, second lvt pair, push-pull mirrors into X, inverter and nor with EN} 0 -200 0 0 0.25 0.25 {}
T {every node ahead of X is low impedance, so the ramp is followed with little lag and X alone slews} 0 -170 0 0 0.25 0.25 {}
T {EN low grounds NB and X, opens the header of the second stage and holds OUT low} 0 -140 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 120 0 0 {name=p4 lab=INN}
C {opin.sym} -300 160 0 0 {name=p5 lab=OUT}
C {ipin.sym} -300 200 0 0 {name=p6 lab=IB}
C {ipin.sym} -300 240 0 0 {name=p7 lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MEP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} -20 100 0 1 {name=l2 lab=EN}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=MEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 400 100 0 1 {name=l6 lab=EN}
C {lab_pin.sym} 440 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MB W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 70 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 820 100 0 1 {name=l10 lab=IB}
C {lab_pin.sym} 860 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 860 100 0 0 {name=l12 lab=VSS}
T {takes the 2 uA from the bias cell} 800 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 100 0 0 {name=MBS W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 70 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 1240 100 0 1 {name=l14 lab=EN}
C {lab_pin.sym} 1280 130 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 1280 100 0 0 {name=l16 lab=VSS}
T {passes the diode gate to NB while EN is high} 1220 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=MBO W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 70 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 1660 100 0 1 {name=l18 lab=ENB}
C {lab_pin.sym} 1700 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MT1 W=8 L=1 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=T1}
C {lab_pin.sym} -20 300 0 1 {name=l22 lab=NB}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VSS}
T {four fingers of the diode, 8 uA} -40 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 300 0 0 {name=M1 W=4 L=0.25 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l25 lab=A}
C {lab_pin.sym} 400 300 0 1 {name=l26 lab=INP}
C {lab_pin.sym} 440 330 0 0 {name=l27 lab=T1}
C {lab_pin.sym} 440 300 0 0 {name=l28 lab=VSS}
T {lvt, so the tail keeps 0.1 V at 0.75 V in and ss_cold} 380 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 300 0 0 {name=M2 W=4 L=0.25 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l29 lab=B}
C {lab_pin.sym} 820 300 0 1 {name=l30 lab=INN}
C {lab_pin.sym} 860 330 0 0 {name=l31 lab=T1}
C {lab_pin.sym} 860 300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 300 0 0 {name=MD1 W=0.6 L=0.35 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 330 0 0 {name=l33 lab=A}
C {lab_pin.sym} 1240 300 0 1 {name=l34 lab=A}
C {lab_pin.sym} 1280 270 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1280 300 0 0 {name=l36 lab=VDD}
T {diode load, gain about 4 with little lag} 1220 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 300 0 0 {name=MD2 W=0.6 L=0.35 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 330 0 0 {name=l37 lab=B}
C {lab_pin.sym} 1660 300 0 1 {name=l38 lab=B}
C {lab_pin.sym} 1700 270 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1700 300 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MT2 W=8 L=1 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=T2}
C {lab_pin.sym} -20 500 0 1 {name=l42 lab=NB}
C {lab_pin.sym} 20 530 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l44 lab=VSS}
T {8 uA} -40 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 500 0 0 {name=M3 W=1 L=0.25 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 470 0 0 {name=l45 lab=C}
C {lab_pin.sym} 400 500 0 1 {name=l46 lab=A}
C {lab_pin.sym} 440 530 0 0 {name=l47 lab=T2}
C {lab_pin.sym} 440 500 0 0 {name=l48 lab=VSS}
T {small, as it loads A and B} 380 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 500 0 0 {name=M4 W=1 L=0.25 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 470 0 0 {name=l49 lab=D}
C {lab_pin.sym} 820 500 0 1 {name=l50 lab=B}
C {lab_pin.sym} 860 530 0 0 {name=l51 lab=T2}
C {lab_pin.sym} 860 500 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1260 500 0 0 {name=MH W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 530 0 0 {name=l53 lab=VP}
C {lab_pin.sym} 1240 500 0 1 {name=l54 lab=ENB}
C {lab_pin.sym} 1280 470 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1280 500 0 0 {name=l56 lab=VDD}
T {L = 0.3, as at 0.15 it leaks 0.1 uA at ff_hot} 1220 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 500 0 0 {name=MD3 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 530 0 0 {name=l57 lab=C}
C {lab_pin.sym} 1660 500 0 1 {name=l58 lab=C}
C {lab_pin.sym} 1700 470 0 0 {name=l59 lab=VP}
C {lab_pin.sym} 1700 500 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MD4 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l61 lab=D}
C {lab_pin.sym} -20 700 0 1 {name=l62 lab=D}
C {lab_pin.sym} 20 670 0 0 {name=l63 lab=VP}
C {lab_pin.sym} 20 700 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 700 0 0 {name=M5 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 730 0 0 {name=l65 lab=X}
C {lab_pin.sym} 400 700 0 1 {name=l66 lab=D}
C {lab_pin.sym} 440 670 0 0 {name=l67 lab=VP}
C {lab_pin.sym} 440 700 0 0 {name=l68 lab=VDD}
T {twice the diode} 380 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 700 0 0 {name=M6 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 730 0 0 {name=l69 lab=E}
C {lab_pin.sym} 820 700 0 1 {name=l70 lab=C}
C {lab_pin.sym} 860 670 0 0 {name=l71 lab=VP}
C {lab_pin.sym} 860 700 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 700 0 0 {name=M7 W=1 L=0.25 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 670 0 0 {name=l73 lab=E}
C {lab_pin.sym} 1240 700 0 1 {name=l74 lab=E}
C {lab_pin.sym} 1280 730 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1280 700 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 700 0 0 {name=M8 W=0.85 L=0.25 nf=1 mult=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 670 0 0 {name=l77 lab=X}
C {lab_pin.sym} 1660 700 0 1 {name=l78 lab=E}
C {lab_pin.sym} 1700 730 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1700 700 0 0 {name=l80 lab=VSS}
T {0.85 of M7 balances X at the inverter threshold at tt, as M6 sees the larger drain voltage} 1640 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MXO W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l81 lab=X}
C {lab_pin.sym} -20 900 0 1 {name=l82 lab=ENB}
C {lab_pin.sym} 20 930 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 900 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 870 0 0 {name=l85 lab=Y}
C {lab_pin.sym} 400 900 0 1 {name=l86 lab=X}
C {lab_pin.sym} 440 930 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 440 900 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 900 0 0 {name=MI1P W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 930 0 0 {name=l89 lab=Y}
C {lab_pin.sym} 820 900 0 1 {name=l90 lab=X}
C {lab_pin.sym} 860 870 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 860 900 0 0 {name=l92 lab=VDD}
T {threshold near the balance of X} 800 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 900 0 0 {name=MO1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 930 0 0 {name=l93 lab=OM}
C {lab_pin.sym} 1240 900 0 1 {name=l94 lab=ENB}
C {lab_pin.sym} 1280 870 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1280 900 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 900 0 0 {name=MO2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 930 0 0 {name=l97 lab=OUT}
C {lab_pin.sym} 1660 900 0 1 {name=l98 lab=Y}
C {lab_pin.sym} 1700 870 0 0 {name=l99 lab=OM}
C {lab_pin.sym} 1700 900 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MO3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l101 lab=OUT}
C {lab_pin.sym} -20 1100 0 1 {name=l102 lab=Y}
C {lab_pin.sym} 20 1130 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=MO4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l105 lab=OUT}
C {lab_pin.sym} 400 1100 0 1 {name=l106 lab=ENB}
C {lab_pin.sym} 440 1130 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 440 1100 0 0 {name=l108 lab=VSS}
