v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver: written by design/schgen.tcl from design/src/driver.tcl, not edited by hand} 0 -260 0 0 0.4 0.4 {}
T {square driver: SQ switched from the reference pins, XP and XN from buffered copies lifted by 0.25 V} 0 -200 0 0 0.25 0.25 {}
T {each buffer is a 5T OTA with a series RC across its mirror and a pmos output stage, the MIM on its output is the dominant pole} 0 -170 0 0 0.25 0.25 {}
T {EN low opens the headers of both output stages and pulls XH and XL to VSS, which keeps the mult quad off} 0 -140 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=D}
C {ipin.sym} -300 120 0 0 {name=p4 lab=VREFH}
C {ipin.sym} -300 160 0 0 {name=p5 lab=VREFL}
C {ipin.sym} -300 200 0 0 {name=p6 lab=VCM}
C {opin.sym} -300 240 0 0 {name=p7 lab=SQ}
C {opin.sym} -300 280 0 0 {name=p8 lab=XP}
C {opin.sym} -300 320 0 0 {name=p9 lab=XN}
C {opin.sym} -300 360 0 0 {name=p10 lab=CLK}
C {ipin.sym} -300 400 0 0 {name=p11 lab=IB}
C {ipin.sym} -300 440 0 0 {name=p12 lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNA1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=NAND}
C {lab_pin.sym} -20 100 0 1 {name=l2 lab=D}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=NA}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
T {D straight into the nand, two inverters fewer between the decision and SQ} -40 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=MNA2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l5 lab=NA}
C {lab_pin.sym} 400 100 0 1 {name=l6 lab=EN}
C {lab_pin.sym} 440 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 100 0 0 {name=MNA3 W=2 L=0.25 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 130 0 0 {name=l9 lab=NAND}
C {lab_pin.sym} 820 100 0 1 {name=l10 lab=D}
C {lab_pin.sym} 860 70 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 860 100 0 0 {name=l12 lab=VDD}
T {L 0.25 on every logic pmos, at 0.15 one leaks 0.2 uA per um at ff_hot} 800 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 100 0 0 {name=MNA4 W=2 L=0.25 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 130 0 0 {name=l13 lab=NAND}
C {lab_pin.sym} 1240 100 0 1 {name=l14 lab=EN}
C {lab_pin.sym} 1280 70 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1280 100 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=MI3N W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 70 0 0 {name=l17 lab=P}
C {lab_pin.sym} 1660 100 0 1 {name=l18 lab=NAND}
C {lab_pin.sym} 1700 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 100 0 0 {name=l20 lab=VSS}
T {drives every switch gate, about 0.25 pF} 1640 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MI3P W=12 L=0.25 nf=4 mult=1 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=P}
C {lab_pin.sym} -20 300 0 1 {name=l22 lab=NAND}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=MI4N W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l25 lab=PN}
C {lab_pin.sym} 400 300 0 1 {name=l26 lab=P}
C {lab_pin.sym} 440 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 440 300 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=MI4P W=12 L=0.25 nf=4 mult=1 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 330 0 0 {name=l29 lab=PN}
C {lab_pin.sym} 820 300 0 1 {name=l30 lab=P}
C {lab_pin.sym} 860 270 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 860 300 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=MI5N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=l33 lab=CLK}
C {lab_pin.sym} 1240 300 0 1 {name=l34 lab=NAND}
C {lab_pin.sym} 1280 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1280 300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 300 0 0 {name=MI5P W=2 L=0.25 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 330 0 0 {name=l37 lab=CLK}
C {lab_pin.sym} 1660 300 0 1 {name=l38 lab=NAND}
C {lab_pin.sym} 1700 270 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1700 300 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MI6N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=ENB}
C {lab_pin.sym} -20 500 0 1 {name=l42 lab=EN}
C {lab_pin.sym} 20 530 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 500 0 0 {name=MI6P W=0.84 L=0.25 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 530 0 0 {name=l45 lab=ENB}
C {lab_pin.sym} 400 500 0 1 {name=l46 lab=EN}
C {lab_pin.sym} 440 470 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 440 500 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 500 0 0 {name=MSHN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 470 0 0 {name=l49 lab=SQ}
C {lab_pin.sym} 820 500 0 1 {name=l50 lab=P}
C {lab_pin.sym} 860 530 0 0 {name=l51 lab=VREFH}
C {lab_pin.sym} 860 500 0 0 {name=l52 lab=VSS}
T {SQ and the pins carry 100 fF at most} 800 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 500 0 0 {name=MSHP W=4 L=0.35 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 530 0 0 {name=l53 lab=SQ}
C {lab_pin.sym} 1240 500 0 1 {name=l54 lab=PN}
C {lab_pin.sym} 1280 470 0 0 {name=l55 lab=VREFH}
C {lab_pin.sym} 1280 500 0 0 {name=l56 lab=VDD}
T {carries VREFH alone at 1.62 V} 1220 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 500 0 0 {name=MSLN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 470 0 0 {name=l57 lab=SQ}
C {lab_pin.sym} 1660 500 0 1 {name=l58 lab=PN}
C {lab_pin.sym} 1700 530 0 0 {name=l59 lab=VREFL}
C {lab_pin.sym} 1700 500 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MSLP W=4 L=0.35 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l61 lab=SQ}
C {lab_pin.sym} -20 700 0 1 {name=l62 lab=P}
C {lab_pin.sym} 20 670 0 0 {name=l63 lab=VREFL}
C {lab_pin.sym} 20 700 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 700 0 0 {name=MXPHN W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 670 0 0 {name=l65 lab=XP}
C {lab_pin.sym} 400 700 0 1 {name=l66 lab=P}
C {lab_pin.sym} 440 730 0 0 {name=l67 lab=XH}
C {lab_pin.sym} 440 700 0 0 {name=l68 lab=VSS}
T {sized for a time constant well under 0.5 ns into the 0.3 pF line} 380 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 700 0 0 {name=MXPHP W=16 L=0.35 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 730 0 0 {name=l69 lab=XP}
C {lab_pin.sym} 820 700 0 1 {name=l70 lab=PN}
C {lab_pin.sym} 860 670 0 0 {name=l71 lab=XH}
C {lab_pin.sym} 860 700 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 700 0 0 {name=MXPLN W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 670 0 0 {name=l73 lab=XP}
C {lab_pin.sym} 1240 700 0 1 {name=l74 lab=PN}
C {lab_pin.sym} 1280 730 0 0 {name=l75 lab=XL}
C {lab_pin.sym} 1280 700 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 700 0 0 {name=MXPLP W=16 L=0.35 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 730 0 0 {name=l77 lab=XP}
C {lab_pin.sym} 1660 700 0 1 {name=l78 lab=P}
C {lab_pin.sym} 1700 670 0 0 {name=l79 lab=XL}
C {lab_pin.sym} 1700 700 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MXNHN W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l81 lab=XN}
C {lab_pin.sym} -20 900 0 1 {name=l82 lab=PN}
C {lab_pin.sym} 20 930 0 0 {name=l83 lab=XH}
C {lab_pin.sym} 20 900 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 900 0 0 {name=MXNHP W=16 L=0.35 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 930 0 0 {name=l85 lab=XN}
C {lab_pin.sym} 400 900 0 1 {name=l86 lab=P}
C {lab_pin.sym} 440 870 0 0 {name=l87 lab=XH}
C {lab_pin.sym} 440 900 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 900 0 0 {name=MXNLN W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 870 0 0 {name=l89 lab=XN}
C {lab_pin.sym} 820 900 0 1 {name=l90 lab=P}
C {lab_pin.sym} 860 930 0 0 {name=l91 lab=XL}
C {lab_pin.sym} 860 900 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 900 0 0 {name=MXNLP W=16 L=0.35 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 930 0 0 {name=l93 lab=XN}
C {lab_pin.sym} 1240 900 0 1 {name=l94 lab=PN}
C {lab_pin.sym} 1280 870 0 0 {name=l95 lab=XL}
C {lab_pin.sym} 1280 900 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 900 0 0 {name=MB W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 870 0 0 {name=l97 lab=IB}
C {lab_pin.sym} 1660 900 0 1 {name=l98 lab=IB}
C {lab_pin.sym} 1700 930 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1700 900 0 0 {name=l100 lab=VSS}
T {2 uA diode, unit of every mirror} 1640 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MOFF W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l101 lab=IB}
C {lab_pin.sym} -20 1100 0 1 {name=l102 lab=ENB}
C {lab_pin.sym} 20 1130 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l104 lab=VSS}
T {holds every mirror off while EN is low} -40 1145 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 1100 0 0 {name=RFH W=0.35 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1070 0 0 {name=l105 lab=VREFH}
C {lab_pin.sym} 420 1130 0 0 {name=l106 lab=RH}
C {lab_pin.sym} 400 1100 0 1 {name=l107 lab=VSS}
T {100 k, with the gate cap it keeps the SQ kick out of the buffer} 380 1145 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1100 0 0 {name=CFH model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1070 0 0 {name=l108 lab=RH}
C {lab_pin.sym} 840 1130 0 0 {name=l109 lab=VSS}
T {0.5 pF, 50 ns} 800 1145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1100 0 0 {name=MTH W=16 L=2 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 0 {name=l110 lab=TH}
C {lab_pin.sym} 1240 1100 0 1 {name=l111 lab=IB}
C {lab_pin.sym} 1280 1130 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 1280 1100 0 0 {name=l113 lab=VSS}
T {4 uA tail} 1220 1145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1100 0 0 {name=M1AH W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l114 lab=DH}
C {lab_pin.sym} 1660 1100 0 1 {name=l115 lab=FH}
C {lab_pin.sym} 1700 1130 0 0 {name=l116 lab=TH}
C {lab_pin.sym} 1700 1100 0 0 {name=l117 lab=VSS}
T {long L for offset} 1640 1145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=M1BH W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l118 lab=GH}
C {lab_pin.sym} -20 1300 0 1 {name=l119 lab=RH}
C {lab_pin.sym} 20 1330 0 0 {name=l120 lab=TH}
C {lab_pin.sym} 20 1300 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1300 0 0 {name=M3AH W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1330 0 0 {name=l122 lab=DH}
C {lab_pin.sym} 400 1300 0 1 {name=l123 lab=DH}
C {lab_pin.sym} 440 1270 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 440 1300 0 0 {name=l125 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1300 0 0 {name=M3BH W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1330 0 0 {name=l126 lab=GH}
C {lab_pin.sym} 820 1300 0 1 {name=l127 lab=DH}
C {lab_pin.sym} 860 1270 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 860 1300 0 0 {name=l129 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 1300 0 0 {name=RGH W=0.35 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1270 0 0 {name=l130 lab=GH}
C {lab_pin.sym} 1260 1330 0 0 {name=l131 lab=ZH}
C {lab_pin.sym} 1240 1300 0 1 {name=l132 lab=VSS}
T {280 k, sets the first stage gain near crossover so the output pole dominates; at 200 k the lines in opposition had 56 deg with slow devices and low passives} 1220 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1300 0 0 {name=CZH model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1270 0 0 {name=l133 lab=ZH}
C {lab_pin.sym} 1680 1330 0 0 {name=l134 lab=DH}
T {1.8 pF, zero near 0.3 MHz, full gain at dc for the average line current} 1640 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=M2H W=16 L=0.5 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l135 lab=XH}
C {lab_pin.sym} -20 1500 0 1 {name=l136 lab=GH}
C {lab_pin.sym} 20 1470 0 0 {name=l137 lab=VH}
C {lab_pin.sym} 20 1500 0 0 {name=l138 lab=VDD}
T {4x the mirror, about 8 uA} -40 1545 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1500 0 0 {name=MEH W=64 L=0.25 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1530 0 0 {name=l139 lab=VH}
C {lab_pin.sym} 400 1500 0 1 {name=l140 lab=ENB}
C {lab_pin.sym} 440 1470 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 440 1500 0 0 {name=l142 lab=VDD}
T {cuts the 3 uA that M2H leaks at ff_hot with EN low, and is wide so that it barely degenerates M2H} 380 1545 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1500 0 0 {name=MDH W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1470 0 0 {name=l143 lab=XH}
C {lab_pin.sym} 820 1500 0 1 {name=l144 lab=ENB}
C {lab_pin.sym} 860 1530 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 860 1500 0 0 {name=l146 lab=VSS}
T {holds XH low while EN is low, as a floating level drifts up and turns on the mult quad} 800 1545 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 1500 0 0 {name=RSH W=0.35 L=31.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1470 0 0 {name=l147 lab=XH}
C {lab_pin.sym} 1260 1530 0 0 {name=l148 lab=FH}
C {lab_pin.sym} 1240 1500 0 1 {name=l149 lab=VSS}
T {32 k at 7.7 uA, the 0.25 V lift} 1220 1545 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1500 0 0 {name=MSH W=32 L=2 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1470 0 0 {name=l150 lab=SH}
C {lab_pin.sym} 1660 1500 0 1 {name=l151 lab=IB}
C {lab_pin.sym} 1700 1530 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 1700 1500 0 0 {name=l153 lab=VSS}
T {8 uA} 1640 1545 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1700 0 0 {name=MCH W=8 L=0.5 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l154 lab=FH}
C {lab_pin.sym} -20 1700 0 1 {name=l155 lab=VCM}
C {lab_pin.sym} 20 1730 0 0 {name=l156 lab=SH}
C {lab_pin.sym} 20 1700 0 0 {name=l157 lab=VSS}
T {cascode from VCM, so both lifts see the same sink drain voltage} -40 1745 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1700 0 0 {name=MUH W=0.42 L=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1730 0 0 {name=l158 lab=GH}
C {lab_pin.sym} 400 1700 0 1 {name=l159 lab=EN}
C {lab_pin.sym} 440 1670 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 440 1700 0 0 {name=l161 lab=VDD}
T {output stage off while EN is low} 380 1745 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1700 0 0 {name=RFL W=0.35 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 1670 0 0 {name=l162 lab=VREFL}
C {lab_pin.sym} 840 1730 0 0 {name=l163 lab=RL}
C {lab_pin.sym} 820 1700 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1700 0 0 {name=CFL model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1670 0 0 {name=l165 lab=RL}
C {lab_pin.sym} 1260 1730 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1700 0 0 {name=MTL W=16 L=2 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1670 0 0 {name=l167 lab=TL}
C {lab_pin.sym} 1660 1700 0 1 {name=l168 lab=IB}
C {lab_pin.sym} 1700 1730 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 1700 1700 0 0 {name=l170 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1900 0 0 {name=M1AL W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l171 lab=DL}
C {lab_pin.sym} -20 1900 0 1 {name=l172 lab=FL}
C {lab_pin.sym} 20 1930 0 0 {name=l173 lab=TL}
C {lab_pin.sym} 20 1900 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1900 0 0 {name=M1BL W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1870 0 0 {name=l175 lab=GL}
C {lab_pin.sym} 400 1900 0 1 {name=l176 lab=RL}
C {lab_pin.sym} 440 1930 0 0 {name=l177 lab=TL}
C {lab_pin.sym} 440 1900 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1900 0 0 {name=M3AL W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1930 0 0 {name=l179 lab=DL}
C {lab_pin.sym} 820 1900 0 1 {name=l180 lab=DL}
C {lab_pin.sym} 860 1870 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 860 1900 0 0 {name=l182 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1900 0 0 {name=M3BL W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1930 0 0 {name=l183 lab=GL}
C {lab_pin.sym} 1240 1900 0 1 {name=l184 lab=DL}
C {lab_pin.sym} 1280 1870 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 1280 1900 0 0 {name=l186 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 1900 0 0 {name=RGL W=0.35 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1870 0 0 {name=l187 lab=GL}
C {lab_pin.sym} 1680 1930 0 0 {name=l188 lab=ZL}
C {lab_pin.sym} 1660 1900 0 1 {name=l189 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=CZL model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l190 lab=ZL}
C {lab_pin.sym} 0 2130 0 0 {name=l191 lab=DL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2100 0 0 {name=M2L W=16 L=0.5 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2130 0 0 {name=l192 lab=XL}
C {lab_pin.sym} 400 2100 0 1 {name=l193 lab=GL}
C {lab_pin.sym} 440 2070 0 0 {name=l194 lab=VL}
C {lab_pin.sym} 440 2100 0 0 {name=l195 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 2100 0 0 {name=MEL W=64 L=0.25 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2130 0 0 {name=l196 lab=VL}
C {lab_pin.sym} 820 2100 0 1 {name=l197 lab=ENB}
C {lab_pin.sym} 860 2070 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 860 2100 0 0 {name=l199 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2100 0 0 {name=MDL W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2070 0 0 {name=l200 lab=XL}
C {lab_pin.sym} 1240 2100 0 1 {name=l201 lab=ENB}
C {lab_pin.sym} 1280 2130 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 1280 2100 0 0 {name=l203 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 2100 0 0 {name=RSL W=0.35 L=31.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2070 0 0 {name=l204 lab=XL}
C {lab_pin.sym} 1680 2130 0 0 {name=l205 lab=FL}
C {lab_pin.sym} 1660 2100 0 1 {name=l206 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=MSL W=32 L=2 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l207 lab=SL}
C {lab_pin.sym} -20 2300 0 1 {name=l208 lab=IB}
C {lab_pin.sym} 20 2330 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 20 2300 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 2300 0 0 {name=MCL W=8 L=0.5 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2270 0 0 {name=l211 lab=FL}
C {lab_pin.sym} 400 2300 0 1 {name=l212 lab=VCM}
C {lab_pin.sym} 440 2330 0 0 {name=l213 lab=SL}
C {lab_pin.sym} 440 2300 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 2300 0 0 {name=MUL W=0.42 L=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2330 0 0 {name=l215 lab=GL}
C {lab_pin.sym} 820 2300 0 1 {name=l216 lab=EN}
C {lab_pin.sym} 860 2270 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 860 2300 0 0 {name=l218 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2300 0 0 {name=CXH1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2270 0 0 {name=l219 lab=XH}
C {lab_pin.sym} 1260 2330 0 0 {name=l220 lab=VSS}
T {5.5 pF on each level, enough for the common mode loop} 1220 2345 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2300 0 0 {name=CXH2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2270 0 0 {name=l221 lab=XH}
C {lab_pin.sym} 1680 2330 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2500 0 0 {name=CXH3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2470 0 0 {name=l223 lab=XH}
C {lab_pin.sym} 0 2530 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2500 0 0 {name=CXL1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2470 0 0 {name=l225 lab=XL}
C {lab_pin.sym} 420 2530 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2500 0 0 {name=CXL2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2470 0 0 {name=l227 lab=XL}
C {lab_pin.sym} 840 2530 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2500 0 0 {name=CXL3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2470 0 0 {name=l229 lab=XL}
C {lab_pin.sym} 1260 2530 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2500 0 0 {name=CXF1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2470 0 0 {name=l231 lab=XH}
C {lab_pin.sym} 1680 2530 0 0 {name=l232 lab=XL}
T {18 pF, holds the droop at each switch under 1% of XH - XL} 1640 2545 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2700 0 0 {name=CXF2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l233 lab=XH}
C {lab_pin.sym} 0 2730 0 0 {name=l234 lab=XL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2700 0 0 {name=CXF3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l235 lab=XH}
C {lab_pin.sym} 420 2730 0 0 {name=l236 lab=XL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2700 0 0 {name=CXF4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2670 0 0 {name=l237 lab=XH}
C {lab_pin.sym} 840 2730 0 0 {name=l238 lab=XL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2700 0 0 {name=CXF5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2670 0 0 {name=l239 lab=XH}
C {lab_pin.sym} 1260 2730 0 0 {name=l240 lab=XL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2700 0 0 {name=CXF6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2670 0 0 {name=l241 lab=XH}
C {lab_pin.sym} 1680 2730 0 0 {name=l242 lab=XL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2900 0 0 {name=CXF7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2870 0 0 {name=l243 lab=XH}
C {lab_pin.sym} 0 2930 0 0 {name=l244 lab=XL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2900 0 0 {name=CXF8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2870 0 0 {name=l245 lab=XH}
C {lab_pin.sym} 420 2930 0 0 {name=l246 lab=XL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2900 0 0 {name=CXF9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2870 0 0 {name=l247 lab=XH}
C {lab_pin.sym} 840 2930 0 0 {name=l248 lab=XL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2900 0 0 {name=CXF10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2870 0 0 {name=l249 lab=XH}
C {lab_pin.sym} 1260 2930 0 0 {name=l250 lab=XL}
