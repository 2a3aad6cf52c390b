v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt input pair with diode loads, second lvt pair, push-pull mirrors into X, inverter and nor with EN} 60 -620 0 0 0.25 0.25 {}
T {every node ahead of X is low impedance, so the ramp is followed with little lag and X alone slews} 60 -590 0 0 0.25 0.25 {}
T {EN low grounds NB and X, opens the header of the second stage and holds OUT low} 60 -560 0 0 0.25 0.25 {}
T {enable} 120 -500 0 0 0.35 0.35 {}
T {bias} 400 -500 0 0 0.35 0.35 {}
T {input stage} 860 -500 0 0 0.35 0.35 {}
T {second stage} 1380 -500 0 0 0.35 0.35 {}
T {push-pull} 1860 -500 0 0 0.35 0.35 {}
T {output} 2440 -500 0 0 0.35 0.35 {}
T {takes the 2 uA
from the bias cell} 470 235 0 0 0.2 0.2 {}
T {passes the diode gate
to NB while EN is high} 715 48 0 0 0.2 0.2 {}
T {four fingers of the diode, 8 uA} 1050 215 0 0 0.2 0.2 {}
T {lvt, so the tail keeps 0.1 V
at 0.75 V in and ss_cold} 930 -68 0 0 0.2 0.2 {}
T {narrowest diode load, gain
about 5 with little lag} 930 -180 0 0 0.2 0.2 {}
T {six fingers, 12 uA} 1550 255 0 0 0.2 0.2 {}
T {small, as it
loads A and B} 1430 92 0 0 0.2 0.2 {}
T {L = 0.3, as at 0.15 it leaks 0.1 uA at ff_hot} 1660 -395 0 0 0.2 0.2 {}
T {two fingers, 8/3 of the
diode, 16 uA into X} 2130 -180 0 0 0.2 0.2 {}
T {0.85 of M7 finger for finger
balances X at the inverter
threshold at tt,
as M6 sees the larger
drain voltage} 2130 250 0 0 0.2 0.2 {}
T {threshold near
the balance of X} 2510 -60 0 0 0.2 0.2 {}
N 220 -190 220 -30 {}
N 220 -30 220 170 {}
N 180 -220 140 -220 {}
N 140 -220 140 -30 {}
N 140 -30 140 200 {}
N 140 200 180 200 {}
N 60 -30 140 -30 {}
N 220 -30 300 -30 {}
N 220 -250 220 -440 {}
N 220 230 220 400 {}
N 220 -220 250 -220 {}
N 220 200 250 200 {}
N 380 -100 460 -100 {}
N 460 -100 460 140 {}
N 460 140 460 170 {}
N 420 200 400 200 {}
N 400 200 400 140 {}
N 400 140 460 140 {}
N 460 -100 700 -100 {}
N 700 -100 700 -10 {}
N 700 50 700 85 {}
N 700 85 700 100 {}
N 700 100 700 170 {}
N 460 230 460 400 {}
N 700 230 700 400 {}
N 460 200 490 200 {}
N 700 20 730 20 {}
N 700 200 730 200 {}
N 920 -250 920 -440 {}
N 920 -190 920 -80 {}
N 920 -80 920 -30 {}
N 880 -220 880 -190 {}
N 880 -190 920 -190 {}
N 920 -220 950 -220 {}
N 920 0 950 0 {}
N 1180 -250 1180 -440 {}
N 1180 -190 1180 -130 {}
N 1180 -130 1180 -30 {}
N 1140 -220 1140 -190 {}
N 1140 -190 1180 -190 {}
N 1180 -220 1210 -220 {}
N 1180 0 1210 0 {}
N 920 30 920 60 {}
N 920 60 1040 60 {}
N 1040 60 1110 60 {}
N 1110 60 1180 60 {}
N 1180 60 1180 30 {}
N 1040 150 1040 60 {}
N 1040 210 1040 400 {}
N 1040 180 1070 180 {}
N 700 100 980 100 {}
N 980 100 980 180 {}
N 980 180 1000 180 {}
N 1420 -250 1420 -300 {}
N 1420 -190 1420 -160 {}
N 1420 -160 1420 30 {}
N 1380 -220 1380 -190 {}
N 1380 -190 1420 -190 {}
N 1420 -220 1450 -220 {}
N 1420 60 1450 60 {}
N 1660 -250 1660 -300 {}
N 1660 -190 1660 -100 {}
N 1660 -100 1660 30 {}
N 1620 -220 1620 -190 {}
N 1620 -190 1660 -190 {}
N 1660 -220 1690 -220 {}
N 1660 60 1690 60 {}
N 1420 90 1420 130 {}
N 1420 130 1540 130 {}
N 1540 130 1610 130 {}
N 1610 130 1660 130 {}
N 1660 130 1660 90 {}
N 1540 190 1540 130 {}
N 1540 250 1540 400 {}
N 1540 220 1570 220 {}
N 1540 -410 1540 -440 {}
N 1540 -350 1540 -300 {}
N 1540 -380 1570 -380 {}
N 920 -80 1000 -80 {}
N 1000 -80 1360 -80 {}
N 1360 -80 1360 60 {}
N 1360 60 1380 60 {}
N 1180 -130 1260 -130 {}
N 1260 -130 1600 -130 {}
N 1600 -130 1600 60 {}
N 1600 60 1620 60 {}
N 1420 -160 1500 -160 {}
N 1500 -160 1840 -160 {}
N 1840 -160 1840 -220 {}
N 1840 -220 1860 -220 {}
N 1660 -100 1740 -100 {}
N 1740 -100 2040 -100 {}
N 2040 -100 2040 -220 {}
N 2040 -220 2080 -220 {}
N 1900 -250 1900 -300 {}
N 2120 -250 2120 -300 {}
N 1900 -190 1900 60 {}
N 1900 60 1900 140 {}
N 1900 140 1900 170 {}
N 1940 200 1980 200 {}
N 1980 200 2080 200 {}
N 1980 200 1980 140 {}
N 1980 140 1900 140 {}
N 2120 -190 2120 40 {}
N 2120 40 2120 170 {}
N 1900 230 1900 400 {}
N 2120 230 2120 400 {}
N 2320 170 2320 40 {}
N 2320 230 2320 400 {}
N 1900 -220 1930 -220 {}
N 2120 -220 2150 -220 {}
N 1900 200 1870 200 {}
N 2120 200 2150 200 {}
N 2320 200 2350 200 {}
N 1420 -300 1480 -300 {}
N 1480 -300 1540 -300 {}
N 1540 -300 1660 -300 {}
N 1660 -300 1900 -300 {}
N 1900 -300 2120 -300 {}
N 2120 40 2220 40 {}
N 2220 40 2320 40 {}
N 2320 40 2420 40 {}
N 2460 -100 2420 -100 {}
N 2420 -100 2420 40 {}
N 2420 40 2420 200 {}
N 2420 200 2460 200 {}
N 2500 -70 2500 40 {}
N 2500 40 2500 170 {}
N 2500 -130 2500 -440 {}
N 2500 230 2500 400 {}
N 2500 -100 2530 -100 {}
N 2500 200 2530 200 {}
N 2720 -330 2720 -440 {}
N 2720 -270 2720 -230 {}
N 2720 -230 2720 -190 {}
N 2720 -130 2720 40 {}
N 2720 40 2720 170 {}
N 2680 -160 2640 -160 {}
N 2640 -160 2640 40 {}
N 2640 40 2640 200 {}
N 2640 200 2680 200 {}
N 2500 40 2580 40 {}
N 2580 40 2640 40 {}
N 2720 40 2940 40 {}
N 2940 40 3020 40 {}
N 2940 170 2940 40 {}
N 2720 230 2720 400 {}
N 2940 230 2940 400 {}
N 2720 -300 2750 -300 {}
N 2720 -160 2750 -160 {}
N 2720 200 2750 200 {}
N 2940 200 2970 200 {}
N 60 -440 220 -440 {}
N 220 -440 920 -440 {}
N 920 -440 1180 -440 {}
N 1180 -440 1540 -440 {}
N 1540 -440 2500 -440 {}
N 2500 -440 2720 -440 {}
N 60 400 220 400 {}
N 220 400 460 400 {}
N 460 400 700 400 {}
N 700 400 1040 400 {}
N 1040 400 1540 400 {}
N 1540 400 1900 400 {}
N 1900 400 2120 400 {}
N 2120 400 2320 400 {}
N 2320 400 2500 400 {}
N 2500 400 2720 400 {}
N 2720 400 2940 400 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -220 0 0 {name=MEP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 0 {name=MB W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 20 0 0 {name=MBS W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 200 0 0 {name=MBO W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M1 W=4 L=0.25 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 0 0 0 {name=M2 W=4 L=0.25 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -220 0 0 {name=MD1 W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -220 0 0 {name=MD2 W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 180 0 0 {name=MT1 W=8 L=1 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 60 0 0 {name=M3 W=1.5 L=0.25 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 60 0 0 {name=M4 W=1.5 L=0.25 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -220 0 0 {name=MD3 W=1.5 L=0.35 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -220 0 0 {name=MD4 W=1.5 L=0.35 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 220 0 0 {name=MT2 W=12 L=1 nf=6 mult=1 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -380 0 0 {name=MH W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -220 0 0 {name=M6 W=4 L=0.35 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -220 0 0 {name=M5 W=4 L=0.35 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 1 {name=M7 W=2 L=0.25 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M8 W=1.7 L=0.25 nf=2 mult=1 ad=0.2465 as=0.493 pd=2.28 ps=4.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MXO W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -100 0 0 {name=MI1P W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2480 200 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=MO1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -160 0 0 {name=MO2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MO3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2920 200 0 0 {name=MO4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 60 -440 0 1 {name=p6 lab=VDD}
C {iopin.sym} 60 400 0 1 {name=p7 lab=VSS}
C {ipin.sym} 880 0 0 0 {name=p3 lab=INP}
C {ipin.sym} 1140 0 0 0 {name=p4 lab=INN}
C {opin.sym} 3020 40 0 0 {name=p5 lab=OUT}
C {ipin.sym} 380 -100 0 0 {name=p2 lab=IB}
C {ipin.sym} 60 -30 0 0 {name=p1 lab=EN}
C {lab_pin.sym} 300 -30 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} 250 -220 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 250 200 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 660 20 0 0 {name=l4 lab=EN}
C {lab_pin.sym} 660 200 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 490 200 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 730 20 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 730 200 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 950 -220 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 950 0 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1210 -220 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1210 0 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 1070 180 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1450 -220 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1450 60 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1690 -220 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1690 60 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1570 220 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1500 220 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 1570 -380 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1500 -380 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 2280 200 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 1930 -220 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2150 -220 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1870 200 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 2150 200 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 2350 200 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 2530 -100 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 2530 200 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2680 -300 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 2900 200 0 0 {name=l31 lab=ENB}
C {lab_pin.sym} 2750 -300 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 2750 -160 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2750 200 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 2970 200 0 1 {name=l35 lab=VSS}
C {lab_wire.sym} 1110 60 0 0 {name=l36 lab=T1}
C {lab_wire.sym} 1610 130 0 0 {name=l37 lab=T2}
C {lab_wire.sym} 700 85 0 0 {name=l38 lab=NB}
C {lab_wire.sym} 1000 -80 0 0 {name=l39 lab=A}
C {lab_wire.sym} 1260 -130 0 0 {name=l40 lab=B}
C {lab_wire.sym} 1500 -160 0 0 {name=l41 lab=C}
C {lab_wire.sym} 1740 -100 0 0 {name=l42 lab=D}
C {lab_wire.sym} 1900 60 0 0 {name=l43 lab=E}
C {lab_wire.sym} 2220 40 0 0 {name=l44 lab=X}
C {lab_wire.sym} 2580 40 0 0 {name=l45 lab=Y}
C {lab_wire.sym} 2720 -230 0 0 {name=l46 lab=OM}
C {lab_wire.sym} 1480 -300 0 0 {name=l47 lab=VP}
