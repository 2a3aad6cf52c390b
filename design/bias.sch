v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta-multiplier constant-gm reference, 1 uA in each core branch and 2 uA from each output at tt} 60 -560 0 0 0.25 0.25 {}
T {benches/bias_loop.sp forces vp and holds vn by name, so keep those two net names} 60 -530 0 0 0.25 0.25 {}
T {enable} 100 -430 0 0 0.35 0.35 {}
T {start-up} 400 -430 0 0 0.35 0.35 {}
T {core} 1060 -430 0 0 0.35 0.35 {}
T {outputs} 1680 -430 0 0 0.35 0.35 {}
T {weak inversion at 1 uA} 1125 95 0 0 0.2 0.2 {}
T {four units of M1} 1335 112 0 0 0.2 0.2 {}
T {sets 2.0 uA out at tt} 1335 235 0 0 0.2 0.2 {}
T {W/L of 1/4 keeps the mirror
out of weak inversion for matching} 1335 -205 0 0 0.2 0.2 {}
T {two units of M3, long for output resistance} 1700 -105 0 0 0.2 0.2 {}
T {long, conducts only while vn is low} 815 -115 0 0 0.2 0.2 {}
T {holds st low
once the core runs} 815 145 0 0 0.2 0.2 {}
T {pulls vp down
until the core runs} 355 50 0 0 0.2 0.2 {}
N 220 -170 220 -20 {}
N 220 -20 220 130 {}
N 180 -200 140 -200 {}
N 140 -200 140 -20 {}
N 140 -20 140 160 {}
N 140 160 180 160 {}
N 60 -20 140 -20 {}
N 220 -230 220 -360 {}
N 220 190 220 320 {}
N 220 -200 250 -200 {}
N 220 160 250 160 {}
N 220 -20 300 -20 {}
N 300 -20 340 -20 {}
N 340 -20 340 -240 {}
N 340 -240 720 -240 {}
N 760 -270 760 -360 {}
N 760 -210 760 -180 {}
N 760 -180 760 -150 {}
N 760 -90 760 20 {}
N 760 20 760 130 {}
N 760 190 760 320 {}
N 800 -120 800 -20 {}
N 800 -20 800 160 {}
N 760 -240 790 -240 {}
N 760 -120 730 -120 {}
N 760 160 730 160 {}
N 760 20 720 20 {}
N 720 20 620 20 {}
N 620 20 520 20 {}
N 480 -10 480 -60 {}
N 480 50 480 320 {}
N 480 20 450 20 {}
N 620 190 620 20 {}
N 620 250 620 320 {}
N 620 220 650 220 {}
N 800 -20 960 -20 {}
N 960 -20 1040 -20 {}
N 1040 -20 1080 -20 {}
N 960 190 960 -20 {}
N 960 250 960 320 {}
N 960 220 990 220 {}
N 1080 -270 1080 -360 {}
N 1320 -270 1320 -360 {}
N 1080 -210 1080 -20 {}
N 1080 -20 1080 20 {}
N 1080 20 1080 50 {}
N 1080 110 1080 320 {}
N 1120 -240 1240 -240 {}
N 1240 -240 1280 -240 {}
N 1240 -240 1240 -180 {}
N 1240 -180 1320 -180 {}
N 1120 80 1160 80 {}
N 1160 80 1280 80 {}
N 1160 80 1160 20 {}
N 1160 20 1080 20 {}
N 1320 -210 1320 -180 {}
N 1320 -180 1320 -120 {}
N 1320 -120 1320 50 {}
N 1320 110 1320 140 {}
N 1320 140 1320 170 {}
N 1320 230 1320 320 {}
N 1080 -240 1050 -240 {}
N 1080 80 1050 80 {}
N 1320 -240 1350 -240 {}
N 1320 80 1350 80 {}
N 1300 200 1270 200 {}
N 1580 -270 1580 -360 {}
N 1580 -210 1580 -120 {}
N 1580 -240 1610 -240 {}
N 1740 -270 1740 -360 {}
N 1740 -240 1770 -240 {}
N 1700 -240 1700 -120 {}
N 1740 -210 1740 -170 {}
N 1940 -270 1940 -360 {}
N 1940 -240 1970 -240 {}
N 1900 -240 1900 -120 {}
N 1940 -210 1940 -170 {}
N 2140 -270 2140 -360 {}
N 2140 -240 2170 -240 {}
N 2100 -240 2100 -120 {}
N 2140 -210 2140 -170 {}
N 1320 -120 1460 -120 {}
N 1460 -120 1580 -120 {}
N 1580 -120 1700 -120 {}
N 1700 -120 1900 -120 {}
N 1900 -120 2100 -120 {}
N 60 -360 220 -360 {}
N 220 -360 760 -360 {}
N 760 -360 1080 -360 {}
N 1080 -360 1320 -360 {}
N 1320 -360 1580 -360 {}
N 1580 -360 1740 -360 {}
N 1740 -360 1940 -360 {}
N 1940 -360 2140 -360 {}
N 60 320 220 320 {}
N 220 320 480 320 {}
N 480 320 620 320 {}
N 620 320 760 320 {}
N 760 320 960 320 {}
N 960 320 1080 320 {}
N 1080 320 1320 320 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MI1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MI2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 -240 0 0 {name=MS1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 -120 0 1 {name=MS2 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 160 0 1 {name=MS4 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 20 0 1 {name=MS3 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MD3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 220 0 0 {name=MD2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -240 0 1 {name=M4 W=2 L=8 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 80 0 1 {name=M1 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -240 0 0 {name=M3 W=2 L=8 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 80 0 0 {name=M2 W=16 L=4 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 200 0 0 {name=R1 W=0.35 L=57 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -240 0 0 {name=MD1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 -240 0 0 {name=MOM W=4 L=8 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -240 0 0 {name=MOC W=4 L=8 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -240 0 0 {name=MOD W=4 L=8 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {iopin.sym} 60 -360 0 1 {name=p5 lab=VDD}
C {iopin.sym} 60 320 0 1 {name=p6 lab=VSS}
C {ipin.sym} 60 -20 0 0 {name=p1 lab=EN}
C {opin.sym} 1740 -170 0 0 {name=p2 lab=IBM}
C {opin.sym} 1940 -170 0 0 {name=p3 lab=IBC}
C {opin.sym} 2140 -170 0 0 {name=p4 lab=IBD}
C {lab_pin.sym} 250 -200 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 250 160 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 790 -240 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 730 -120 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 730 160 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 480 -60 0 0 {name=l6 lab=vp}
C {lab_pin.sym} 450 20 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 580 220 0 0 {name=l8 lab=enb}
C {lab_pin.sym} 650 220 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 920 220 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 990 220 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1050 -240 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 1050 80 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1350 -240 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1350 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1270 200 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1540 -240 0 0 {name=l17 lab=EN}
C {lab_pin.sym} 1610 -240 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1770 -240 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1970 -240 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 2170 -240 0 1 {name=l21 lab=VDD}
C {lab_wire.sym} 300 -20 0 0 {name=l22 lab=enb}
C {lab_wire.sym} 720 20 0 0 {name=l23 lab=st}
C {lab_wire.sym} 760 -180 0 0 {name=l24 lab=sa}
C {lab_wire.sym} 1040 -20 0 0 {name=l25 lab=vn}
C {lab_wire.sym} 1460 -120 0 0 {name=l26 lab=vp}
C {lab_wire.sym} 1320 140 0 0 {name=l27 lab=vs}
