v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mult: written by design/schgen.tcl from design/src/mult.tcl, not edited by hand} 0 -260 0 0 0.4 0.4 {}
T {square-law cross-coupled quad, X on the gates, Y on the sources through flipped followers} 0 -200 0 0 0.25 0.25 {}
T {out = 2 K (XP - XN)(YP - YN) with K of one quad device} 0 -170 0 0 0.25 0.25 {}
T {the pmos sources follow a replica of the YSN sum, which never steps with X and always exceeds the larger drain sum} 0 -140 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=XP}
C {ipin.sym} -300 120 0 0 {name=p4 lab=XN}
C {ipin.sym} -300 160 0 0 {name=p5 lab=YP}
C {ipin.sym} -300 200 0 0 {name=p6 lab=YN}
C {opin.sym} -300 240 0 0 {name=p7 lab=OUT}
C {ipin.sym} -300 280 0 0 {name=p8 lab=IB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M1 W=2.4 L=8 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 100 0 1 {name=l2 lab=XP}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=YSP}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
T {quad, K = 32 uA/V2 each; L = 8 keeps square law and matching} -40 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 100 0 0 {name=M2 W=2.4 L=8 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l5 lab=B}
C {lab_pin.sym} 400 100 0 1 {name=l6 lab=XN}
C {lab_pin.sym} 440 130 0 0 {name=l7 lab=YSP}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 100 0 0 {name=M3 W=2.4 L=8 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 70 0 0 {name=l9 lab=B}
C {lab_pin.sym} 820 100 0 1 {name=l10 lab=XP}
C {lab_pin.sym} 860 130 0 0 {name=l11 lab=YSN}
C {lab_pin.sym} 860 100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 100 0 0 {name=M4 W=2.4 L=8 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 70 0 0 {name=l13 lab=A}
C {lab_pin.sym} 1240 100 0 1 {name=l14 lab=XN}
C {lab_pin.sym} 1280 130 0 0 {name=l15 lab=YSN}
C {lab_pin.sym} 1280 100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 100 0 0 {name=MR3 W=1.2 L=8 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 70 0 0 {name=l17 lab=RP}
C {lab_pin.sym} 1660 100 0 1 {name=l18 lab=XP}
C {lab_pin.sym} 1700 130 0 0 {name=l19 lab=YSN}
C {lab_pin.sym} 1700 100 0 0 {name=l20 lab=VSS}
T {half-size M3 and M4: (I3 + I4) / 2, the larger source sum while Vset > 0, and the same in both X states} 1640 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MR4 W=1.2 L=8 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=RP}
C {lab_pin.sym} -20 300 0 1 {name=l22 lab=XN}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=YSN}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 300 0 0 {name=MF1 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l25 lab=FP}
C {lab_pin.sym} 400 300 0 1 {name=l26 lab=YP}
C {lab_pin.sym} 440 330 0 0 {name=l27 lab=YSP}
C {lab_pin.sym} 440 300 0 0 {name=l28 lab=VSS}
T {same type and L as the quad, so its body effect cancels the quad's} 380 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=MS1 W=2 L=1.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l29 lab=YSP}
C {lab_pin.sym} 820 300 0 1 {name=l30 lab=FP}
C {lab_pin.sym} 860 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 860 300 0 0 {name=l32 lab=VSS}
T {shunt in triode; narrower than MS2, so FP stays high enough for MF1 at ff_hot} 800 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 300 0 0 {name=CF1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 270 0 0 {name=l33 lab=FP}
C {lab_pin.sym} 1260 330 0 0 {name=l34 lab=VSS}
T {1 pF makes FP the dominant pole of the follower loop} 1220 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 300 0 0 {name=MF2 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l35 lab=FN}
C {lab_pin.sym} 1660 300 0 1 {name=l36 lab=YN}
C {lab_pin.sym} 1700 330 0 0 {name=l37 lab=YSN}
C {lab_pin.sym} 1700 300 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MS2 W=3 L=1.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l39 lab=YSN}
C {lab_pin.sym} -20 500 0 1 {name=l40 lab=FN}
C {lab_pin.sym} 20 530 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l42 lab=VSS}
T {sinks the larger source sum and the replica, 30 uA at 0.14 V of YSN at ss_cold; narrow enough for the loop} -40 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 500 0 0 {name=CF2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l43 lab=FN}
C {lab_pin.sym} 420 530 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 500 0 0 {name=MIF1 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 530 0 0 {name=l45 lab=FP}
C {lab_pin.sym} 820 500 0 1 {name=l46 lab=PB}
C {lab_pin.sym} 860 470 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 860 500 0 0 {name=l48 lab=VDD}
T {2 uA follower current; pfet_01v8 and large, as a 1% mismatch here is 0.4 mV of Y offset} 800 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 500 0 0 {name=MIF2 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 530 0 0 {name=l49 lab=FN}
C {lab_pin.sym} 1240 500 0 1 {name=l50 lab=PB}
C {lab_pin.sym} 1280 470 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1280 500 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 500 0 0 {name=MB1 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 470 0 0 {name=l53 lab=IB}
C {lab_pin.sym} 1660 500 0 1 {name=l54 lab=IB}
C {lab_pin.sym} 1700 530 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1700 500 0 0 {name=l56 lab=VSS}
T {takes 2 uA from the bias cell} 1640 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MB2 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l57 lab=PB}
C {lab_pin.sym} -20 700 0 1 {name=l58 lab=IB}
C {lab_pin.sym} 20 730 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 700 0 0 {name=MB3 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 730 0 0 {name=l61 lab=PB}
C {lab_pin.sym} 400 700 0 1 {name=l62 lab=PB}
C {lab_pin.sym} 440 670 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 440 700 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 700 0 0 {name=MB8 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 670 0 0 {name=l65 lab=PIN}
C {lab_pin.sym} 820 700 0 1 {name=l66 lab=IB}
C {lab_pin.sym} 860 730 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 860 700 0 0 {name=l68 lab=VSS}
T {1 uA on the mirror input: a fixed 2 uA of fold current that keeps the nmos mirror alive near Vset = 0} 800 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 700 0 0 {name=MB9 W=10 L=5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 730 0 0 {name=l69 lab=CB}
C {lab_pin.sym} 1240 700 0 1 {name=l70 lab=PIN}
C {lab_pin.sym} 1280 670 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1280 700 0 0 {name=l72 lab=VDD}
T {half a source unit, I_P / 8} 1220 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 700 0 0 {name=MB10 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 670 0 0 {name=l73 lab=CB}
C {lab_pin.sym} 1660 700 0 1 {name=l74 lab=CB}
C {lab_pin.sym} 1700 730 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1700 700 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MB4 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l77 lab=VBC}
C {lab_pin.sym} -20 900 0 1 {name=l78 lab=CB}
C {lab_pin.sym} 20 930 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 900 0 0 {name=MB5 W=0.6 L=1.2 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 930 0 0 {name=l81 lab=VBC}
C {lab_pin.sym} 400 900 0 1 {name=l82 lab=VBC}
C {lab_pin.sym} 440 870 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 440 900 0 0 {name=l84 lab=VDD}
T {diode of the cascode type at a short L like it: VBC tracks the cascode threshold and the source Vdsat over 1.62 to 1.98 V and -40 to 125 C} 380 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 900 0 0 {name=MB6 W=10 L=5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 930 0 0 {name=l85 lab=VBN}
C {lab_pin.sym} 820 900 0 1 {name=l86 lab=PIN}
C {lab_pin.sym} 860 870 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 860 900 0 0 {name=l88 lab=VDD}
T {half a source unit, so VBN follows the scale of the nmos mirror current} 800 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 900 0 0 {name=MB7 W=0.42 L=6.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 870 0 0 {name=l89 lab=VBN}
C {lab_pin.sym} 1240 900 0 1 {name=l90 lab=VBN}
C {lab_pin.sym} 1280 930 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1280 900 0 0 {name=l92 lab=VSS}
T {an eighth of the mirror W/L at half its current: VBN near Vt + 2 Vov of the mirror} 1220 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 900 0 0 {name=MU2 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 930 0 0 {name=l93 lab=UP}
C {lab_pin.sym} 1660 900 0 1 {name=l94 lab=RP}
C {lab_pin.sym} 1700 870 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1700 900 0 0 {name=l96 lab=VDD}
T {weak, so UP falls once RP rises above about 0.6 V} 1640 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MU3 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l97 lab=UP}
C {lab_pin.sym} -20 1100 0 1 {name=l98 lab=RP}
C {lab_pin.sym} 20 1130 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=MU1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l101 lab=PIN}
C {lab_pin.sym} 400 1100 0 1 {name=l102 lab=UP}
C {lab_pin.sym} 440 1130 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 440 1100 0 0 {name=l104 lab=VSS}
T {pulls the large gate of the pmos sources down while the replica drain RP is still low} 380 1145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1100 0 0 {name=MP0A W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1130 0 0 {name=l105 lab=RP}
C {lab_pin.sym} 820 1100 0 1 {name=l106 lab=PIN}
C {lab_pin.sym} 860 1070 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 860 1100 0 0 {name=l108 lab=VDD}
T {pfet_01v8 for its lower mismatch; W/L 4 keeps Vdsat near 0.2 V at ss_cold, and area sets the offset} 800 1145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1100 0 0 {name=MP0B W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1130 0 0 {name=l109 lab=RP}
C {lab_pin.sym} 1240 1100 0 1 {name=l110 lab=PIN}
C {lab_pin.sym} 1280 1070 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1280 1100 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1100 0 0 {name=MP0C W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1130 0 0 {name=l113 lab=PIN}
C {lab_pin.sym} 1660 1100 0 1 {name=l114 lab=VBC}
C {lab_pin.sym} 1700 1070 0 0 {name=l115 lab=RP}
C {lab_pin.sym} 1700 1100 0 0 {name=l116 lab=VDD}
T {cascode, so RP sits where A and B sit and the replica sees the quad's drain voltage} 1640 1145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPA1 W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l117 lab=A}
C {lab_pin.sym} -20 1300 0 1 {name=l118 lab=PIN}
C {lab_pin.sym} 20 1270 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 20 1300 0 0 {name=l120 lab=VDD}
T {four units against two: I_P = I3 + I4 + 2 uA, above the larger drain sum at every corner} -40 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=MPA2 W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1330 0 0 {name=l121 lab=A}
C {lab_pin.sym} 400 1300 0 1 {name=l122 lab=PIN}
C {lab_pin.sym} 440 1270 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 440 1300 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 1300 0 0 {name=MPA3 W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1330 0 0 {name=l125 lab=A}
C {lab_pin.sym} 820 1300 0 1 {name=l126 lab=PIN}
C {lab_pin.sym} 860 1270 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 860 1300 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1300 0 0 {name=MPA4 W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 0 {name=l129 lab=A}
C {lab_pin.sym} 1240 1300 0 1 {name=l130 lab=PIN}
C {lab_pin.sym} 1280 1270 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1280 1300 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1300 0 0 {name=MPB1 W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1330 0 0 {name=l133 lab=B}
C {lab_pin.sym} 1660 1300 0 1 {name=l134 lab=PIN}
C {lab_pin.sym} 1700 1270 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 1700 1300 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPB2 W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l137 lab=B}
C {lab_pin.sym} -20 1500 0 1 {name=l138 lab=PIN}
C {lab_pin.sym} 20 1470 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 1500 0 0 {name=MPB3 W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1530 0 0 {name=l141 lab=B}
C {lab_pin.sym} 400 1500 0 1 {name=l142 lab=PIN}
C {lab_pin.sym} 440 1470 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 440 1500 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 1500 0 0 {name=MPB4 W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1530 0 0 {name=l145 lab=B}
C {lab_pin.sym} 820 1500 0 1 {name=l146 lab=PIN}
C {lab_pin.sym} 860 1470 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 860 1500 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1500 0 0 {name=MCA W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 0 {name=l149 lab=OUT}
C {lab_pin.sym} 1240 1500 0 1 {name=l150 lab=VBC}
C {lab_pin.sym} 1280 1470 0 0 {name=l151 lab=A}
C {lab_pin.sym} 1280 1500 0 0 {name=l152 lab=VDD}
T {folds I_P - IA into the output; short, as its gate capacitance loads A} 1220 1545 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1500 0 0 {name=MCB W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 0 {name=l153 lab=NB}
C {lab_pin.sym} 1660 1500 0 1 {name=l154 lab=VBC}
C {lab_pin.sym} 1700 1470 0 0 {name=l155 lab=B}
C {lab_pin.sym} 1700 1500 0 0 {name=l156 lab=VDD}
T {folds I_P - IB into the nmos mirror} 1640 1545 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MN0C W=12 L=1 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l157 lab=NB}
C {lab_pin.sym} -20 1700 0 1 {name=l158 lab=VBN}
C {lab_pin.sym} 20 1730 0 0 {name=l159 lab=NC}
C {lab_pin.sym} 20 1700 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 1700 0 0 {name=MN0 W=2.5 L=4 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1670 0 0 {name=l161 lab=NC}
C {lab_pin.sym} 400 1700 0 1 {name=l162 lab=NB}
C {lab_pin.sym} 440 1730 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 440 1700 0 0 {name=l164 lab=VSS}
T {carries the signal of the B side: W/L 0.5 runs it near 0.3 V of overdrive, which halves its offset for the same speed as a wide one} 380 1745 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1700 0 0 {name=MN1C W=12 L=1 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1670 0 0 {name=l165 lab=OUT}
C {lab_pin.sym} 820 1700 0 1 {name=l166 lab=VBN}
C {lab_pin.sym} 860 1730 0 0 {name=l167 lab=ND}
C {lab_pin.sym} 860 1700 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1700 0 0 {name=MN1 W=2.5 L=4 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 0 {name=l169 lab=ND}
C {lab_pin.sym} 1240 1700 0 1 {name=l170 lab=NB}
C {lab_pin.sym} 1280 1730 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 1280 1700 0 0 {name=l172 lab=VSS}
