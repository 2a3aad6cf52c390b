v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: written by design/schgen.tcl from design/src/bias.tcl, not edited by hand} 0 -260 0 0 0.4 0.4 {}
T {beta-multiplier constant-gm reference, 1 uA in each core branch and 2 uA from each output at tt} 0 -200 0 0 0.25 0.25 {}
T {benches/bias_loop.sp forces vp and holds vn by name, so keep those two net names} 0 -170 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=EN}
C {opin.sym} -300 120 0 0 {name=p4 lab=IBM}
C {opin.sym} -300 160 0 0 {name=p5 lab=IBC}
C {opin.sym} -300 200 0 0 {name=p6 lab=IBD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=vn}
C {lab_pin.sym} -20 100 0 1 {name=l2 lab=vn}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
T {weak inversion at 1 uA} -40 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=M2 W=16 L=4 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l5 lab=vp}
C {lab_pin.sym} 400 100 0 1 {name=l6 lab=vn}
C {lab_pin.sym} 440 130 0 0 {name=l7 lab=vs}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=VSS}
T {four units of M1} 380 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 100 0 0 {name=R1 W=0.35 L=57 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 70 0 0 {name=l9 lab=vs}
C {lab_pin.sym} 840 130 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l11 lab=VSS}
T {sets 2.0 uA out at tt} 800 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 100 0 0 {name=M3 W=2 L=8 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 130 0 0 {name=l12 lab=vp}
C {lab_pin.sym} 1240 100 0 1 {name=l13 lab=vp}
C {lab_pin.sym} 1280 70 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 1280 100 0 0 {name=l15 lab=VDD}
T {W/L of 1/4 keeps the mirror out of weak inversion for matching} 1220 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 100 0 0 {name=M4 W=2 L=8 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 130 0 0 {name=l16 lab=vn}
C {lab_pin.sym} 1660 100 0 1 {name=l17 lab=vp}
C {lab_pin.sym} 1700 70 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1700 100 0 0 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MOM W=4 L=8 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l20 lab=IBM}
C {lab_pin.sym} -20 300 0 1 {name=l21 lab=vp}
C {lab_pin.sym} 20 270 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l23 lab=VDD}
T {two units of M3, long for output resistance} -40 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 300 0 0 {name=MOC W=4 L=8 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 330 0 0 {name=l24 lab=IBC}
C {lab_pin.sym} 400 300 0 1 {name=l25 lab=vp}
C {lab_pin.sym} 440 270 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 440 300 0 0 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 300 0 0 {name=MOD W=4 L=8 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 330 0 0 {name=l28 lab=IBD}
C {lab_pin.sym} 820 300 0 1 {name=l29 lab=vp}
C {lab_pin.sym} 860 270 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 860 300 0 0 {name=l31 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 300 0 0 {name=MS1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 330 0 0 {name=l32 lab=sa}
C {lab_pin.sym} 1240 300 0 1 {name=l33 lab=enb}
C {lab_pin.sym} 1280 270 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1280 300 0 0 {name=l35 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 300 0 0 {name=MS2 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 330 0 0 {name=l36 lab=st}
C {lab_pin.sym} 1660 300 0 1 {name=l37 lab=vn}
C {lab_pin.sym} 1700 270 0 0 {name=l38 lab=sa}
C {lab_pin.sym} 1700 300 0 0 {name=l39 lab=VDD}
T {long, conducts only while vn is low} 1640 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MS4 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l40 lab=st}
C {lab_pin.sym} -20 500 0 1 {name=l41 lab=vn}
C {lab_pin.sym} 20 530 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l43 lab=VSS}
T {holds st low once the core runs} -40 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 500 0 0 {name=MS3 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 470 0 0 {name=l44 lab=vp}
C {lab_pin.sym} 400 500 0 1 {name=l45 lab=st}
C {lab_pin.sym} 440 530 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 440 500 0 0 {name=l47 lab=VSS}
T {pulls vp down until the core runs} 380 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 500 0 0 {name=MI1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 530 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 820 500 0 1 {name=l49 lab=EN}
C {lab_pin.sym} 860 470 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 860 500 0 0 {name=l51 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 500 0 0 {name=MI2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 470 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 1240 500 0 1 {name=l53 lab=EN}
C {lab_pin.sym} 1280 530 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1280 500 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 500 0 0 {name=MD1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 530 0 0 {name=l56 lab=vp}
C {lab_pin.sym} 1660 500 0 1 {name=l57 lab=EN}
C {lab_pin.sym} 1700 470 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1700 500 0 0 {name=l59 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MD2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l60 lab=vn}
C {lab_pin.sym} -20 700 0 1 {name=l61 lab=enb}
C {lab_pin.sym} 20 730 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 700 0 0 {name=MD3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 670 0 0 {name=l64 lab=st}
C {lab_pin.sym} 400 700 0 1 {name=l65 lab=enb}
C {lab_pin.sym} 440 730 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 440 700 0 0 {name=l67 lab=VSS}
