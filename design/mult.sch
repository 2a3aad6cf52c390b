v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mult: written by design/schgen.tcl from design/src/mult.tcl, not edited by hand} 0 -260 0 0 0.4 0.4 {}
T {square-law cross-coupled quad, X on the gates, Y on the sources through flipped followers} 0 -200 0 0 0.25 0.25 {}
T {out = 2 K (XP - XN)(YP - YN) with K of one quad device} 0 -170 0 0 0.25 0.25 {}
T {the quad's total current is constant, so the pmos mirror input is a replica of it and never steps} 0 -140 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 100 0 0 {name=MR1 W=0.6 L=8 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 70 0 0 {name=l17 lab=RP}
C {lab_pin.sym} 1660 100 0 1 {name=l18 lab=XP}
C {lab_pin.sym} 1700 130 0 0 {name=l19 lab=YSP}
C {lab_pin.sym} 1700 100 0 0 {name=l20 lab=VSS}
T {quarter-size replica, carries (IA + IB) / 4} 1640 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MR2 W=0.6 L=8 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=RP}
C {lab_pin.sym} -20 300 0 1 {name=l22 lab=XN}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=YSP}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 300 0 0 {name=MR3 W=0.6 L=8 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l25 lab=RP}
C {lab_pin.sym} 400 300 0 1 {name=l26 lab=XP}
C {lab_pin.sym} 440 330 0 0 {name=l27 lab=YSN}
C {lab_pin.sym} 440 300 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 300 0 0 {name=MR4 W=0.6 L=8 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l29 lab=RP}
C {lab_pin.sym} 820 300 0 1 {name=l30 lab=XN}
C {lab_pin.sym} 860 330 0 0 {name=l31 lab=YSN}
C {lab_pin.sym} 860 300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 300 0 0 {name=MF1 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=l33 lab=FP}
C {lab_pin.sym} 1240 300 0 1 {name=l34 lab=YP}
C {lab_pin.sym} 1280 330 0 0 {name=l35 lab=YSP}
C {lab_pin.sym} 1280 300 0 0 {name=l36 lab=VSS}
T {same type and L as the quad, so its body effect cancels the quad's} 1220 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=MS1 W=1.3 L=1.5 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l37 lab=YSP}
C {lab_pin.sym} 1660 300 0 1 {name=l38 lab=FP}
C {lab_pin.sym} 1700 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1700 300 0 0 {name=l40 lab=VSS}
T {narrow shunt in triode: low gm for loop stability, and FP high enough for the follower} 1640 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CF1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l41 lab=FP}
C {lab_pin.sym} 0 530 0 0 {name=l42 lab=VSS}
T {1 pF makes FP the dominant pole of the follower loop} -40 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 500 0 0 {name=MF2 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 470 0 0 {name=l43 lab=FN}
C {lab_pin.sym} 400 500 0 1 {name=l44 lab=YN}
C {lab_pin.sym} 440 530 0 0 {name=l45 lab=YSN}
C {lab_pin.sym} 440 500 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 500 0 0 {name=MS2 W=1.3 L=1.5 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 470 0 0 {name=l47 lab=YSN}
C {lab_pin.sym} 820 500 0 1 {name=l48 lab=FN}
C {lab_pin.sym} 860 530 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 860 500 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 500 0 0 {name=CF2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 470 0 0 {name=l51 lab=FN}
C {lab_pin.sym} 1260 530 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 500 0 0 {name=MIF1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 530 0 0 {name=l53 lab=FP}
C {lab_pin.sym} 1660 500 0 1 {name=l54 lab=PB}
C {lab_pin.sym} 1700 470 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1700 500 0 0 {name=l56 lab=VDD}
T {2 uA follower current} 1640 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MIF2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l57 lab=FN}
C {lab_pin.sym} -20 700 0 1 {name=l58 lab=PB}
C {lab_pin.sym} 20 670 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 20 700 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 700 0 0 {name=MB1 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 670 0 0 {name=l61 lab=IB}
C {lab_pin.sym} 400 700 0 1 {name=l62 lab=IB}
C {lab_pin.sym} 440 730 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 440 700 0 0 {name=l64 lab=VSS}
T {takes 2 uA from the bias cell} 380 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 700 0 0 {name=MB2 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 670 0 0 {name=l65 lab=PB}
C {lab_pin.sym} 820 700 0 1 {name=l66 lab=IB}
C {lab_pin.sym} 860 730 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 860 700 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 700 0 0 {name=MB3 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 730 0 0 {name=l69 lab=PB}
C {lab_pin.sym} 1240 700 0 1 {name=l70 lab=PB}
C {lab_pin.sym} 1280 670 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1280 700 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 700 0 0 {name=MB4 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 670 0 0 {name=l73 lab=VBC}
C {lab_pin.sym} 1660 700 0 1 {name=l74 lab=IB}
C {lab_pin.sym} 1700 730 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1700 700 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MB5 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l77 lab=VBC}
C {lab_pin.sym} -20 900 0 1 {name=l78 lab=VBC}
C {lab_pin.sym} 20 870 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 20 900 0 0 {name=l80 lab=VDD}
T {weak diode puts the pmos cascode gates at VDD - Vt - 2 Vov} -40 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 900 0 0 {name=MB6 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 930 0 0 {name=l81 lab=VBN}
C {lab_pin.sym} 400 900 0 1 {name=l82 lab=PB}
C {lab_pin.sym} 440 870 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 440 900 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 900 0 0 {name=MB7 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 870 0 0 {name=l85 lab=VBN}
C {lab_pin.sym} 820 900 0 1 {name=l86 lab=VBN}
C {lab_pin.sym} 860 930 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 860 900 0 0 {name=l88 lab=VSS}
T {weak diode for the nmos cascode gates} 800 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 900 0 0 {name=MB8 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 870 0 0 {name=l89 lab=PIN}
C {lab_pin.sym} 1240 900 0 1 {name=l90 lab=IB}
C {lab_pin.sym} 1280 930 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1280 900 0 0 {name=l92 lab=VSS}
T {1 uA pulls the mirror input, the replica sets the rest} 1220 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 900 0 0 {name=MP0A W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 930 0 0 {name=l93 lab=RP}
C {lab_pin.sym} 1660 900 0 1 {name=l94 lab=PIN}
C {lab_pin.sym} 1700 870 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1700 900 0 0 {name=l96 lab=VDD}
T {mirror unit; its drain sits where A and B sit, so the replica sees the quad's drain voltage} 1640 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=MP0B W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l97 lab=RP}
C {lab_pin.sym} -20 1100 0 1 {name=l98 lab=PIN}
C {lab_pin.sym} 20 1070 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 20 1100 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1100 0 0 {name=MP0C W=16 L=1 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1130 0 0 {name=l101 lab=PIN}
C {lab_pin.sym} 400 1100 0 1 {name=l102 lab=VBC}
C {lab_pin.sym} 440 1070 0 0 {name=l103 lab=RP}
C {lab_pin.sym} 440 1100 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1100 0 0 {name=MPA1 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1130 0 0 {name=l105 lab=A}
C {lab_pin.sym} 820 1100 0 1 {name=l106 lab=PIN}
C {lab_pin.sym} 860 1070 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 860 1100 0 0 {name=l108 lab=VDD}
T {five units against two give I_P = 2.5 (Ir + 1 uA), above the largest half current} 800 1145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1100 0 0 {name=MPA2 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1130 0 0 {name=l109 lab=A}
C {lab_pin.sym} 1240 1100 0 1 {name=l110 lab=PIN}
C {lab_pin.sym} 1280 1070 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1280 1100 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1100 0 0 {name=MPA3 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1130 0 0 {name=l113 lab=A}
C {lab_pin.sym} 1660 1100 0 1 {name=l114 lab=PIN}
C {lab_pin.sym} 1700 1070 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1700 1100 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MPA4 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l117 lab=A}
C {lab_pin.sym} -20 1300 0 1 {name=l118 lab=PIN}
C {lab_pin.sym} 20 1270 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 20 1300 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1300 0 0 {name=MPA5 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1330 0 0 {name=l121 lab=A}
C {lab_pin.sym} 400 1300 0 1 {name=l122 lab=PIN}
C {lab_pin.sym} 440 1270 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 440 1300 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1300 0 0 {name=MPB1 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1330 0 0 {name=l125 lab=B}
C {lab_pin.sym} 820 1300 0 1 {name=l126 lab=PIN}
C {lab_pin.sym} 860 1270 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 860 1300 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1300 0 0 {name=MPB2 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 0 {name=l129 lab=B}
C {lab_pin.sym} 1240 1300 0 1 {name=l130 lab=PIN}
C {lab_pin.sym} 1280 1270 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1280 1300 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1300 0 0 {name=MPB3 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1330 0 0 {name=l133 lab=B}
C {lab_pin.sym} 1660 1300 0 1 {name=l134 lab=PIN}
C {lab_pin.sym} 1700 1270 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 1700 1300 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MPB4 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l137 lab=B}
C {lab_pin.sym} -20 1500 0 1 {name=l138 lab=PIN}
C {lab_pin.sym} 20 1470 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1500 0 0 {name=MPB5 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1530 0 0 {name=l141 lab=B}
C {lab_pin.sym} 400 1500 0 1 {name=l142 lab=PIN}
C {lab_pin.sym} 440 1470 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 440 1500 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1500 0 0 {name=MCA W=16 L=1 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1530 0 0 {name=l145 lab=OUT}
C {lab_pin.sym} 820 1500 0 1 {name=l146 lab=VBC}
C {lab_pin.sym} 860 1470 0 0 {name=l147 lab=A}
C {lab_pin.sym} 860 1500 0 0 {name=l148 lab=VDD}
T {folds I_P - IA into the output} 800 1545 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1500 0 0 {name=MCB W=16 L=1 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 0 {name=l149 lab=NB}
C {lab_pin.sym} 1240 1500 0 1 {name=l150 lab=VBC}
C {lab_pin.sym} 1280 1470 0 0 {name=l151 lab=B}
C {lab_pin.sym} 1280 1500 0 0 {name=l152 lab=VDD}
T {folds I_P - IB into the nmos mirror} 1220 1545 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1500 0 0 {name=MN0C W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1470 0 0 {name=l153 lab=NB}
C {lab_pin.sym} 1660 1500 0 1 {name=l154 lab=VBN}
C {lab_pin.sym} 1700 1530 0 0 {name=l155 lab=NC}
C {lab_pin.sym} 1700 1500 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MN0 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l157 lab=NC}
C {lab_pin.sym} -20 1700 0 1 {name=l158 lab=NB}
C {lab_pin.sym} 20 1730 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 20 1700 0 0 {name=l160 lab=VSS}
T {wide-swing nmos mirror carries about half the quad current} -40 1745 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1700 0 0 {name=MN1C W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1670 0 0 {name=l161 lab=OUT}
C {lab_pin.sym} 400 1700 0 1 {name=l162 lab=VBN}
C {lab_pin.sym} 440 1730 0 0 {name=l163 lab=ND}
C {lab_pin.sym} 440 1700 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 1700 0 0 {name=MN1 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1670 0 0 {name=l165 lab=ND}
C {lab_pin.sym} 820 1700 0 1 {name=l166 lab=NB}
C {lab_pin.sym} 860 1730 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 860 1700 0 0 {name=l168 lab=VSS}
