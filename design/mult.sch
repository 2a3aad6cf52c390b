v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {square-law cross-coupled quad, X on the gates, Y on the sources through flipped followers
out = 2 K (XP - XN)(YP - YN) with K of one quad device
the pmos sources follow a replica of the YSN sum, which never steps with X and always exceeds the larger drain sum
at each CK edge the drain switches swap the quad's drain pairs between A and B, so A and B carry the same current in both X states,
and the route switches swap the folds between the output and the mirror input, which keeps the sign of the output} -160 -230 0 0 0.25 0.25 {}
T {bias} 730 670 0 0 0.3 0.3 {}
T {takes 2 uA from the
bias cell} 735 890 0 0 0.2 0.2 {}
T {1 uA on the mirror input: a
fixed 2 uA of fold current
that keeps the nmos mirror
alive near Vset = 0} 380 830 0 0 0.2 0.2 {}
T {cascode gate bias} 1270 670 0 0 0.3 0.3 {}
T {half a source unit, I_P / 8} 1270 160 0 0 0.2 0.2 {}
T {diode of the cascode type at a short L
like it: VBC tracks the cascode
threshold and the source Vdsat over
1.62 to 1.98 V and -40 to 125 C; W sets
the split of headroom between the
sources at ss_cold and MCA at ff,
1.62 V and 125 C (60 and 56 mV)} 1470 160 0 0 0.2 0.2 {}
T {half a source unit, so VBN
follows the scale of the
nmos mirror current} 1710 160 0 0 0.2 0.2 {}
T {an eighth of the mirror W/L
at half its current: VBN
near Vt + 2 Vov of the
mirror} 1710 810 0 0 0.2 0.2 {}
T {start-up} 1950 670 0 0 0.3 0.3 {}
T {weak, so UP falls once RP
rises above about 0.6 V} 1960 160 0 0 0.2 0.2 {}
T {pulls the large gate of the
pmos sources down while the
replica drain RP is still low} 2160 800 0 0 0.2 0.2 {}
T {pmos sources} 2280 -110 0 0 0.3 0.3 {}
T {pfet_01v8 for its lower mismatch; W/L 4 keeps Vdsat near
0.2 V at ss_cold; their current is constant, so area cuts
the mismatch without slowing the step} 2280 -90 0 0 0.2 0.2 {}
T {four units against two: I_P = I3 + I4 + 2 uA, above the
larger drain sum at every corner} 3400 -80 0 0 0.2 0.2 {}
T {cascode, so RP sits where A and B sit} 2355 292 0 0 0.2 0.2 {}
T {replica} 2355 650 0 0 0.3 0.3 {}
T {one finger of M3 and M4: (I3 + I4) / 2, the
larger source sum while Vset > 0, and the
same in both X states} 2355 678 0 0 0.2 0.2 {}
T {quad} 3290 650 0 0 0.3 0.3 {}
T {quad, K = 32 uA/V2 each; L = 7.5 keeps
square law and matching; two 1.2 um
fingers, the unit of the drawn array} 3290 678 0 0 0.2 0.2 {}
T {Y followers} 2920 670 0 0 0.3 0.3 {}
T {sinks the larger source sum and the
replica, 30 uA at 0.14 V of YSN at
ss_cold; narrow enough for the loop} 2920 940 0 0 0.2 0.2 {}
T {2 uA follower current; pfet_01v8 and
large, as a 1% mismatch here is 0.4 mV
of Y offset} 3960 700 0 0 0.2 0.2 {}
T {same type and L as the quad, so its body
effect cancels the quad's} 3960 820 0 0 0.2 0.2 {}
T {shunt in triode; narrower than MS2, so
FP stays high enough for MF1 at ff_hot} 3960 930 0 0 0.2 0.2 {}
T {1 pF makes FP the dominant pole of
the follower loop} 3360 1000 0 0 0.2 0.2 {}
T {folded cascodes} 4500 165 0 0 0.3 0.3 {}
T {short, as its gate capacitance loads
A and B; wide, two fingers, as its Vov
comes out of the sources' headroom} 5230 232 0 0 0.2 0.2 {}
T {nmos mirror} 5230 800 0 0 0.3 0.3 {}
T {carries half of each step; W/L 0.5
runs it near 0.3 V of overdrive} 5230 830 0 0 0.2 0.2 {}
T {swap the quad's drain pairs between A and B at each edge,
so with X flipping the fold nodes carry the same current
in both states; wide and short so that Q14 and Q23 sit one
low Vgs below the supply, which keeps the quad saturated} 3990 298 0 0 0.2 0.2 {}
T {route each fold alternately to the output
and to the mirror input, which re-reverses
the output after the drain swap; small, as
A2, B2, N0 and N1 jump between the NB and
OUT levels at each edge and that charge
reaches the output} 5230 350 0 0 0.2 0.2 {}
T {MN0 and MN1 exchange the diode and output
roles at each edge, so the mirror's mismatch
changes sign with the current} 5230 575 0 0 0.2 0.2 {}
T {phase} -1060 480 0 0 0.3 0.3 {}
T {CK is CLK, high while XP is the high X level.
S and SN are never high together, nor SB and SNB
low together. the route switches thus break before
they make and cannot tie OUT to NB through A2, B2,
N0 or N1, and the drain switches make before they
break, which keeps the quad drains from floating} -1060 510 0 0 0.2 0.2 {}
T {MI1P and MI2P are 0.25 um long, as with EN low CK is
held low and one of them sits off with the supply
across it. at 0.15 um that device leaked about 0.6 uA
at ff, 125 C} -10 560 0 0 0.2 0.2 {}
N 550 1020 580 1020 {lab=VSS}
N 770 1020 800 1020 {lab=VSS}
N 1020 1020 1050 1020 {lab=VSS}
N 1020 60 1050 60 {lab=VDD}
N 580 1050 580 1100 {lab=VSS}
N 800 1050 800 1100 {lab=VSS}
N 1020 1050 1020 1100 {lab=VSS}
N 1020 0 1020 30 {lab=VDD}
N 580 940 580 990 {lab=PIN}
N 620 1020 640 1020 {lab=IB}
N 640 940 640 1020 {lab=IB}
N 640 940 720 940 {lab=IB}
N 720 940 800 940 {lab=IB}
N 800 940 880 940 {lab=IB}
N 880 940 880 1020 {lab=IB}
N 800 940 800 990 {lab=IB}
N 840 1020 880 1020 {lab=IB}
N 880 1020 980 1020 {lab=IB}
N 720 800 720 940 {lab=IB}
N 1020 90 1020 130 {lab=PB}
N 1020 130 1020 600 {lab=PB}
N 1020 600 1020 990 {lab=PB}
N 960 130 1020 130 {lab=PB}
N 960 60 960 130 {lab=PB}
N 960 60 980 60 {lab=PB}
N 1020 600 1080 600 {lab=PB}
N 1260 60 1290 60 {lab=VDD}
N 1230 1020 1260 1020 {lab=VSS}
N 1460 1020 1490 1020 {lab=VSS}
N 1460 60 1490 60 {lab=VDD}
N 1260 0 1260 30 {lab=VDD}
N 1460 0 1460 30 {lab=VDD}
N 1260 1050 1260 1100 {lab=VSS}
N 1460 1050 1460 1100 {lab=VSS}
N 1260 90 1260 960 {lab=CB}
N 1260 960 1260 990 {lab=CB}
N 1260 960 1340 960 {lab=CB}
N 1340 960 1340 1020 {lab=CB}
N 1300 1020 1340 1020 {lab=CB}
N 1340 1020 1420 1020 {lab=CB}
N 1460 90 1460 130 {lab=VBC}
N 1460 130 1460 600 {lab=VBC}
N 1460 600 1460 990 {lab=VBC}
N 1400 130 1460 130 {lab=VBC}
N 1400 60 1400 130 {lab=VBC}
N 1400 60 1420 60 {lab=VBC}
N 1460 600 1520 600 {lab=VBC}
N 1700 60 1730 60 {lab=VDD}
N 1700 1020 1730 1020 {lab=VSS}
N 1700 0 1700 30 {lab=VDD}
N 1700 1050 1700 1100 {lab=VSS}
N 1700 90 1700 600 {lab=VBN}
N 1700 600 1700 960 {lab=VBN}
N 1700 960 1700 990 {lab=VBN}
N 1640 960 1700 960 {lab=VBN}
N 1640 960 1640 1020 {lab=VBN}
N 1640 1020 1660 1020 {lab=VBN}
N 1700 600 1760 600 {lab=VBN}
N 1940 60 1970 60 {lab=VDD}
N 1940 1020 1970 1020 {lab=VSS}
N 2140 1020 2170 1020 {lab=VSS}
N 1940 0 1940 30 {lab=VDD}
N 1940 1050 1940 1100 {lab=VSS}
N 2140 1050 2140 1100 {lab=VSS}
N 1880 60 1900 60 {lab=RP}
N 1880 60 1880 640 {lab=RP}
N 1880 640 1880 1020 {lab=RP}
N 1880 1020 1900 1020 {lab=RP}
N 1940 90 1940 900 {lab=UP}
N 1940 900 1940 990 {lab=UP}
N 1940 900 2020 900 {lab=UP}
N 2020 900 2080 900 {lab=UP}
N 2080 900 2080 1020 {lab=UP}
N 2080 1020 2100 1020 {lab=UP}
N 2140 940 2140 990 {lab=PIN}
N 2310 60 2340 60 {lab=VDD}
N 2620 60 2650 60 {lab=VDD}
N 2340 0 2340 30 {lab=VDD}
N 2620 0 2620 30 {lab=VDD}
N 2380 60 2480 60 {lab=PIN}
N 2480 60 2580 60 {lab=PIN}
N 2790 60 2820 60 {lab=VDD}
N 2960 60 2990 60 {lab=VDD}
N 2820 0 2820 30 {lab=VDD}
N 2960 0 2960 30 {lab=VDD}
N 2860 60 2890 60 {lab=PIN}
N 2890 60 2920 60 {lab=PIN}
N 3130 60 3160 60 {lab=VDD}
N 3300 60 3330 60 {lab=VDD}
N 3160 0 3160 30 {lab=VDD}
N 3300 0 3300 30 {lab=VDD}
N 3200 60 3230 60 {lab=PIN}
N 3230 60 3260 60 {lab=PIN}
N 3470 60 3500 60 {lab=VDD}
N 3640 60 3670 60 {lab=VDD}
N 3500 0 3500 30 {lab=VDD}
N 3640 0 3640 30 {lab=VDD}
N 3540 60 3570 60 {lab=PIN}
N 3570 60 3600 60 {lab=PIN}
N 3810 60 3840 60 {lab=VDD}
N 3980 60 4010 60 {lab=VDD}
N 3840 0 3840 30 {lab=VDD}
N 3980 0 3980 30 {lab=VDD}
N 3880 60 3910 60 {lab=PIN}
N 3910 60 3940 60 {lab=PIN}
N 2340 560 2370 560 {lab=VSS}
N 2620 560 2650 560 {lab=VSS}
N 2450 210 2480 210 {lab=VDD}
N 2340 90 2340 150 {lab=RP}
N 2340 150 2340 530 {lab=RP}
N 2620 90 2620 150 {lab=RP}
N 2620 150 2620 530 {lab=RP}
N 2340 150 2410 150 {lab=RP}
N 2410 150 2480 150 {lab=RP}
N 2480 150 2620 150 {lab=RP}
N 2480 150 2480 180 {lab=RP}
N 2480 240 2480 270 {lab=PIN}
N 2900 560 2930 560 {lab=VSS}
N 3200 560 3230 560 {lab=VSS}
N 3600 560 3630 560 {lab=VSS}
N 3900 560 3930 560 {lab=VSS}
N 2820 90 2820 210 {lab=B}
N 2960 90 2960 210 {lab=B}
N 3160 90 3160 210 {lab=B}
N 3300 90 3300 210 {lab=B}
N 2820 210 2860 210 {lab=B}
N 2860 210 2900 210 {lab=B}
N 2900 210 2960 210 {lab=B}
N 2960 210 3160 210 {lab=B}
N 3500 90 3500 150 {lab=A}
N 3640 90 3640 150 {lab=A}
N 3840 90 3840 150 {lab=A}
N 3980 90 3980 150 {lab=A}
N 3400 150 3500 150 {lab=A}
N 3500 150 3640 150 {lab=A}
N 3640 150 3840 150 {lab=A}
N 3840 150 3980 150 {lab=A}
N 3980 150 5140 150 {lab=A}
N 2340 590 2340 630 {lab=YSN}
N 2620 590 2620 630 {lab=YSN}
N 2900 590 2900 630 {lab=YSN}
N 3200 590 3200 630 {lab=YSN}
N 3600 590 3600 630 {lab=YSP}
N 3900 590 3900 630 {lab=YSP}
N 2760 740 2790 740 {lab=VDD}
N 2760 850 2790 850 {lab=VSS}
N 2760 970 2790 970 {lab=VSS}
N 2760 690 2760 710 {lab=VDD}
N 2760 770 2760 795 {lab=FN}
N 2760 795 2760 820 {lab=FN}
N 2620 795 2700 795 {lab=FN}
N 2700 795 2760 795 {lab=FN}
N 2620 795 2620 970 {lab=FN}
N 2620 970 2620 1010 {lab=FN}
N 2620 970 2720 970 {lab=FN}
N 2760 880 2760 910 {lab=YSN}
N 2760 910 2760 940 {lab=YSN}
N 2760 910 2860 910 {lab=YSN}
N 2860 910 2900 910 {lab=YSN}
N 2900 630 2900 910 {lab=YSN}
N 2760 1000 2760 1100 {lab=VSS}
N 2620 1070 2620 1100 {lab=VSS}
N 3760 740 3790 740 {lab=VDD}
N 3760 850 3790 850 {lab=VSS}
N 3760 970 3790 970 {lab=VSS}
N 3760 690 3760 710 {lab=VDD}
N 3760 770 3760 795 {lab=FP}
N 3760 795 3760 820 {lab=FP}
N 3620 795 3700 795 {lab=FP}
N 3700 795 3760 795 {lab=FP}
N 3620 795 3620 970 {lab=FP}
N 3620 970 3620 1010 {lab=FP}
N 3620 970 3720 970 {lab=FP}
N 3760 880 3760 910 {lab=YSP}
N 3760 910 3760 940 {lab=YSP}
N 3760 910 3860 910 {lab=YSP}
N 3860 910 3900 910 {lab=YSP}
N 3900 630 3900 910 {lab=YSP}
N 3760 1000 3760 1100 {lab=VSS}
N 3620 1070 3620 1100 {lab=VSS}
N 2340 630 2620 630 {lab=YSN}
N 2620 630 2900 630 {lab=YSN}
N 2900 630 3200 630 {lab=YSN}
N 3600 630 3900 630 {lab=YSP}
N 4420 270 4450 270 {lab=VDD}
N 5140 270 5170 270 {lab=VDD}
N 4420 210 4420 240 {lab=B}
N 5140 150 5140 240 {lab=A}
N 4420 850 4450 850 {lab=VSS}
N 4390 1000 4420 1000 {lab=VSS}
N 5140 850 5170 850 {lab=VSS}
N 5140 1000 5170 1000 {lab=VSS}
N 4420 880 4420 925 {lab=NC}
N 4420 925 4420 970 {lab=NC}
N 5140 880 5140 925 {lab=ND}
N 5140 925 5140 970 {lab=ND}
N 4420 1030 4420 1100 {lab=VSS}
N 5140 1030 5140 1100 {lab=VSS}
N -160 0 1020 0 {lab=VDD}
N 1020 0 1260 0 {lab=VDD}
N 1260 0 1460 0 {lab=VDD}
N 1460 0 1700 0 {lab=VDD}
N 1700 0 1940 0 {lab=VDD}
N 1940 0 2340 0 {lab=VDD}
N 2340 0 2620 0 {lab=VDD}
N 2620 0 2820 0 {lab=VDD}
N 2820 0 2960 0 {lab=VDD}
N 2960 0 3160 0 {lab=VDD}
N 3160 0 3300 0 {lab=VDD}
N 3300 0 3500 0 {lab=VDD}
N 3500 0 3640 0 {lab=VDD}
N 3640 0 3840 0 {lab=VDD}
N 3840 0 3980 0 {lab=VDD}
N 580 1100 800 1100 {lab=VSS}
N 800 1100 1020 1100 {lab=VSS}
N 1020 1100 1260 1100 {lab=VSS}
N 1260 1100 1460 1100 {lab=VSS}
N 1460 1100 1700 1100 {lab=VSS}
N 1700 1100 1940 1100 {lab=VSS}
N 1940 1100 2140 1100 {lab=VSS}
N 2140 1100 2620 1100 {lab=VSS}
N 2620 1100 2760 1100 {lab=VSS}
N 2760 1100 3620 1100 {lab=VSS}
N 3620 1100 3760 1100 {lab=VSS}
N 3760 1100 4420 1100 {lab=VSS}
N 4420 1100 5140 1100 {lab=VSS}
N 3160 210 3200 210 {lab=B}
N 3200 210 3300 210 {lab=B}
N 3300 210 4420 210 {lab=B}
N 2900 210 2900 310 {lab=B}
N 3200 210 3200 310 {lab=B}
N 3400 150 3400 260 {lab=A}
N 3400 260 3600 260 {lab=A}
N 3600 260 3900 260 {lab=A}
N 3600 260 3600 310 {lab=A}
N 3900 260 3900 310 {lab=A}
N 2900 340 2930 340 {lab=VSS}
N 3200 340 3230 340 {lab=VSS}
N 3600 340 3630 340 {lab=VSS}
N 3900 340 3930 340 {lab=VSS}
N 3200 370 3200 420 {lab=Q14}
N 3200 420 3200 530 {lab=Q14}
N 3600 370 3600 420 {lab=Q14}
N 3600 420 3600 530 {lab=Q14}
N 3200 420 3600 420 {lab=Q14}
N 2900 370 2900 460 {lab=Q23}
N 2900 460 2900 530 {lab=Q23}
N 3900 370 3900 460 {lab=Q23}
N 3900 460 3900 530 {lab=Q23}
N 2900 460 3900 460 {lab=Q23}
N 4420 300 4420 320 {lab=B2}
N 4420 320 4420 350 {lab=B2}
N 4420 320 4660 320 {lab=B2}
N 4660 320 4660 350 {lab=B2}
N 5140 300 5140 320 {lab=A2}
N 5140 320 5140 350 {lab=A2}
N 4900 320 5140 320 {lab=A2}
N 4900 320 4900 350 {lab=A2}
N 4420 380 4450 380 {lab=VDD}
N 4660 380 4690 380 {lab=VDD}
N 4900 380 4930 380 {lab=VDD}
N 5140 380 5170 380 {lab=VDD}
N 4660 410 4660 440 {lab=NB}
N 4900 410 4900 440 {lab=NB}
N 4660 440 4780 440 {lab=NB}
N 4780 440 4900 440 {lab=NB}
N 4780 440 4780 520 {lab=NB}
N 4420 410 4420 480 {lab=OUT}
N 4420 480 4420 570 {lab=OUT}
N 5140 410 5140 480 {lab=OUT}
N 5140 480 5140 570 {lab=OUT}
N 4420 480 5140 480 {lab=OUT}
N 5140 480 5440 480 {lab=OUT}
N 4660 520 4780 520 {lab=NB}
N 4780 520 4900 520 {lab=NB}
N 4660 520 4660 570 {lab=NB}
N 4900 520 4900 570 {lab=NB}
N 4780 520 4780 1000 {lab=NB}
N 4420 600 4450 600 {lab=VSS}
N 4660 600 4690 600 {lab=VSS}
N 4900 600 4930 600 {lab=VSS}
N 5140 600 5170 600 {lab=VSS}
N 4420 630 4420 660 {lab=N0}
N 4660 630 4660 660 {lab=N0}
N 4420 660 4660 660 {lab=N0}
N 4420 660 4420 820 {lab=N0}
N 4900 630 4900 660 {lab=N1}
N 5140 630 5140 660 {lab=N1}
N 4900 660 5140 660 {lab=N1}
N 5140 660 5140 820 {lab=N1}
N 4460 1000 4780 1000 {lab=NB}
N 4780 1000 5100 1000 {lab=NB}
N -950 870 -950 890 {lab=VDD}
N -750 770 -750 790 {lab=VDD}
N -150 770 -150 790 {lab=VDD}
N 70 870 70 890 {lab=VDD}
N 260 870 260 890 {lab=VDD}
N -950 1070 -950 1100 {lab=VSS}
N -750 1070 -750 1100 {lab=VSS}
N -550 1070 -550 1100 {lab=VSS}
N -350 1070 -350 1100 {lab=VSS}
N -150 1070 -150 1100 {lab=VSS}
N 70 1070 70 1100 {lab=VSS}
N 260 1070 260 1100 {lab=VSS}
N -1070 1100 -950 1100 {lab=VSS}
N -950 1100 -750 1100 {lab=VSS}
N -750 1100 -550 1100 {lab=VSS}
N -550 1100 -350 1100 {lab=VSS}
N -350 1100 -150 1100 {lab=VSS}
N -150 1100 70 1100 {lab=VSS}
N 70 1100 260 1100 {lab=VSS}
N 260 1100 580 1100 {lab=VSS}
N -950 920 -920 920 {lab=VDD}
N -950 1040 -920 1040 {lab=VSS}
N -750 820 -720 820 {lab=VDD}
N -780 920 -750 920 {lab=VDD}
N -750 1040 -720 1040 {lab=VSS}
N -580 1040 -550 1040 {lab=VSS}
N -350 1040 -320 1040 {lab=VSS}
N -180 820 -150 820 {lab=VDD}
N -150 920 -120 920 {lab=VDD}
N -180 1040 -150 1040 {lab=VSS}
N 70 920 100 920 {lab=VDD}
N 70 1040 100 1040 {lab=VSS}
N 260 920 290 920 {lab=VDD}
N 260 1040 290 1040 {lab=VSS}
N -1070 980 -1020 980 {lab=CK}
N -1020 920 -1020 980 {lab=CK}
N -1020 980 -1020 1040 {lab=CK}
N -1020 920 -990 920 {lab=CK}
N -1020 1040 -990 1040 {lab=CK}
N -950 950 -950 980 {lab=CKB}
N -950 980 -950 1010 {lab=CKB}
N -950 980 -850 980 {lab=CKB}
N -850 820 -850 980 {lab=CKB}
N -850 980 -850 1040 {lab=CKB}
N -850 820 -790 820 {lab=CKB}
N -850 1040 -790 1040 {lab=CKB}
N -750 850 -750 890 {lab=O1}
N -750 950 -750 990 {lab=S}
N -750 990 -750 1010 {lab=S}
N -750 990 -550 990 {lab=S}
N -550 990 -550 1010 {lab=S}
N -550 990 -420 990 {lab=S}
N -710 920 -480 920 {lab=SN}
N -480 660 -480 920 {lab=SN}
N -480 920 -480 960 {lab=SN}
N -480 960 -480 1040 {lab=SN}
N -510 1040 -480 1040 {lab=SN}
N -150 850 -150 890 {lab=O2}
N -150 950 -150 960 {lab=SN}
N -150 960 -150 1010 {lab=SN}
N -350 960 -150 960 {lab=SN}
N -350 960 -350 1010 {lab=SN}
N -480 960 -350 960 {lab=SN}
N -420 700 -420 920 {lab=S}
N -420 920 -420 990 {lab=S}
N -420 990 -420 1040 {lab=S}
N -420 920 -190 920 {lab=S}
N -420 1040 -390 1040 {lab=S}
N -110 820 -40 820 {lab=CK}
N -40 800 -40 820 {lab=CK}
N -40 820 -40 1040 {lab=CK}
N -110 1040 -40 1040 {lab=CK}
N -420 700 0 700 {lab=S}
N -480 660 190 660 {lab=SN}
N 0 700 0 920 {lab=S}
N 0 920 0 1040 {lab=S}
N 0 920 30 920 {lab=S}
N 0 1040 30 1040 {lab=S}
N 190 660 190 920 {lab=SN}
N 190 920 190 1040 {lab=SN}
N 190 920 220 920 {lab=SN}
N 190 1040 220 1040 {lab=SN}
N 70 950 70 980 {lab=SB}
N 70 980 70 1010 {lab=SB}
N 70 980 110 980 {lab=SB}
N 260 950 260 980 {lab=SNB}
N 260 980 260 1010 {lab=SNB}
N 260 980 300 980 {lab=SNB}
C {iopin.sym} -160 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1070 1100 0 1 {name=p2 lab=VSS}
C {ipin.sym} -160 200 0 0 {name=p3 lab=XP}
C {ipin.sym} -160 240 0 0 {name=p4 lab=XN}
C {ipin.sym} -160 300 0 0 {name=p5 lab=YP}
C {ipin.sym} -160 340 0 0 {name=p6 lab=YN}
C {opin.sym} 5440 480 0 0 {name=p7 lab=OUT}
C {ipin.sym} -160 400 0 0 {name=p8 lab=IB}
C {ipin.sym} -1070 980 0 0 {name=p9 lab=CK}
C {sky130_fd_pr/nfet_01v8.sym} 600 1020 0 1 {name=MB8 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 550 1020 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 1020 0 1 {name=MB1 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1020 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1020 0 0 {name=MB2 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1050 1020 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 60 0 0 {name=MB3 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1050 60 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 580 940 0 0 {name=l5 lab=PIN}
C {lab_pin.sym} 1080 600 0 1 {name=l6 lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 1240 60 0 0 {name=MB9 W=20 L=10 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1290 60 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1020 0 1 {name=MB10 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1230 1020 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1020 0 0 {name=MB4 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1490 1020 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 60 0 0 {name=MB5 W=0.68 L=1.2 nf=1 mult=1 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1490 60 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 1220 60 0 0 {name=l11 lab=PIN}
C {lab_wire.sym} 1300 1020 0 1 {name=l12 lab=CB}
C {lab_pin.sym} 1520 600 0 1 {name=l13 lab=VBC}
C {sky130_fd_pr/pfet_01v8.sym} 1680 60 0 0 {name=MB6 W=20 L=10 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1730 60 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1020 0 0 {name=MB7 W=0.42 L=6.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1730 1020 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1660 60 0 0 {name=l16 lab=PIN}
C {lab_pin.sym} 1760 600 0 1 {name=l17 lab=VBN}
C {sky130_fd_pr/pfet_01v8.sym} 1920 60 0 0 {name=MU2 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 60 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1020 0 0 {name=MU3 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 1020 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1020 0 0 {name=MU1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 1020 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1880 640 0 0 {name=l21 lab=RP}
C {lab_wire.sym} 2020 900 0 0 {name=l22 lab=UP}
C {lab_pin.sym} 2140 940 0 1 {name=l23 lab=PIN}
C {sky130_fd_pr/pfet_01v8.sym} 2360 60 0 1 {name=MP0A W=40 L=10 nf=2 mult=1 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2310 60 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 60 0 0 {name=MP0B W=40 L=10 nf=2 mult=1 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2650 60 0 1 {name=l25 lab=VDD}
C {lab_wire.sym} 2480 60 0 0 {name=l26 lab=PIN}
C {sky130_fd_pr/pfet_01v8.sym} 2840 60 0 1 {name=MPB1 W=40 L=10 nf=2 mult=1 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2790 60 0 0 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2940 60 0 0 {name=MPB2 W=40 L=10 nf=2 mult=1 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2990 60 0 1 {name=l28 lab=VDD}
C {lab_wire.sym} 2890 60 0 0 {name=l29 lab=PIN}
C {sky130_fd_pr/pfet_01v8.sym} 3180 60 0 1 {name=MPB3 W=40 L=10 nf=2 mult=1 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3130 60 0 0 {name=l30 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3280 60 0 0 {name=MPB4 W=40 L=10 nf=2 mult=1 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3330 60 0 1 {name=l31 lab=VDD}
C {lab_wire.sym} 3230 60 0 0 {name=l32 lab=PIN}
C {sky130_fd_pr/pfet_01v8.sym} 3520 60 0 1 {name=MPA1 W=40 L=10 nf=2 mult=1 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3470 60 0 0 {name=l33 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3620 60 0 0 {name=MPA2 W=40 L=10 nf=2 mult=1 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3670 60 0 1 {name=l34 lab=VDD}
C {lab_wire.sym} 3570 60 0 0 {name=l35 lab=PIN}
C {sky130_fd_pr/pfet_01v8.sym} 3860 60 0 1 {name=MPA3 W=40 L=10 nf=2 mult=1 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3810 60 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3960 60 0 0 {name=MPA4 W=40 L=10 nf=2 mult=1 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4010 60 0 1 {name=l37 lab=VDD}
C {lab_wire.sym} 3910 60 0 0 {name=l38 lab=PIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 560 0 0 {name=MR3 W=1.2 L=7.5 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 560 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 560 0 0 {name=MR4 W=1.2 L=7.5 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2650 560 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 210 0 1 {name=MP0C W=12 L=0.5 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2450 210 0 0 {name=l41 lab=VDD}
C {lab_wire.sym} 2410 150 0 0 {name=l42 lab=RP}
C {lab_pin.sym} 2520 210 0 1 {name=l43 lab=VBC}
C {lab_pin.sym} 2480 270 0 0 {name=l44 lab=PIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 560 0 0 {name=M3 W=2.4 L=7.5 nf=2 mult=1 ad=0.348 as=0.696 pd=2.98 ps=5.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2930 560 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3180 560 0 0 {name=M4 W=2.4 L=7.5 nf=2 mult=1 ad=0.348 as=0.696 pd=2.98 ps=5.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3230 560 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3580 560 0 0 {name=M1 W=2.4 L=7.5 nf=2 mult=1 ad=0.348 as=0.696 pd=2.98 ps=5.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3630 560 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3880 560 0 0 {name=M2 W=2.4 L=7.5 nf=2 mult=1 ad=0.348 as=0.696 pd=2.98 ps=5.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3930 560 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 2300 560 0 0 {name=l49 lab=XP}
C {lab_pin.sym} 2580 560 0 0 {name=l50 lab=XN}
C {lab_pin.sym} 2860 560 0 0 {name=l51 lab=XP}
C {lab_pin.sym} 3160 560 0 0 {name=l52 lab=XN}
C {lab_pin.sym} 3560 560 0 0 {name=l53 lab=XP}
C {lab_pin.sym} 3860 560 0 0 {name=l54 lab=XN}
C {lab_wire.sym} 2860 210 0 0 {name=l55 lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 2740 740 0 0 {name=MIF2 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2790 740 0 1 {name=l57 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 850 0 0 {name=MF2 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2790 850 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2740 970 0 0 {name=MS2 W=3 L=1.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2790 970 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 1040 0 0 {name=CF2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {vdd.sym} 2760 690 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 2720 740 0 0 {name=l61 lab=PB}
C {lab_pin.sym} 2720 850 0 0 {name=l62 lab=YN}
C {lab_wire.sym} 2700 795 0 0 {name=l63 lab=FN}
C {lab_wire.sym} 2860 910 0 0 {name=l64 lab=YSN}
C {sky130_fd_pr/pfet_01v8.sym} 3740 740 0 0 {name=MIF1 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3790 740 0 1 {name=l65 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3740 850 0 0 {name=MF1 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3790 850 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3740 970 0 0 {name=MS1 W=2 L=1.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3790 970 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3620 1040 0 0 {name=CF1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {vdd.sym} 3760 690 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 3720 740 0 0 {name=l69 lab=PB}
C {lab_pin.sym} 3720 850 0 0 {name=l70 lab=YP}
C {lab_wire.sym} 3700 795 0 0 {name=l71 lab=FP}
C {lab_wire.sym} 3860 910 0 0 {name=l72 lab=YSP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 270 0 0 {name=MCB W=12 L=0.5 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4450 270 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5120 270 0 0 {name=MCA W=12 L=0.5 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5170 270 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 4380 270 0 0 {name=l75 lab=VBC}
C {lab_pin.sym} 5100 270 0 0 {name=l76 lab=VBC}
C {sky130_fd_pr/nfet_01v8.sym} 4400 850 0 0 {name=MN0C W=12 L=1 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4450 850 0 1 {name=l77 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4440 1000 0 1 {name=MN0 W=2.5 L=4 nf=2 mult=1 ad=0.3625 as=0.725 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4390 1000 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5120 850 0 0 {name=MN1C W=12 L=1 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5170 850 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5120 1000 0 0 {name=MN1 W=2.5 L=4 nf=2 mult=1 ad=0.3625 as=0.725 pd=3.08 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5170 1000 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 4380 850 0 0 {name=l81 lab=VBN}
C {lab_pin.sym} 5100 850 0 0 {name=l82 lab=VBN}
C {lab_wire.sym} 4420 925 0 0 {name=l84 lab=NC}
C {lab_wire.sym} 5140 925 0 0 {name=l85 lab=ND}
C {lab_wire.sym} 3500 260 0 0 {name=l86 lab=A}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 340 0 0 {name=MDB23 W=8 L=0.15 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2860 340 0 0 {name=l87 lab=SNB}
C {lab_pin.sym} 2930 340 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3180 340 0 0 {name=MDB14 W=8 L=0.15 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3160 340 0 0 {name=l89 lab=SB}
C {lab_pin.sym} 3230 340 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3580 340 0 0 {name=MDA14 W=8 L=0.15 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3560 340 0 0 {name=l91 lab=SNB}
C {lab_pin.sym} 3630 340 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3880 340 0 0 {name=MDA23 W=8 L=0.15 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3860 340 0 0 {name=l93 lab=SB}
C {lab_pin.sym} 3930 340 0 1 {name=l94 lab=VSS}
C {lab_wire.sym} 3400 420 0 0 {name=l95 lab=Q14}
C {lab_wire.sym} 3050 460 0 0 {name=l96 lab=Q23}
C {lab_wire.sym} 4540 320 0 0 {name=l97 lab=B2}
C {lab_wire.sym} 5020 320 0 0 {name=l98 lab=A2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 380 0 0 {name=MRBO W=8 L=0.35 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4380 380 0 0 {name=l99 lab=SNB}
C {lab_pin.sym} 4450 380 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4640 380 0 0 {name=MRBN W=8 L=0.35 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 380 0 0 {name=l101 lab=SB}
C {lab_pin.sym} 4690 380 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4880 380 0 0 {name=MRAN W=8 L=0.35 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4860 380 0 0 {name=l103 lab=SNB}
C {lab_pin.sym} 4930 380 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5120 380 0 0 {name=MRAO W=8 L=0.35 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5100 380 0 0 {name=l105 lab=SB}
C {lab_pin.sym} 5170 380 0 1 {name=l106 lab=VDD}
C {lab_wire.sym} 4720 520 0 0 {name=l107 lab=NB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 600 0 0 {name=MR0O W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4380 600 0 0 {name=l108 lab=SN}
C {lab_pin.sym} 4450 600 0 1 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4640 600 0 0 {name=MR0N W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 600 0 0 {name=l110 lab=S}
C {lab_pin.sym} 4690 600 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4880 600 0 0 {name=MR1N W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4860 600 0 0 {name=l112 lab=SN}
C {lab_pin.sym} 4930 600 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5120 600 0 0 {name=MR1O W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5100 600 0 0 {name=l114 lab=S}
C {lab_pin.sym} 5170 600 0 1 {name=l115 lab=VSS}
C {lab_wire.sym} 4540 660 0 0 {name=l116 lab=N0}
C {lab_wire.sym} 5020 660 0 0 {name=l117 lab=N1}
C {sky130_fd_pr/pfet_01v8.sym} -970 920 0 0 {name=MI0P W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -970 1040 0 0 {name=MI0N W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -770 820 0 0 {name=MO1A W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -730 920 0 1 {name=MO1B W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -770 1040 0 0 {name=MO1C W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -530 1040 0 1 {name=MO1D W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -370 1040 0 0 {name=MO2D W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -130 820 0 1 {name=MO2A W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -170 920 0 0 {name=MO2B W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -130 1040 0 1 {name=MO2C W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 50 920 0 0 {name=MI1P W=4 L=0.25 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 50 1040 0 0 {name=MI1N W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 920 0 0 {name=MI2P W=4 L=0.25 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 1040 0 0 {name=MI2N W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {vdd.sym} -950 870 0 0 {name=l126 lab=VDD}
C {vdd.sym} -750 770 0 0 {name=l127 lab=VDD}
C {vdd.sym} -150 770 0 0 {name=l128 lab=VDD}
C {vdd.sym} 70 870 0 0 {name=l129 lab=VDD}
C {vdd.sym} 260 870 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} -920 920 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} -920 1040 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} -720 820 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} -780 920 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} -720 1040 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} -580 1040 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} -320 1040 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} -180 820 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} -120 920 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} -180 1040 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 100 920 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 100 1040 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 290 920 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 290 1040 0 1 {name=l144 lab=VSS}
C {lab_wire.sym} -880 980 0 0 {name=l145 lab=CKB}
C {lab_wire.sym} -750 870 0 0 {name=l146 lab=O1}
C {lab_wire.sym} -150 870 0 0 {name=l147 lab=O2}
C {lab_pin.sym} -40 800 0 0 {name=l148 lab=CK}
C {lab_wire.sym} -300 700 0 0 {name=l149 lab=S}
C {lab_wire.sym} -360 660 0 0 {name=l150 lab=SN}
C {lab_pin.sym} 110 980 0 1 {name=l151 lab=SB}
C {lab_pin.sym} 300 980 0 1 {name=l152 lab=SNB}
C {lab_pin.sym} 720 800 0 0 {name=l153 lab=IB}
