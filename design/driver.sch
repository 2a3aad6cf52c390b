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
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=DN}
C {lab_pin.sym} -20 100 0 1 {name=l2 lab=D}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
T {small, D drives 20 fF at most} -40 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=MI1P W=0.84 L=0.25 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 130 0 0 {name=l5 lab=DN}
C {lab_pin.sym} 400 100 0 1 {name=l6 lab=D}
C {lab_pin.sym} 440 70 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=VDD}
T {L 0.25 on every logic pmos, at 0.15 one leaks 0.2 uA per um at ff_hot} 380 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MI2N W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 70 0 0 {name=l9 lab=DB}
C {lab_pin.sym} 820 100 0 1 {name=l10 lab=DN}
C {lab_pin.sym} 860 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 860 100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1260 100 0 0 {name=MI2P W=1.68 L=0.25 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 130 0 0 {name=l13 lab=DB}
C {lab_pin.sym} 1240 100 0 1 {name=l14 lab=DN}
C {lab_pin.sym} 1280 70 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1280 100 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=MNA1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 70 0 0 {name=l17 lab=NAND}
C {lab_pin.sym} 1660 100 0 1 {name=l18 lab=DB}
C {lab_pin.sym} 1700 130 0 0 {name=l19 lab=NA}
C {lab_pin.sym} 1700 100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNA2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=NA}
C {lab_pin.sym} -20 300 0 1 {name=l22 lab=EN}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=MNA3 W=2 L=0.25 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 330 0 0 {name=l25 lab=NAND}
C {lab_pin.sym} 400 300 0 1 {name=l26 lab=DB}
C {lab_pin.sym} 440 270 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 440 300 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=MNA4 W=2 L=0.25 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 330 0 0 {name=l29 lab=NAND}
C {lab_pin.sym} 820 300 0 1 {name=l30 lab=EN}
C {lab_pin.sym} 860 270 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 860 300 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=MI3N W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=l33 lab=P}
C {lab_pin.sym} 1240 300 0 1 {name=l34 lab=NAND}
C {lab_pin.sym} 1280 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1280 300 0 0 {name=l36 lab=VSS}
T {drives every switch gate, about 0.25 pF} 1220 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 300 0 0 {name=MI3P W=12 L=0.25 nf=4 mult=1 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 330 0 0 {name=l37 lab=P}
C {lab_pin.sym} 1660 300 0 1 {name=l38 lab=NAND}
C {lab_pin.sym} 1700 270 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1700 300 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MI4N W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=PN}
C {lab_pin.sym} -20 500 0 1 {name=l42 lab=P}
C {lab_pin.sym} 20 530 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 500 0 0 {name=MI4P W=12 L=0.25 nf=4 mult=1 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 530 0 0 {name=l45 lab=PN}
C {lab_pin.sym} 400 500 0 1 {name=l46 lab=P}
C {lab_pin.sym} 440 470 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 440 500 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 500 0 0 {name=MI5N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 470 0 0 {name=l49 lab=CLK}
C {lab_pin.sym} 820 500 0 1 {name=l50 lab=NAND}
C {lab_pin.sym} 860 530 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 860 500 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1260 500 0 0 {name=MI5P W=2 L=0.25 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 530 0 0 {name=l53 lab=CLK}
C {lab_pin.sym} 1240 500 0 1 {name=l54 lab=NAND}
C {lab_pin.sym} 1280 470 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1280 500 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 500 0 0 {name=MI6N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 470 0 0 {name=l57 lab=ENB}
C {lab_pin.sym} 1660 500 0 1 {name=l58 lab=EN}
C {lab_pin.sym} 1700 530 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1700 500 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MI6P W=0.84 L=0.25 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l61 lab=ENB}
C {lab_pin.sym} -20 700 0 1 {name=l62 lab=EN}
C {lab_pin.sym} 20 670 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 20 700 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 700 0 0 {name=MSHN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 670 0 0 {name=l65 lab=SQ}
C {lab_pin.sym} 400 700 0 1 {name=l66 lab=P}
C {lab_pin.sym} 440 730 0 0 {name=l67 lab=VREFH}
C {lab_pin.sym} 440 700 0 0 {name=l68 lab=VSS}
T {SQ and the pins carry 100 fF at most} 380 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 700 0 0 {name=MSHP W=4 L=0.35 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 730 0 0 {name=l69 lab=SQ}
C {lab_pin.sym} 820 700 0 1 {name=l70 lab=PN}
C {lab_pin.sym} 860 670 0 0 {name=l71 lab=VREFH}
C {lab_pin.sym} 860 700 0 0 {name=l72 lab=VDD}
T {carries VREFH alone at 1.62 V} 800 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 700 0 0 {name=MSLN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 670 0 0 {name=l73 lab=SQ}
C {lab_pin.sym} 1240 700 0 1 {name=l74 lab=PN}
C {lab_pin.sym} 1280 730 0 0 {name=l75 lab=VREFL}
C {lab_pin.sym} 1280 700 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 700 0 0 {name=MSLP W=4 L=0.35 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 730 0 0 {name=l77 lab=SQ}
C {lab_pin.sym} 1660 700 0 1 {name=l78 lab=P}
C {lab_pin.sym} 1700 670 0 0 {name=l79 lab=VREFL}
C {lab_pin.sym} 1700 700 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MXPHN W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l81 lab=XP}
C {lab_pin.sym} -20 900 0 1 {name=l82 lab=P}
C {lab_pin.sym} 20 930 0 0 {name=l83 lab=XH}
C {lab_pin.sym} 20 900 0 0 {name=l84 lab=VSS}
T {sized for a time constant well under 0.5 ns into the 0.3 pF line} -40 945 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 900 0 0 {name=MXPHP W=16 L=0.35 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 930 0 0 {name=l85 lab=XP}
C {lab_pin.sym} 400 900 0 1 {name=l86 lab=PN}
C {lab_pin.sym} 440 870 0 0 {name=l87 lab=XH}
C {lab_pin.sym} 440 900 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 900 0 0 {name=MXPLN W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 870 0 0 {name=l89 lab=XP}
C {lab_pin.sym} 820 900 0 1 {name=l90 lab=PN}
C {lab_pin.sym} 860 930 0 0 {name=l91 lab=XL}
C {lab_pin.sym} 860 900 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 900 0 0 {name=MXPLP W=16 L=0.35 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 930 0 0 {name=l93 lab=XP}
C {lab_pin.sym} 1240 900 0 1 {name=l94 lab=P}
C {lab_pin.sym} 1280 870 0 0 {name=l95 lab=XL}
C {lab_pin.sym} 1280 900 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 900 0 0 {name=MXNHN W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 870 0 0 {name=l97 lab=XN}
C {lab_pin.sym} 1660 900 0 1 {name=l98 lab=PN}
C {lab_pin.sym} 1700 930 0 0 {name=l99 lab=XH}
C {lab_pin.sym} 1700 900 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=MXNHP W=16 L=0.35 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l101 lab=XN}
C {lab_pin.sym} -20 1100 0 1 {name=l102 lab=P}
C {lab_pin.sym} 20 1070 0 0 {name=l103 lab=XH}
C {lab_pin.sym} 20 1100 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1100 0 0 {name=MXNLN W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l105 lab=XN}
C {lab_pin.sym} 400 1100 0 1 {name=l106 lab=P}
C {lab_pin.sym} 440 1130 0 0 {name=l107 lab=XL}
C {lab_pin.sym} 440 1100 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1100 0 0 {name=MXNLP W=16 L=0.35 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1130 0 0 {name=l109 lab=XN}
C {lab_pin.sym} 820 1100 0 1 {name=l110 lab=PN}
C {lab_pin.sym} 860 1070 0 0 {name=l111 lab=XL}
C {lab_pin.sym} 860 1100 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1100 0 0 {name=MB W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 0 {name=l113 lab=IB}
C {lab_pin.sym} 1240 1100 0 1 {name=l114 lab=IB}
C {lab_pin.sym} 1280 1130 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1280 1100 0 0 {name=l116 lab=VSS}
T {2 uA diode, unit of every mirror} 1220 1145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1100 0 0 {name=MOFF W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l117 lab=IB}
C {lab_pin.sym} 1660 1100 0 1 {name=l118 lab=ENB}
C {lab_pin.sym} 1700 1130 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1700 1100 0 0 {name=l120 lab=VSS}
T {holds every mirror off while EN is low} 1640 1145 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1300 0 0 {name=RFH W=0.35 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 0 {name=l121 lab=VREFH}
C {lab_pin.sym} 0 1330 0 0 {name=l122 lab=RH}
C {lab_pin.sym} -20 1300 0 1 {name=l123 lab=VSS}
T {100 k, with the gate cap it keeps the SQ kick out of the buffer} -40 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1300 0 0 {name=CFH model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l124 lab=RH}
C {lab_pin.sym} 420 1330 0 0 {name=l125 lab=VSS}
T {0.5 pF, 50 ns} 380 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=MTH W=16 L=2 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1270 0 0 {name=l126 lab=TH}
C {lab_pin.sym} 820 1300 0 1 {name=l127 lab=IB}
C {lab_pin.sym} 860 1330 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 860 1300 0 0 {name=l129 lab=VSS}
T {4 uA tail} 800 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1300 0 0 {name=M1AH W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l130 lab=DH}
C {lab_pin.sym} 1240 1300 0 1 {name=l131 lab=FH}
C {lab_pin.sym} 1280 1330 0 0 {name=l132 lab=TH}
C {lab_pin.sym} 1280 1300 0 0 {name=l133 lab=VSS}
T {long L for offset} 1220 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1300 0 0 {name=M1BH W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 0 {name=l134 lab=GH}
C {lab_pin.sym} 1660 1300 0 1 {name=l135 lab=RH}
C {lab_pin.sym} 1700 1330 0 0 {name=l136 lab=TH}
C {lab_pin.sym} 1700 1300 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=M3AH W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l138 lab=DH}
C {lab_pin.sym} -20 1500 0 1 {name=l139 lab=DH}
C {lab_pin.sym} 20 1470 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l141 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1500 0 0 {name=M3BH W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1530 0 0 {name=l142 lab=GH}
C {lab_pin.sym} 400 1500 0 1 {name=l143 lab=DH}
C {lab_pin.sym} 440 1470 0 0 {name=l144 lab=VDD}
C {lab_pin.sym} 440 1500 0 0 {name=l145 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1500 0 0 {name=RGH W=0.35 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 1470 0 0 {name=l146 lab=GH}
C {lab_pin.sym} 840 1530 0 0 {name=l147 lab=ZH}
C {lab_pin.sym} 820 1500 0 1 {name=l148 lab=VSS}
T {200 k, sets the first stage gain near crossover so the output pole dominates} 800 1545 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1500 0 0 {name=CZH model=cap_mim_m3_1 W=25 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1470 0 0 {name=l149 lab=ZH}
C {lab_pin.sym} 1260 1530 0 0 {name=l150 lab=DH}
T {1.1 pF, zero at 0.7 MHz, full gain at dc for the average line current} 1220 1545 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1500 0 0 {name=M2H W=16 L=0.5 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 0 {name=l151 lab=XH}
C {lab_pin.sym} 1660 1500 0 1 {name=l152 lab=GH}
C {lab_pin.sym} 1700 1470 0 0 {name=l153 lab=VH}
C {lab_pin.sym} 1700 1500 0 0 {name=l154 lab=VDD}
T {4x the mirror, about 8 uA} 1640 1545 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MEH W=64 L=0.25 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l155 lab=VH}
C {lab_pin.sym} -20 1700 0 1 {name=l156 lab=ENB}
C {lab_pin.sym} 20 1670 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 20 1700 0 0 {name=l158 lab=VDD}
T {cuts the 3 uA that M2H leaks at ff_hot with EN low, and is wide so that it barely degenerates M2H} -40 1745 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1700 0 0 {name=MDH W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1670 0 0 {name=l159 lab=XH}
C {lab_pin.sym} 400 1700 0 1 {name=l160 lab=ENB}
C {lab_pin.sym} 440 1730 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 440 1700 0 0 {name=l162 lab=VSS}
T {holds XH low while EN is low, as a floating level drifts up and turns on the mult quad} 380 1745 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1700 0 0 {name=RSH W=0.35 L=31.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 1670 0 0 {name=l163 lab=XH}
C {lab_pin.sym} 840 1730 0 0 {name=l164 lab=FH}
C {lab_pin.sym} 820 1700 0 1 {name=l165 lab=VSS}
T {32 k at 7.7 uA, the 0.25 V lift} 800 1745 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1700 0 0 {name=MSH W=32 L=2 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 0 {name=l166 lab=SH}
C {lab_pin.sym} 1240 1700 0 1 {name=l167 lab=IB}
C {lab_pin.sym} 1280 1730 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 1280 1700 0 0 {name=l169 lab=VSS}
T {8 uA} 1220 1745 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1700 0 0 {name=MCH W=8 L=0.5 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1670 0 0 {name=l170 lab=FH}
C {lab_pin.sym} 1660 1700 0 1 {name=l171 lab=VCM}
C {lab_pin.sym} 1700 1730 0 0 {name=l172 lab=SH}
C {lab_pin.sym} 1700 1700 0 0 {name=l173 lab=VSS}
T {cascode from VCM, so both lifts see the same sink drain voltage} 1640 1745 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MUH W=0.42 L=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l174 lab=GH}
C {lab_pin.sym} -20 1900 0 1 {name=l175 lab=EN}
C {lab_pin.sym} 20 1870 0 0 {name=l176 lab=VDD}
C {lab_pin.sym} 20 1900 0 0 {name=l177 lab=VDD}
T {output stage off while EN is low} -40 1945 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 1900 0 0 {name=RFL W=0.35 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1870 0 0 {name=l178 lab=VREFL}
C {lab_pin.sym} 420 1930 0 0 {name=l179 lab=RL}
C {lab_pin.sym} 400 1900 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1900 0 0 {name=CFL model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1870 0 0 {name=l181 lab=RL}
C {lab_pin.sym} 840 1930 0 0 {name=l182 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1900 0 0 {name=MTL W=16 L=2 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1870 0 0 {name=l183 lab=TL}
C {lab_pin.sym} 1240 1900 0 1 {name=l184 lab=IB}
C {lab_pin.sym} 1280 1930 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 1280 1900 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1900 0 0 {name=M1AL W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1870 0 0 {name=l187 lab=DL}
C {lab_pin.sym} 1660 1900 0 1 {name=l188 lab=FL}
C {lab_pin.sym} 1700 1930 0 0 {name=l189 lab=TL}
C {lab_pin.sym} 1700 1900 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2100 0 0 {name=M1BL W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l191 lab=GL}
C {lab_pin.sym} -20 2100 0 1 {name=l192 lab=RL}
C {lab_pin.sym} 20 2130 0 0 {name=l193 lab=TL}
C {lab_pin.sym} 20 2100 0 0 {name=l194 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2100 0 0 {name=M3AL W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2130 0 0 {name=l195 lab=DL}
C {lab_pin.sym} 400 2100 0 1 {name=l196 lab=DL}
C {lab_pin.sym} 440 2070 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 440 2100 0 0 {name=l198 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 2100 0 0 {name=M3BL W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2130 0 0 {name=l199 lab=GL}
C {lab_pin.sym} 820 2100 0 1 {name=l200 lab=DL}
C {lab_pin.sym} 860 2070 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 860 2100 0 0 {name=l202 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 2100 0 0 {name=RGL W=0.35 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2070 0 0 {name=l203 lab=GL}
C {lab_pin.sym} 1260 2130 0 0 {name=l204 lab=ZL}
C {lab_pin.sym} 1240 2100 0 1 {name=l205 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2100 0 0 {name=CZL model=cap_mim_m3_1 W=25 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2070 0 0 {name=l206 lab=ZL}
C {lab_pin.sym} 1680 2130 0 0 {name=l207 lab=DL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2300 0 0 {name=M2L W=16 L=0.5 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2330 0 0 {name=l208 lab=XL}
C {lab_pin.sym} -20 2300 0 1 {name=l209 lab=GL}
C {lab_pin.sym} 20 2270 0 0 {name=l210 lab=VL}
C {lab_pin.sym} 20 2300 0 0 {name=l211 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 2300 0 0 {name=MEL W=64 L=0.25 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2330 0 0 {name=l212 lab=VL}
C {lab_pin.sym} 400 2300 0 1 {name=l213 lab=ENB}
C {lab_pin.sym} 440 2270 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} 440 2300 0 0 {name=l215 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 2300 0 0 {name=MDL W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2270 0 0 {name=l216 lab=XL}
C {lab_pin.sym} 820 2300 0 1 {name=l217 lab=ENB}
C {lab_pin.sym} 860 2330 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 860 2300 0 0 {name=l219 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 2300 0 0 {name=RSL W=0.35 L=31.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2270 0 0 {name=l220 lab=XL}
C {lab_pin.sym} 1260 2330 0 0 {name=l221 lab=FL}
C {lab_pin.sym} 1240 2300 0 1 {name=l222 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2300 0 0 {name=MSL W=32 L=2 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2270 0 0 {name=l223 lab=SL}
C {lab_pin.sym} 1660 2300 0 1 {name=l224 lab=IB}
C {lab_pin.sym} 1700 2330 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 1700 2300 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2500 0 0 {name=MCL W=8 L=0.5 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l227 lab=FL}
C {lab_pin.sym} -20 2500 0 1 {name=l228 lab=VCM}
C {lab_pin.sym} 20 2530 0 0 {name=l229 lab=SL}
C {lab_pin.sym} 20 2500 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 2500 0 0 {name=MUL W=0.42 L=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2530 0 0 {name=l231 lab=GL}
C {lab_pin.sym} 400 2500 0 1 {name=l232 lab=EN}
C {lab_pin.sym} 440 2470 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 440 2500 0 0 {name=l234 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2500 0 0 {name=CXH1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2470 0 0 {name=l235 lab=XH}
C {lab_pin.sym} 840 2530 0 0 {name=l236 lab=VSS}
T {5.5 pF on each level, enough for the common mode loop} 800 2545 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2500 0 0 {name=CXH2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2470 0 0 {name=l237 lab=XH}
C {lab_pin.sym} 1260 2530 0 0 {name=l238 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2500 0 0 {name=CXH3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2470 0 0 {name=l239 lab=XH}
C {lab_pin.sym} 1680 2530 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2700 0 0 {name=CXL1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l241 lab=XL}
C {lab_pin.sym} 0 2730 0 0 {name=l242 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2700 0 0 {name=CXL2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l243 lab=XL}
C {lab_pin.sym} 420 2730 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2700 0 0 {name=CXL3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2670 0 0 {name=l245 lab=XL}
C {lab_pin.sym} 840 2730 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2700 0 0 {name=CXF1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2670 0 0 {name=l247 lab=XH}
C {lab_pin.sym} 1260 2730 0 0 {name=l248 lab=XL}
T {18 pF, holds the droop at each switch under 1% of XH - XL} 1220 2745 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2700 0 0 {name=CXF2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2670 0 0 {name=l249 lab=XH}
C {lab_pin.sym} 1680 2730 0 0 {name=l250 lab=XL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2900 0 0 {name=CXF3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2870 0 0 {name=l251 lab=XH}
C {lab_pin.sym} 0 2930 0 0 {name=l252 lab=XL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2900 0 0 {name=CXF4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2870 0 0 {name=l253 lab=XH}
C {lab_pin.sym} 420 2930 0 0 {name=l254 lab=XL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2900 0 0 {name=CXF5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2870 0 0 {name=l255 lab=XH}
C {lab_pin.sym} 840 2930 0 0 {name=l256 lab=XL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2900 0 0 {name=CXF6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2870 0 0 {name=l257 lab=XH}
C {lab_pin.sym} 1260 2930 0 0 {name=l258 lab=XL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2900 0 0 {name=CXF7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2870 0 0 {name=l259 lab=XH}
C {lab_pin.sym} 1680 2930 0 0 {name=l260 lab=XL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3100 0 0 {name=CXF8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3070 0 0 {name=l261 lab=XH}
C {lab_pin.sym} 0 3130 0 0 {name=l262 lab=XL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 3100 0 0 {name=CXF9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 3070 0 0 {name=l263 lab=XH}
C {lab_pin.sym} 420 3130 0 0 {name=l264 lab=XL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 3100 0 0 {name=CXF10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 3070 0 0 {name=l265 lab=XH}
C {lab_pin.sym} 840 3130 0 0 {name=l266 lab=XL}
