v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {square-law cross-coupled quad, X on the gates, Y on the sources through flipped followers
out = 2 K (XP - XN)(YP - YN) with K of one quad device
the pmos sources follow a replica of the YSN sum, which never steps with X and always exceeds the larger drain sum} -160 -190 0 0 0.25 0.25 {}
T {bias} 330 470 0 0 0.3 0.3 {}
T {takes 2 uA from the
bias cell} 335 690 0 0 0.2 0.2 {}
T {1 uA on the mirror input: a
fixed 2 uA of fold current
that keeps the nmos mirror
alive near Vset = 0} -140 630 0 0 0.2 0.2 {}
T {cascode gate bias} 870 470 0 0 0.3 0.3 {}
T {half a source unit, I_P / 8} 870 160 0 0 0.2 0.2 {}
T {diode of the cascode type at a short L
like it: VBC tracks the cascode
threshold and the source Vdsat over
1.62 to 1.98 V and -40 to 125 C; W sets
the split of headroom between the
sources at ss_cold and MCA at ff,
1.62 V and 125 C (60 and 56 mV)} 1070 160 0 0 0.2 0.2 {}
T {half a source unit, so VBN
follows the scale of the
nmos mirror current} 1310 160 0 0 0.2 0.2 {}
T {an eighth of the mirror W/L
at half its current: VBN
near Vt + 2 Vov of the
mirror} 1310 610 0 0 0.2 0.2 {}
T {start-up} 1550 470 0 0 0.3 0.3 {}
T {weak, so UP falls once RP
rises above about 0.6 V} 1560 160 0 0 0.2 0.2 {}
T {pulls the large gate of the
pmos sources down while the
replica drain RP is still low} 1760 600 0 0 0.2 0.2 {}
T {pmos sources} 1880 -110 0 0 0.3 0.3 {}
T {pfet_01v8 for its lower mismatch; W/L 4 keeps Vdsat near 0.2
V at ss_cold, and area sets the offset} 1880 -80 0 0 0.2 0.2 {}
T {four units against two: I_P = I3 + I4 + 2 uA, above the
larger drain sum at every corner} 3000 -80 0 0 0.2 0.2 {}
T {cascode, so RP sits where A and B sit and the
replica sees the quad's drain voltage} 1955 292 0 0 0.2 0.2 {}
T {replica} 1955 450 0 0 0.3 0.3 {}
T {one finger of M3 and M4: (I3 + I4) / 2, the
larger source sum while Vset > 0, and the
same in both X states} 1955 478 0 0 0.2 0.2 {}
T {quad} 2890 310 0 0 0.3 0.3 {}
T {quad, K = 32 uA/V2 each; L = 7.5 keeps
square law and matching; two 1.2 um
fingers, the unit of the drawn array} 2890 338 0 0 0.2 0.2 {}
T {Y followers} 2520 470 0 0 0.3 0.3 {}
T {sinks the larger source sum and the
replica, 30 uA at 0.14 V of YSN at
ss_cold; narrow enough for the loop} 2520 740 0 0 0.2 0.2 {}
T {2 uA follower current; pfet_01v8 and
large, as a 1% mismatch here is 0.4 mV
of Y offset} 3560 500 0 0 0.2 0.2 {}
T {same type and L as the quad, so its body
effect cancels the quad's} 3560 620 0 0 0.2 0.2 {}
T {shunt in triode; narrower than MS2, so
FP stays high enough for MF1 at ff_hot} 3560 730 0 0 0.2 0.2 {}
T {1 pF makes FP the dominant pole of
the follower loop} 2960 800 0 0 0.2 0.2 {}
T {folded cascodes} 4100 165 0 0 0.3 0.3 {}
T {folds I_P - IB into the nmos mirror} 4040 310 0 0 0.2 0.2 {}
T {folds I_P - IA into the output;
short, as its gate capacitance
loads A; wide, two fingers, as its
Vov comes out of the sources' headroom} 4620 250 0 0 0.2 0.2 {}
T {nmos mirror} 4195 600 0 0 0.3 0.3 {}
T {carries the signal of the B side: W/L 0.5
runs it near 0.3 V of overdrive, which
halves its offset for the same speed as a
wide one} 4195 690 0 0 0.2 0.2 {}
N 150 820 180 820 {lab=VSS}
N 370 820 400 820 {lab=VSS}
N 620 820 650 820 {lab=VSS}
N 620 60 650 60 {lab=VDD}
N 180 850 180 900 {lab=VSS}
N 400 850 400 900 {lab=VSS}
N 620 850 620 900 {lab=VSS}
N 620 0 620 30 {lab=VDD}
N 180 740 180 790 {lab=PIN}
N 220 820 240 820 {lab=IB}
N 240 740 240 820 {lab=IB}
N 240 740 320 740 {lab=IB}
N 320 740 400 740 {lab=IB}
N 400 740 480 740 {lab=IB}
N 480 740 480 820 {lab=IB}
N 400 740 400 790 {lab=IB}
N 440 820 480 820 {lab=IB}
N 480 820 580 820 {lab=IB}
N -160 600 320 600 {lab=IB}
N 320 600 320 740 {lab=IB}
N 620 90 620 130 {lab=PB}
N 620 130 620 400 {lab=PB}
N 620 400 620 790 {lab=PB}
N 560 130 620 130 {lab=PB}
N 560 60 560 130 {lab=PB}
N 560 60 580 60 {lab=PB}
N 620 400 680 400 {lab=PB}
N 860 60 890 60 {lab=VDD}
N 830 820 860 820 {lab=VSS}
N 1060 820 1090 820 {lab=VSS}
N 1060 60 1090 60 {lab=VDD}
N 860 0 860 30 {lab=VDD}
N 1060 0 1060 30 {lab=VDD}
N 860 850 860 900 {lab=VSS}
N 1060 850 1060 900 {lab=VSS}
N 860 90 860 760 {lab=CB}
N 860 760 860 790 {lab=CB}
N 860 760 940 760 {lab=CB}
N 940 760 940 820 {lab=CB}
N 900 820 940 820 {lab=CB}
N 940 820 1020 820 {lab=CB}
N 1060 90 1060 130 {lab=VBC}
N 1060 130 1060 400 {lab=VBC}
N 1060 400 1060 790 {lab=VBC}
N 1000 130 1060 130 {lab=VBC}
N 1000 60 1000 130 {lab=VBC}
N 1000 60 1020 60 {lab=VBC}
N 1060 400 1120 400 {lab=VBC}
N 1300 60 1330 60 {lab=VDD}
N 1300 820 1330 820 {lab=VSS}
N 1300 0 1300 30 {lab=VDD}
N 1300 850 1300 900 {lab=VSS}
N 1300 90 1300 400 {lab=VBN}
N 1300 400 1300 760 {lab=VBN}
N 1300 760 1300 790 {lab=VBN}
N 1240 760 1300 760 {lab=VBN}
N 1240 760 1240 820 {lab=VBN}
N 1240 820 1260 820 {lab=VBN}
N 1300 400 1360 400 {lab=VBN}
N 1540 60 1570 60 {lab=VDD}
N 1540 820 1570 820 {lab=VSS}
N 1740 820 1770 820 {lab=VSS}
N 1540 0 1540 30 {lab=VDD}
N 1540 850 1540 900 {lab=VSS}
N 1740 850 1740 900 {lab=VSS}
N 1480 60 1500 60 {lab=RP}
N 1480 60 1480 440 {lab=RP}
N 1480 440 1480 820 {lab=RP}
N 1480 820 1500 820 {lab=RP}
N 1540 90 1540 700 {lab=UP}
N 1540 700 1540 790 {lab=UP}
N 1540 700 1620 700 {lab=UP}
N 1620 700 1680 700 {lab=UP}
N 1680 700 1680 820 {lab=UP}
N 1680 820 1700 820 {lab=UP}
N 1740 740 1740 790 {lab=PIN}
N 1910 60 1940 60 {lab=VDD}
N 2220 60 2250 60 {lab=VDD}
N 1940 0 1940 30 {lab=VDD}
N 2220 0 2220 30 {lab=VDD}
N 1980 60 2080 60 {lab=PIN}
N 2080 60 2180 60 {lab=PIN}
N 2390 60 2420 60 {lab=VDD}
N 2560 60 2590 60 {lab=VDD}
N 2420 0 2420 30 {lab=VDD}
N 2560 0 2560 30 {lab=VDD}
N 2460 60 2490 60 {lab=PIN}
N 2490 60 2520 60 {lab=PIN}
N 2730 60 2760 60 {lab=VDD}
N 2900 60 2930 60 {lab=VDD}
N 2760 0 2760 30 {lab=VDD}
N 2900 0 2900 30 {lab=VDD}
N 2800 60 2830 60 {lab=PIN}
N 2830 60 2860 60 {lab=PIN}
N 3070 60 3100 60 {lab=VDD}
N 3240 60 3270 60 {lab=VDD}
N 3100 0 3100 30 {lab=VDD}
N 3240 0 3240 30 {lab=VDD}
N 3140 60 3170 60 {lab=PIN}
N 3170 60 3200 60 {lab=PIN}
N 3410 60 3440 60 {lab=VDD}
N 3580 60 3610 60 {lab=VDD}
N 3440 0 3440 30 {lab=VDD}
N 3580 0 3580 30 {lab=VDD}
N 3480 60 3510 60 {lab=PIN}
N 3510 60 3540 60 {lab=PIN}
N 1940 360 1970 360 {lab=VSS}
N 2220 360 2250 360 {lab=VSS}
N 2050 210 2080 210 {lab=VDD}
N 1940 90 1940 150 {lab=RP}
N 1940 150 1940 330 {lab=RP}
N 2220 90 2220 150 {lab=RP}
N 2220 150 2220 330 {lab=RP}
N 1940 150 2010 150 {lab=RP}
N 2010 150 2080 150 {lab=RP}
N 2080 150 2220 150 {lab=RP}
N 2080 150 2080 180 {lab=RP}
N 2080 240 2080 270 {lab=PIN}
N 2500 360 2530 360 {lab=VSS}
N 2800 360 2830 360 {lab=VSS}
N 3200 360 3230 360 {lab=VSS}
N 3500 360 3530 360 {lab=VSS}
N 2420 90 2420 210 {lab=B}
N 2560 90 2560 210 {lab=B}
N 2760 90 2760 210 {lab=B}
N 2900 90 2900 210 {lab=B}
N 2420 210 2460 210 {lab=B}
N 2460 210 2500 210 {lab=B}
N 2500 210 2560 210 {lab=B}
N 2560 210 2760 210 {lab=B}
N 2760 210 2900 210 {lab=B}
N 2900 210 3500 210 {lab=B}
N 3500 210 4020 210 {lab=B}
N 2500 210 2500 330 {lab=B}
N 3500 210 3500 330 {lab=B}
N 2800 280 2800 330 {lab=A}
N 2800 280 3000 280 {lab=A}
N 3000 280 3050 280 {lab=A}
N 3050 280 3200 280 {lab=A}
N 3200 280 3200 330 {lab=A}
N 3000 150 3000 280 {lab=A}
N 3100 90 3100 150 {lab=A}
N 3240 90 3240 150 {lab=A}
N 3440 90 3440 150 {lab=A}
N 3580 90 3580 150 {lab=A}
N 3000 150 3100 150 {lab=A}
N 3100 150 3240 150 {lab=A}
N 3240 150 3440 150 {lab=A}
N 3440 150 3580 150 {lab=A}
N 3580 150 4520 150 {lab=A}
N 1940 390 1940 430 {lab=YSN}
N 2220 390 2220 430 {lab=YSN}
N 2500 390 2500 430 {lab=YSN}
N 2800 390 2800 430 {lab=YSN}
N 3200 390 3200 430 {lab=YSP}
N 3500 390 3500 430 {lab=YSP}
N 2360 540 2390 540 {lab=VDD}
N 2360 650 2390 650 {lab=VSS}
N 2360 770 2390 770 {lab=VSS}
N 2360 490 2360 510 {lab=VDD}
N 2360 570 2360 595 {lab=FN}
N 2360 595 2360 620 {lab=FN}
N 2220 595 2300 595 {lab=FN}
N 2300 595 2360 595 {lab=FN}
N 2220 595 2220 770 {lab=FN}
N 2220 770 2220 810 {lab=FN}
N 2220 770 2320 770 {lab=FN}
N 2360 680 2360 710 {lab=YSN}
N 2360 710 2360 740 {lab=YSN}
N 2360 710 2460 710 {lab=YSN}
N 2460 710 2500 710 {lab=YSN}
N 2500 430 2500 710 {lab=YSN}
N 2360 800 2360 900 {lab=VSS}
N 2220 870 2220 900 {lab=VSS}
N 3360 540 3390 540 {lab=VDD}
N 3360 650 3390 650 {lab=VSS}
N 3360 770 3390 770 {lab=VSS}
N 3360 490 3360 510 {lab=VDD}
N 3360 570 3360 595 {lab=FP}
N 3360 595 3360 620 {lab=FP}
N 3220 595 3300 595 {lab=FP}
N 3300 595 3360 595 {lab=FP}
N 3220 595 3220 770 {lab=FP}
N 3220 770 3220 810 {lab=FP}
N 3220 770 3320 770 {lab=FP}
N 3360 680 3360 710 {lab=YSP}
N 3360 710 3360 740 {lab=YSP}
N 3360 710 3460 710 {lab=YSP}
N 3460 710 3500 710 {lab=YSP}
N 3500 430 3500 710 {lab=YSP}
N 3360 800 3360 900 {lab=VSS}
N 3220 870 3220 900 {lab=VSS}
N 1940 430 2220 430 {lab=YSN}
N 2220 430 2500 430 {lab=YSN}
N 2500 430 2800 430 {lab=YSN}
N 3200 430 3500 430 {lab=YSP}
N 4020 270 4050 270 {lab=VDD}
N 4520 270 4550 270 {lab=VDD}
N 4020 210 4020 240 {lab=B}
N 4520 150 4520 240 {lab=A}
N 4020 650 4050 650 {lab=VSS}
N 3990 800 4020 800 {lab=VSS}
N 4520 650 4550 650 {lab=VSS}
N 4520 800 4550 800 {lab=VSS}
N 4020 300 4020 400 {lab=NB}
N 4020 400 4020 620 {lab=NB}
N 4020 680 4020 725 {lab=NC}
N 4020 725 4020 770 {lab=NC}
N 4520 300 4520 460 {lab=OUT}
N 4520 460 4520 620 {lab=OUT}
N 4520 680 4520 725 {lab=ND}
N 4520 725 4520 770 {lab=ND}
N 4020 400 4100 400 {lab=NB}
N 4100 400 4180 400 {lab=NB}
N 4180 400 4180 800 {lab=NB}
N 4060 800 4180 800 {lab=NB}
N 4180 800 4480 800 {lab=NB}
N 4020 830 4020 900 {lab=VSS}
N 4520 830 4520 900 {lab=VSS}
N 4520 460 4820 460 {lab=OUT}
N -160 0 620 0 {lab=VDD}
N 620 0 860 0 {lab=VDD}
N 860 0 1060 0 {lab=VDD}
N 1060 0 1300 0 {lab=VDD}
N 1300 0 1540 0 {lab=VDD}
N 1540 0 1940 0 {lab=VDD}
N 1940 0 2220 0 {lab=VDD}
N 2220 0 2420 0 {lab=VDD}
N 2420 0 2560 0 {lab=VDD}
N 2560 0 2760 0 {lab=VDD}
N 2760 0 2900 0 {lab=VDD}
N 2900 0 3100 0 {lab=VDD}
N 3100 0 3240 0 {lab=VDD}
N 3240 0 3440 0 {lab=VDD}
N 3440 0 3580 0 {lab=VDD}
N -160 900 180 900 {lab=VSS}
N 180 900 400 900 {lab=VSS}
N 400 900 620 900 {lab=VSS}
N 620 900 860 900 {lab=VSS}
N 860 900 1060 900 {lab=VSS}
N 1060 900 1300 900 {lab=VSS}
N 1300 900 1540 900 {lab=VSS}
N 1540 900 1740 900 {lab=VSS}
N 1740 900 2220 900 {lab=VSS}
N 2220 900 2360 900 {lab=VSS}
N 2360 900 3220 900 {lab=VSS}
N 3220 900 3360 900 {lab=VSS}
N 3360 900 4020 900 {lab=VSS}
N 4020 900 4520 900 {lab=VSS}
C {iopin.sym} -160 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 900 0 1 {name=p2 lab=VSS}
C {ipin.sym} -160 200 0 0 {name=p3 lab=XP}
C {ipin.sym} -160 240 0 0 {name=p4 lab=XN}
C {ipin.sym} -160 300 0 0 {name=p5 lab=YP}
C {ipin.sym} -160 340 0 0 {name=p6 lab=YN}
C {opin.sym} 4820 460 0 0 {name=p7 lab=OUT}
C {ipin.sym} -160 600 0 0 {name=p8 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 200 820 0 1 {name=MB8 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 150 820 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 820 0 1 {name=MB1 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 820 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 820 0 0 {name=MB2 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 820 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 60 0 0 {name=MB3 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 60 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 180 740 0 0 {name=l5 lab=PIN}
C {lab_pin.sym} 680 400 0 1 {name=l6 lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 840 60 0 0 {name=MB9 W=10 L=5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 890 60 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 820 0 1 {name=MB10 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 820 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 820 0 0 {name=MB4 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1090 820 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 60 0 0 {name=MB5 W=0.68 L=1.2 nf=1 mult=1 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1090 60 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 820 60 0 0 {name=l11 lab=PIN}
C {lab_wire.sym} 900 820 0 1 {name=l12 lab=CB}
C {lab_pin.sym} 1120 400 0 1 {name=l13 lab=VBC}
C {sky130_fd_pr/pfet_01v8.sym} 1280 60 0 0 {name=MB6 W=10 L=5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 60 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 820 0 0 {name=MB7 W=0.42 L=6.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 820 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1260 60 0 0 {name=l16 lab=PIN}
C {lab_pin.sym} 1360 400 0 1 {name=l17 lab=VBN}
C {sky130_fd_pr/pfet_01v8.sym} 1520 60 0 0 {name=MU2 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 60 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1520 820 0 0 {name=MU3 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 820 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1720 820 0 0 {name=MU1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 820 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1480 440 0 0 {name=l21 lab=RP}
C {lab_wire.sym} 1620 700 0 0 {name=l22 lab=UP}
C {lab_pin.sym} 1740 740 0 1 {name=l23 lab=PIN}
C {sky130_fd_pr/pfet_01v8.sym} 1960 60 0 1 {name=MP0A W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1910 60 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 60 0 0 {name=MP0B W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2250 60 0 1 {name=l25 lab=VDD}
C {lab_wire.sym} 2080 60 0 0 {name=l26 lab=PIN}
C {sky130_fd_pr/pfet_01v8.sym} 2440 60 0 1 {name=MPB1 W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2390 60 0 0 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2540 60 0 0 {name=MPB2 W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2590 60 0 1 {name=l28 lab=VDD}
C {lab_wire.sym} 2490 60 0 0 {name=l29 lab=PIN}
C {sky130_fd_pr/pfet_01v8.sym} 2780 60 0 1 {name=MPB3 W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2730 60 0 0 {name=l30 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2880 60 0 0 {name=MPB4 W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2930 60 0 1 {name=l31 lab=VDD}
C {lab_wire.sym} 2830 60 0 0 {name=l32 lab=PIN}
C {sky130_fd_pr/pfet_01v8.sym} 3120 60 0 1 {name=MPA1 W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3070 60 0 0 {name=l33 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3220 60 0 0 {name=MPA2 W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 60 0 1 {name=l34 lab=VDD}
C {lab_wire.sym} 3170 60 0 0 {name=l35 lab=PIN}
C {sky130_fd_pr/pfet_01v8.sym} 3460 60 0 1 {name=MPA3 W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3410 60 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3560 60 0 0 {name=MPA4 W=20 L=5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3610 60 0 1 {name=l37 lab=VDD}
C {lab_wire.sym} 3510 60 0 0 {name=l38 lab=PIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 360 0 0 {name=MR3 W=1.2 L=7.5 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1970 360 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 360 0 0 {name=MR4 W=1.2 L=7.5 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2250 360 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 210 0 1 {name=MP0C W=12 L=0.5 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2050 210 0 0 {name=l41 lab=VDD}
C {lab_wire.sym} 2010 150 0 0 {name=l42 lab=RP}
C {lab_pin.sym} 2120 210 0 1 {name=l43 lab=VBC}
C {lab_pin.sym} 2080 270 0 0 {name=l44 lab=PIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 360 0 0 {name=M3 W=2.4 L=7.5 nf=2 mult=1 ad=0.348 as=0.696 pd=2.98 ps=5.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2530 360 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 360 0 0 {name=M4 W=2.4 L=7.5 nf=2 mult=1 ad=0.348 as=0.696 pd=2.98 ps=5.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2830 360 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3180 360 0 0 {name=M1 W=2.4 L=7.5 nf=2 mult=1 ad=0.348 as=0.696 pd=2.98 ps=5.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3230 360 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3480 360 0 0 {name=M2 W=2.4 L=7.5 nf=2 mult=1 ad=0.348 as=0.696 pd=2.98 ps=5.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3530 360 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1900 360 0 0 {name=l49 lab=XP}
C {lab_pin.sym} 2180 360 0 0 {name=l50 lab=XN}
C {lab_pin.sym} 2460 360 0 0 {name=l51 lab=XP}
C {lab_pin.sym} 2760 360 0 0 {name=l52 lab=XN}
C {lab_pin.sym} 3160 360 0 0 {name=l53 lab=XP}
C {lab_pin.sym} 3460 360 0 0 {name=l54 lab=XN}
C {lab_wire.sym} 2460 210 0 0 {name=l55 lab=B}
C {lab_wire.sym} 3050 280 0 0 {name=l56 lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 2340 540 0 0 {name=MIF2 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2390 540 0 1 {name=l57 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 650 0 0 {name=MF2 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2390 650 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 770 0 0 {name=MS2 W=3 L=1.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2390 770 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 840 0 0 {name=CF2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {vdd.sym} 2360 490 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 2320 540 0 0 {name=l61 lab=PB}
C {lab_pin.sym} 2320 650 0 0 {name=l62 lab=YN}
C {lab_wire.sym} 2300 595 0 0 {name=l63 lab=FN}
C {lab_wire.sym} 2460 710 0 0 {name=l64 lab=YSN}
C {sky130_fd_pr/pfet_01v8.sym} 3340 540 0 0 {name=MIF1 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3390 540 0 1 {name=l65 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3340 650 0 0 {name=MF1 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3390 650 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3340 770 0 0 {name=MS1 W=2 L=1.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3390 770 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3220 840 0 0 {name=CF1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {vdd.sym} 3360 490 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 3320 540 0 0 {name=l69 lab=PB}
C {lab_pin.sym} 3320 650 0 0 {name=l70 lab=YP}
C {lab_wire.sym} 3300 595 0 0 {name=l71 lab=FP}
C {lab_wire.sym} 3460 710 0 0 {name=l72 lab=YSP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 270 0 0 {name=MCB W=12 L=0.5 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4050 270 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 270 0 0 {name=MCA W=12 L=0.5 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4550 270 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 3980 270 0 0 {name=l75 lab=VBC}
C {lab_pin.sym} 4480 270 0 0 {name=l76 lab=VBC}
C {sky130_fd_pr/nfet_01v8.sym} 4000 650 0 0 {name=MN0C W=12 L=1 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4050 650 0 1 {name=l77 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4040 800 0 1 {name=MN0 W=2.5 L=4 nf=2 mult=1 ad=0.3625 as=0.725 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3990 800 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 650 0 0 {name=MN1C W=12 L=1 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4550 650 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 800 0 0 {name=MN1 W=2.5 L=4 nf=2 mult=1 ad=0.3625 as=0.725 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4550 800 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 3980 650 0 0 {name=l81 lab=VBN}
C {lab_pin.sym} 4480 650 0 0 {name=l82 lab=VBN}
C {lab_wire.sym} 4100 400 0 1 {name=l83 lab=NB}
C {lab_wire.sym} 4020 725 0 0 {name=l84 lab=NC}
C {lab_wire.sym} 4520 725 0 0 {name=l85 lab=ND}
