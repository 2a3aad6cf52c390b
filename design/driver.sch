v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {L 0.25 on every logic pmos, at 0.15
one leaks 0.2 uA per um at ff_hot} 175 135 0 0 0.2 0.2 {}
T {D straight into the nand, two
inverters fewer between the decision
and SQ} 175 270 0 0 0.2 0.2 {}
T {drives every switch gate,
about 0.25 pF} 650 290 0 0 0.2 0.2 {}
T {SQ and the pins carry
100 fF at most} 1130 195 0 0 0.2 0.2 {}
T {carries VREFH alone
at 1.62 V} 1350 195 0 0 0.2 0.2 {}
T {holds every mirror off
while EN is low} 770 1035 0 0 0.2 0.2 {}
T {2 uA diode, unit of every mirror} 1010 1228 0 0 0.2 0.2 {}
T {100 k, with the gate cap
it keeps the SQ kick out
of the buffer} 1530 385 0 0 0.2 0.2 {}
T {0.5 pF, 50 ns} 1750 470 0 0 0.2 0.2 {}
T {4 uA tail} 2090 510 0 0 0.2 0.2 {}
T {long L for offset} 2370 372 0 0 0.2 0.2 {}
T {210 k, sets the first stage gain near
crossover so the output pole dominates; 250 k
left the lines in phase at 50 deg once drawn,
and less costs the lines in opposition their
margin with slow devices and low passives} 1860 262 0 0 0.2 0.2 {}
T {1.8 pF, zero near 0.4 MHz, full gain at dc
for the average line current} 2335 185 0 0 0.2 0.2 {}
T {output stage off while EN is low} 2550 100 0 0 0.2 0.2 {}
T {cuts the 3 uA that M2H leaks at ff_hot
with EN low, and is wide so that it
barely degenerates M2H} 2920 20 0 0 0.2 0.2 {}
T {4x the mirror, about 8 uA; narrow so that
its gate adds little to GH, whose pole with
RGH limits the lines in phase} 2920 140 0 0 0.2 0.2 {}
T {32 k at 7.7 uA, the 0.25 V lift} 2920 285 0 0 0.2 0.2 {}
T {cascode from VCM, so both lifts
see the same sink drain voltage} 2920 400 0 0 0.2 0.2 {}
T {8 uA} 2920 490 0 0 0.2 0.2 {}
T {holds XH low while EN is low, as a
floating level drifts up and turns on
the mult quad} 3250 330 0 0 0.2 0.2 {}
T {5.5 pF on each level,
enough for the common
mode loop} 3550 360 0 0 0.2 0.2 {}
T {sized for a time constant well
under 0.5 ns into the 0.3 pF line} 4070 370 0 0 0.2 0.2 {}
T {18 pF, holds the droop at each
switch under 1% of XH - XL} 2920 1400 0 0 0.2 0.2 {}
T {input and enable logic} 40 -50 0 0 0.35 0.35 {}
T {SQ switches} 1100 -50 0 0 0.35 0.35 {}
T {high level buffer} 1540 -50 0 0 0.35 0.35 {}
T {level decoupling} 3500 -50 0 0 0.35 0.35 {}
T {x line switches} 4020 -50 0 0 0.35 0.35 {}
T {clock, enable and bias} 40 650 0 0 0.35 0.35 {}
T {low level buffer} 1540 650 0 0 0.35 0.35 {}
T {level decoupling} 3500 650 0 0 0.35 0.35 {}
T {XH to XL decoupling} 3180 1280 0 0 0.35 0.35 {}
T {square driver: SQ switched from the reference pins, XP and XN from buffered copies lifted by 0.25 V
each buffer is a 5T OTA with a series RC across its mirror and a pmos output stage, the MIM on its output is the dominant pole
EN low opens the headers of both output stages and pulls XH and XL to VSS, which keeps the mult quad off} 40 1340 0 0 0.25 0.25 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 560 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 240 0 0 {name=p3 lab=D}
C {ipin.sym} 1560 270 0 0 {name=p4 lab=VREFH}
C {ipin.sym} 1560 970 0 0 {name=p5 lab=VREFL}
C {ipin.sym} 2740 420 0 0 {name=p6 lab=VCM}
C {opin.sym} 1380 280 0 0 {name=p7 lab=SQ}
C {opin.sym} 4320 570 0 0 {name=p8 lab=XP}
C {opin.sym} 4840 570 0 0 {name=p9 lab=XN}
C {opin.sym} 240 940 0 0 {name=p10 lab=CLK}
C {ipin.sym} 940 1020 0 0 {name=p11 lab=IB}
C {ipin.sym} 380 940 0 0 {name=p12 lab=EN}
N 0 0 160 0 {}
N 160 0 400 0 {}
N 400 0 640 0 {}
N 640 0 880 0 {}
N 880 0 1840 0 {}
N 1840 0 2320 0 {}
N 2320 0 2540 0 {}
N 2540 0 2780 0 {}
N 0 560 160 560 {}
N 160 560 640 560 {}
N 640 560 880 560 {}
N 880 560 1740 560 {}
N 1740 560 2080 560 {}
N 2080 560 2780 560 {}
N 2780 560 3240 560 {}
N 3240 560 3540 560 {}
N 3540 560 3700 560 {}
N 3700 560 3860 560 {}
N 0 700 160 700 {}
N 160 700 480 700 {}
N 480 700 1840 700 {}
N 1840 700 2320 700 {}
N 2320 700 2540 700 {}
N 2540 700 2780 700 {}
N 0 1260 160 1260 {}
N 160 1260 480 1260 {}
N 480 1260 760 1260 {}
N 760 1260 1000 1260 {}
N 1000 1260 1740 1260 {}
N 1740 1260 2080 1260 {}
N 2080 1260 2780 1260 {}
N 2780 1260 3240 1260 {}
N 3240 1260 3540 1260 {}
N 3540 1260 3700 1260 {}
N 3700 1260 3860 1260 {}
N 160 30 160 0 {}
N 400 30 400 0 {}
N 160 520 160 560 {}
N 160 90 160 120 {}
N 160 120 400 120 {}
N 400 120 400 90 {}
N 160 120 160 360 {}
N 160 420 160 440 {}
N 160 440 160 460 {}
N 120 60 120 240 {}
N 120 240 120 390 {}
N 40 240 120 240 {}
N 160 60 250 60 {}
N 400 60 490 60 {}
N 160 390 250 390 {}
N 160 490 250 490 {}
N 400 120 400 240 {}
N 400 240 500 240 {}
N 500 240 600 240 {}
N 640 30 640 0 {}
N 640 520 640 560 {}
N 600 60 600 240 {}
N 600 240 600 490 {}
N 640 90 640 240 {}
N 640 240 640 460 {}
N 640 60 730 60 {}
N 640 490 730 490 {}
N 640 240 740 240 {}
N 740 240 840 240 {}
N 880 30 880 0 {}
N 880 520 880 560 {}
N 840 60 840 240 {}
N 840 240 840 490 {}
N 880 90 880 240 {}
N 880 240 880 460 {}
N 880 60 970 60 {}
N 880 490 970 490 {}
N 880 240 940 240 {}
N 1120 150 1210 150 {}
N 1340 150 1430 150 {}
N 1120 410 1210 410 {}
N 1340 410 1430 410 {}
N 1120 120 1120 100 {}
N 1340 120 1340 100 {}
N 1120 440 1120 460 {}
N 1340 440 1340 460 {}
N 1120 100 1230 100 {}
N 1230 100 1340 100 {}
N 1120 460 1230 460 {}
N 1230 460 1340 460 {}
N 1120 180 1120 280 {}
N 1120 280 1120 380 {}
N 1340 180 1340 280 {}
N 1340 280 1340 380 {}
N 1120 280 1340 280 {}
N 1340 280 1380 280 {}
N 160 730 160 700 {}
N 160 1220 160 1260 {}
N 120 760 120 940 {}
N 120 940 120 1190 {}
N 160 790 160 940 {}
N 160 940 160 1160 {}
N 160 760 250 760 {}
N 160 1190 250 1190 {}
N 60 940 120 940 {}
N 160 940 240 940 {}
N 480 730 480 700 {}
N 480 1220 480 1260 {}
N 440 760 440 940 {}
N 440 940 440 1190 {}
N 480 790 480 940 {}
N 480 940 480 1160 {}
N 480 760 570 760 {}
N 480 1190 570 1190 {}
N 380 940 440 940 {}
N 480 940 580 940 {}
N 580 940 660 940 {}
N 660 940 660 1190 {}
N 660 1190 720 1190 {}
N 760 1220 760 1260 {}
N 1000 1220 1000 1260 {}
N 760 1160 760 1100 {}
N 760 1100 1000 1100 {}
N 1000 1100 1000 1130 {}
N 1000 1130 1000 1160 {}
N 960 1190 960 1130 {}
N 960 1130 1000 1130 {}
N 1000 1100 1000 1020 {}
N 1000 1020 940 1020 {}
N 760 1190 850 1190 {}
N 1000 1190 1090 1190 {}
N 1620 300 1620 270 {}
N 1620 270 1560 270 {}
N 1620 360 1740 360 {}
N 1740 360 1795 360 {}
N 1795 360 1800 360 {}
N 1740 360 1740 400 {}
N 1740 460 1740 560 {}
N 1840 30 1840 0 {}
N 2320 30 2320 0 {}
N 1880 60 2080 60 {}
N 2080 60 2280 60 {}
N 2280 60 2280 120 {}
N 2280 120 2320 120 {}
N 2320 90 2320 120 {}
N 2320 120 2320 180 {}
N 2320 180 2320 330 {}
N 1840 90 1840 150 {}
N 1840 150 1840 180 {}
N 1840 180 1840 330 {}
N 1840 150 2420 150 {}
N 2420 150 2540 150 {}
N 2540 150 2740 150 {}
N 1840 180 1940 180 {}
N 1940 240 2110 240 {}
N 2110 240 2160 240 {}
N 2160 180 2320 180 {}
N 1840 360 2080 360 {}
N 2080 360 2320 360 {}
N 1840 390 1840 410 {}
N 1840 410 2020 410 {}
N 2020 410 2080 410 {}
N 2080 410 2320 410 {}
N 2320 410 2320 390 {}
N 2080 410 2080 440 {}
N 2080 470 2170 470 {}
N 2080 500 2080 560 {}
N 1840 60 1750 60 {}
N 2320 60 2410 60 {}
N 2540 30 2540 0 {}
N 2540 90 2540 150 {}
N 2540 60 2630 60 {}
N 2780 30 2780 0 {}
N 2780 90 2780 105 {}
N 2780 105 2780 120 {}
N 2780 180 2780 220 {}
N 2780 220 2780 270 {}
N 2780 330 2780 360 {}
N 2780 360 2780 390 {}
N 2780 360 2680 360 {}
N 2680 360 2360 360 {}
N 2780 450 2780 460 {}
N 2780 460 2780 470 {}
N 2780 530 2780 560 {}
N 2780 60 2870 60 {}
N 2780 150 2870 150 {}
N 2780 420 2870 420 {}
N 2780 500 2870 500 {}
N 3240 280 3330 280 {}
N 3240 310 3240 560 {}
N 2780 220 3020 220 {}
N 3020 220 3240 220 {}
N 3240 220 3240 250 {}
N 3240 220 3540 220 {}
N 3540 220 3540 270 {}
N 3540 330 3540 560 {}
N 3540 220 3700 220 {}
N 3700 220 3700 270 {}
N 3700 330 3700 560 {}
N 3700 220 3860 220 {}
N 3860 220 3860 270 {}
N 3860 330 3860 560 {}
N 1620 1000 1620 970 {}
N 1620 970 1560 970 {}
N 1620 1060 1740 1060 {}
N 1740 1060 1795 1060 {}
N 1795 1060 1800 1060 {}
N 1740 1060 1740 1100 {}
N 1740 1160 1740 1260 {}
N 1840 730 1840 700 {}
N 2320 730 2320 700 {}
N 1880 760 2080 760 {}
N 2080 760 2280 760 {}
N 2280 760 2280 820 {}
N 2280 820 2320 820 {}
N 2320 790 2320 820 {}
N 2320 820 2320 880 {}
N 2320 880 2320 1030 {}
N 1840 790 1840 850 {}
N 1840 850 1840 880 {}
N 1840 880 1840 1030 {}
N 1840 850 2420 850 {}
N 2420 850 2540 850 {}
N 2540 850 2740 850 {}
N 1840 880 1940 880 {}
N 1940 940 2110 940 {}
N 2110 940 2160 940 {}
N 2160 880 2320 880 {}
N 1840 1060 2080 1060 {}
N 2080 1060 2320 1060 {}
N 1840 1090 1840 1110 {}
N 1840 1110 2020 1110 {}
N 2020 1110 2080 1110 {}
N 2080 1110 2320 1110 {}
N 2320 1110 2320 1090 {}
N 2080 1110 2080 1140 {}
N 2080 1170 2170 1170 {}
N 2080 1200 2080 1260 {}
N 1840 760 1750 760 {}
N 2320 760 2410 760 {}
N 2540 730 2540 700 {}
N 2540 790 2540 850 {}
N 2540 760 2630 760 {}
N 2780 730 2780 700 {}
N 2780 790 2780 805 {}
N 2780 805 2780 820 {}
N 2780 880 2780 920 {}
N 2780 920 2780 970 {}
N 2780 1030 2780 1060 {}
N 2780 1060 2780 1090 {}
N 2780 1060 2680 1060 {}
N 2680 1060 2360 1060 {}
N 2780 1150 2780 1160 {}
N 2780 1160 2780 1170 {}
N 2780 1230 2780 1260 {}
N 2780 760 2870 760 {}
N 2780 850 2870 850 {}
N 2780 1120 2870 1120 {}
N 2780 1200 2870 1200 {}
N 3240 980 3330 980 {}
N 3240 1010 3240 1260 {}
N 2780 920 3020 920 {}
N 3020 920 3240 920 {}
N 3240 920 3240 950 {}
N 3240 920 3540 920 {}
N 3540 920 3540 970 {}
N 3540 1030 3540 1260 {}
N 3540 920 3700 920 {}
N 3700 920 3700 970 {}
N 3700 1030 3700 1260 {}
N 3700 920 3860 920 {}
N 3860 920 3860 970 {}
N 3860 1030 3860 1260 {}
N 4060 320 4150 320 {}
N 4280 320 4370 320 {}
N 4060 820 4150 820 {}
N 4280 820 4370 820 {}
N 4060 290 4060 220 {}
N 4280 290 4280 220 {}
N 4060 850 4060 920 {}
N 4280 850 4280 920 {}
N 4060 350 4060 570 {}
N 4060 570 4060 790 {}
N 4280 350 4280 570 {}
N 4280 570 4280 790 {}
N 4060 570 4280 570 {}
N 4280 570 4320 570 {}
N 4580 320 4670 320 {}
N 4800 320 4890 320 {}
N 4580 820 4670 820 {}
N 4800 820 4890 820 {}
N 4580 290 4580 220 {}
N 4800 290 4800 220 {}
N 4580 850 4580 920 {}
N 4800 850 4800 920 {}
N 4580 350 4580 570 {}
N 4580 570 4580 790 {}
N 4800 350 4800 570 {}
N 4800 570 4800 790 {}
N 4580 570 4800 570 {}
N 4800 570 4840 570 {}
N 3860 220 4060 220 {}
N 4060 220 4280 220 {}
N 4280 220 4580 220 {}
N 4580 220 4800 220 {}
N 4800 220 5020 220 {}
N 3860 920 4060 920 {}
N 4060 920 4280 920 {}
N 4280 920 4580 920 {}
N 4580 920 4800 920 {}
N 5020 220 5020 1500 {}
N 4800 920 4800 1340 {}
N 4800 1340 4720 1340 {}
N 4720 1340 4620 1340 {}
N 4620 1340 4460 1340 {}
N 4460 1340 4300 1340 {}
N 4300 1340 4140 1340 {}
N 4140 1340 3980 1340 {}
N 3980 1340 3820 1340 {}
N 3820 1340 3660 1340 {}
N 3660 1340 3500 1340 {}
N 3500 1340 3340 1340 {}
N 3340 1340 3180 1340 {}
N 5020 1500 4720 1500 {}
N 4720 1500 4620 1500 {}
N 4620 1500 4460 1500 {}
N 4460 1500 4300 1500 {}
N 4300 1500 4140 1500 {}
N 4140 1500 3980 1500 {}
N 3980 1500 3820 1500 {}
N 3820 1500 3660 1500 {}
N 3660 1500 3500 1500 {}
N 3500 1500 3340 1500 {}
N 3340 1500 3180 1500 {}
N 3180 1340 3180 1390 {}
N 3180 1450 3180 1500 {}
N 3340 1340 3340 1390 {}
N 3340 1450 3340 1500 {}
N 3500 1340 3500 1390 {}
N 3500 1450 3500 1500 {}
N 3660 1340 3660 1390 {}
N 3660 1450 3660 1500 {}
N 3820 1340 3820 1390 {}
N 3820 1450 3820 1500 {}
N 3980 1340 3980 1390 {}
N 3980 1450 3980 1500 {}
N 4140 1340 4140 1390 {}
N 4140 1450 4140 1500 {}
N 4300 1340 4300 1390 {}
N 4300 1450 4300 1500 {}
N 4460 1340 4460 1390 {}
N 4460 1450 4460 1500 {}
N 4620 1340 4620 1390 {}
N 4620 1450 4620 1500 {}
C {lab_pin.sym} 0 700 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 1260 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 140 60 0 0 {name=MNA3 W=2 L=0.25 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 60 0 0 {name=MNA4 W=2 L=0.25 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 390 0 0 {name=MNA1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 490 0 0 {name=MNA2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 160 440 0 0 {name=l3 lab=NA}
C {lab_pin.sym} 360 60 0 0 {name=l4 lab=EN}
C {lab_pin.sym} 120 490 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 250 60 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 490 60 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 250 390 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 250 490 0 1 {name=l9 lab=VSS}
C {lab_wire.sym} 500 240 0 0 {name=l10 lab=NAND}
C {sky130_fd_pr/pfet_01v8.sym} 620 60 0 0 {name=MI3P W=12 L=0.25 nf=4 mult=1 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 490 0 0 {name=MI3N W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 60 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 730 490 0 1 {name=l12 lab=VSS}
C {lab_wire.sym} 740 240 0 0 {name=l13 lab=P}
C {sky130_fd_pr/pfet_01v8.sym} 860 60 0 0 {name=MI4P W=12 L=0.25 nf=4 mult=1 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 490 0 0 {name=MI4N W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 60 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 970 490 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 940 240 0 1 {name=l16 lab=PN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 150 2 1 {name=MSHN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 150 0 0 {name=MSHP W=4 L=0.35 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1210 150 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1430 150 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 410 0 0 {name=MSLN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 410 2 1 {name=MSLP W=4 L=0.35 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1210 410 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1430 410 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1080 150 0 0 {name=l21 lab=P}
C {lab_pin.sym} 1300 150 0 0 {name=l22 lab=PN}
C {lab_pin.sym} 1080 410 0 0 {name=l23 lab=PN}
C {lab_pin.sym} 1300 410 0 0 {name=l24 lab=P}
C {lab_wire.sym} 1230 100 0 0 {name=l25 lab=VREFH}
C {lab_wire.sym} 1230 460 0 0 {name=l26 lab=VREFL}
C {sky130_fd_pr/pfet_01v8.sym} 140 760 0 0 {name=MI5P W=6 L=0.25 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 1190 0 0 {name=MI5N W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 760 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 250 1190 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 60 940 0 0 {name=l29 lab=NAND}
C {sky130_fd_pr/pfet_01v8.sym} 460 760 0 0 {name=MI6P W=0.84 L=0.25 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 1190 0 0 {name=MI6N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 760 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 570 1190 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 1190 0 0 {name=MOFF W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 1190 0 0 {name=MB W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 580 940 0 0 {name=l32 lab=ENB}
C {lab_pin.sym} 850 1190 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1090 1190 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1620 330 0 0 {name=RFH W=0.35 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 330 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 430 0 0 {name=CFH model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_wire.sym} 1795 360 0 0 {name=l36 lab=RH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 60 0 1 {name=M3BH W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 60 0 0 {name=M3AH W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 360 0 0 {name=M1BH W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 360 0 1 {name=M1AH W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2060 470 0 0 {name=MTH W=16 L=2 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2080 60 0 0 {name=l37 lab=DH}
C {lab_wire.sym} 2420 150 0 0 {name=l38 lab=GH}
C {sky130_fd_pr/res_high_po_0p35.sym} 1940 210 0 0 {name=RGH W=0.35 L=210 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 210 2 1 {name=CZH model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_wire.sym} 2110 240 0 0 {name=l39 lab=ZH}
C {lab_pin.sym} 1920 210 0 0 {name=l40 lab=VSS}
C {lab_wire.sym} 2080 360 0 0 {name=l41 lab=VSS}
C {lab_wire.sym} 2020 410 0 0 {name=l42 lab=TH}
C {lab_pin.sym} 2040 470 0 0 {name=l43 lab=IB}
C {lab_pin.sym} 2170 470 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1750 60 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 2410 60 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2520 60 0 0 {name=MUH W=0.42 L=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 60 0 0 {name=l47 lab=EN}
C {lab_pin.sym} 2630 60 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2760 60 0 0 {name=MEH W=64 L=0.25 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 150 0 0 {name=M2H W=6 L=0.5 nf=4 mult=1 ad=0.87 as=1.305 pd=7.16 ps=10.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2780 300 0 0 {name=RSH W=0.35 L=31.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 420 0 0 {name=MCH W=8 L=0.5 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 500 0 0 {name=MSH W=32 L=2 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2780 105 0 0 {name=l49 lab=VH}
C {lab_wire.sym} 2680 360 0 0 {name=l50 lab=FH}
C {lab_wire.sym} 2780 460 0 0 {name=l51 lab=SH}
C {lab_pin.sym} 2740 60 0 0 {name=l52 lab=ENB}
C {lab_pin.sym} 2760 300 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 2740 500 0 0 {name=l54 lab=IB}
C {lab_pin.sym} 2870 60 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 2870 150 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 2870 420 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 2870 500 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3220 280 0 0 {name=MDH W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3200 280 0 0 {name=l59 lab=ENB}
C {lab_pin.sym} 3330 280 0 1 {name=l60 lab=VSS}
C {lab_wire.sym} 3020 220 0 0 {name=l61 lab=XH}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3540 300 0 0 {name=CXH1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 300 0 0 {name=CXH2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3860 300 0 0 {name=CXH3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1620 1030 0 0 {name=RFL W=0.35 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1030 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 1130 0 0 {name=CFL model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_wire.sym} 1795 1060 0 0 {name=l63 lab=RL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 760 0 1 {name=M3BL W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 760 0 0 {name=M3AL W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1060 0 0 {name=M1BL W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 1060 0 1 {name=M1AL W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2060 1170 0 0 {name=MTL W=16 L=2 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2080 760 0 0 {name=l64 lab=DL}
C {lab_wire.sym} 2420 850 0 0 {name=l65 lab=GL}
C {sky130_fd_pr/res_high_po_0p35.sym} 1940 910 0 0 {name=RGL W=0.35 L=210 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 910 2 1 {name=CZL model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_wire.sym} 2110 940 0 0 {name=l66 lab=ZL}
C {lab_pin.sym} 1920 910 0 0 {name=l67 lab=VSS}
C {lab_wire.sym} 2080 1060 0 0 {name=l68 lab=VSS}
C {lab_wire.sym} 2020 1110 0 0 {name=l69 lab=TL}
C {lab_pin.sym} 2040 1170 0 0 {name=l70 lab=IB}
C {lab_pin.sym} 2170 1170 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1750 760 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 2410 760 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2520 760 0 0 {name=MUL W=0.42 L=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 760 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 2630 760 0 1 {name=l75 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2760 760 0 0 {name=MEL W=64 L=0.25 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 850 0 0 {name=M2L W=6 L=0.5 nf=4 mult=1 ad=0.87 as=1.305 pd=7.16 ps=10.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2780 1000 0 0 {name=RSL W=0.35 L=31.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 1120 0 0 {name=MCL W=8 L=0.5 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 1200 0 0 {name=MSL W=32 L=2 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2780 805 0 0 {name=l76 lab=VL}
C {lab_wire.sym} 2680 1060 0 0 {name=l77 lab=FL}
C {lab_wire.sym} 2780 1160 0 0 {name=l78 lab=SL}
C {lab_pin.sym} 2740 760 0 0 {name=l79 lab=ENB}
C {lab_pin.sym} 2760 1000 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 2740 1120 0 0 {name=l81 lab=VCM}
C {lab_pin.sym} 2740 1200 0 0 {name=l82 lab=IB}
C {lab_pin.sym} 2870 760 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2870 850 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 2870 1120 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 2870 1200 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3220 980 0 0 {name=MDL W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3200 980 0 0 {name=l87 lab=ENB}
C {lab_pin.sym} 3330 980 0 1 {name=l88 lab=VSS}
C {lab_wire.sym} 3020 920 0 0 {name=l89 lab=XL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3540 1000 0 0 {name=CXL1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 1000 0 0 {name=CXL2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3860 1000 0 0 {name=CXL3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4040 320 2 1 {name=MXPHN W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4260 320 0 0 {name=MXPHP W=16 L=0.35 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4150 320 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 4370 320 0 1 {name=l91 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4040 820 0 0 {name=MXPLN W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4260 820 2 1 {name=MXPLP W=16 L=0.35 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4150 820 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 4370 820 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 4020 320 0 0 {name=l94 lab=P}
C {lab_pin.sym} 4240 320 0 0 {name=l95 lab=PN}
C {lab_pin.sym} 4020 820 0 0 {name=l96 lab=PN}
C {lab_pin.sym} 4240 820 0 0 {name=l97 lab=P}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4560 320 2 1 {name=MXNHN W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4780 320 0 0 {name=MXNHP W=16 L=0.35 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4670 320 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 4890 320 0 1 {name=l99 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4560 820 0 0 {name=MXNLN W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4780 820 2 1 {name=MXNLP W=16 L=0.35 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4670 820 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 4890 820 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 4540 320 0 0 {name=l102 lab=PN}
C {lab_pin.sym} 4760 320 0 0 {name=l103 lab=P}
C {lab_pin.sym} 4540 820 0 0 {name=l104 lab=P}
C {lab_pin.sym} 4760 820 0 0 {name=l105 lab=PN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3180 1420 2 1 {name=CXF1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 1420 2 1 {name=CXF2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 1420 2 1 {name=CXF3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 1420 2 1 {name=CXF4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3820 1420 2 1 {name=CXF5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3980 1420 2 1 {name=CXF6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4140 1420 2 1 {name=CXF7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 1420 2 1 {name=CXF8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4460 1420 2 1 {name=CXF9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4620 1420 2 1 {name=CXF10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_wire.sym} 4720 1340 0 0 {name=l106 lab=XL}
C {lab_wire.sym} 4720 1500 0 0 {name=l107 lab=XH}
