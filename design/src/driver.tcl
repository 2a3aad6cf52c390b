port VDD inout
port VSS inout
port D in
port VREFH in
port VREFL in
port VCM in
port SQ out
port XP out
port XN out
port CLK out
port IB in
port EN in

note "square driver: SQ switched from the reference pins, XP and XN from buffered copies lifted by 0.25 V"
note "each buffer is a 5T OTA with a series RC across its mirror and a pmos output stage, the MIM on its output is the dominant pole"
note "EN low opens the headers of both output stages and pulls XH and XL to VSS, which keeps the mult quad off"

# input and enable logic
nmos MNA1 nfet_01v8 {NAND D NA VSS} 2 0.15 "D straight into the nand, two inverters fewer between the decision and SQ"
nmos MNA2 nfet_01v8 {NA EN VSS VSS} 2 0.15
pmos MNA3 pfet_01v8 {NAND D VDD VDD} 2 0.25 "L 0.25 on every logic pmos, at 0.15 one leaks 0.2 uA per um at ff_hot"
pmos MNA4 pfet_01v8 {NAND EN VDD VDD} 2 0.25
nmos MI3N nfet_01v8 {P NAND VSS VSS} 4 0.15 2 "drives every switch gate, about 0.25 pF"
pmos MI3P pfet_01v8 {P NAND VDD VDD} 12 0.25 4 ""
nmos MI4N nfet_01v8 {PN P VSS VSS} 4 0.15 2 ""
pmos MI4P pfet_01v8 {PN P VDD VDD} 12 0.25 4 ""
nmos MI5N nfet_01v8 {CLK NAND VSS VSS} 1 0.15
pmos MI5P pfet_01v8 {CLK NAND VDD VDD} 2 0.25
nmos MI6N nfet_01v8 {ENB EN VSS VSS} 0.42 0.15
pmos MI6P pfet_01v8 {ENB EN VDD VDD} 0.84 0.25

# sq switches
nmos MSHN nfet_01v8_lvt {SQ P VREFH VSS} 2 0.15 "SQ and the pins carry 100 fF at most"
pmos MSHP pfet_01v8_lvt {SQ PN VREFH VDD} 4 0.35 2 "carries VREFH alone at 1.62 V"
nmos MSLN nfet_01v8_lvt {SQ PN VREFL VSS} 2 0.15
pmos MSLP pfet_01v8_lvt {SQ P VREFL VDD} 4 0.35 2 ""

# x line switches
nmos MXPHN nfet_01v8_lvt {XP P XH VSS} 4 0.15 2 "sized for a time constant well under 0.5 ns into the 0.3 pF line"
pmos MXPHP pfet_01v8_lvt {XP PN XH VDD} 16 0.35 4 ""
nmos MXPLN nfet_01v8_lvt {XP PN XL VSS} 4 0.15 2 ""
pmos MXPLP pfet_01v8_lvt {XP P XL VDD} 16 0.35 4 ""
nmos MXNHN nfet_01v8_lvt {XN PN XH VSS} 4 0.15 2 ""
pmos MXNHP pfet_01v8_lvt {XN P XH VDD} 16 0.35 4 ""
nmos MXNLN nfet_01v8_lvt {XN P XL VSS} 4 0.15 2 ""
pmos MXNLP pfet_01v8_lvt {XN PN XL VDD} 16 0.35 4 ""

# bias
nmos MB nfet_01v8 {IB IB VSS VSS} 8 2 "2 uA diode, unit of every mirror"
nmos MOFF nfet_01v8 {IB ENB VSS VSS} 0.42 0.15 "holds every mirror off while EN is low"

# high level buffer
res RFH res_high_po_0p35 {VREFH RH VSS} 0.35 90 "100 k, with the gate cap it keeps the SQ kick out of the buffer"
mim CFH {RH VSS} 16 16 "0.5 pF, 50 ns"
nmos MTH nfet_01v8 {TH IB VSS VSS} 16 2 2 "4 uA tail"
nmos M1AH nfet_01v8_lvt {DH FH TH VSS} 8 1 2 "long L for offset"
nmos M1BH nfet_01v8_lvt {GH RH TH VSS} 8 1 2 ""
pmos M3AH pfet_01v8_lvt {DH DH VDD VDD} 4 0.5
pmos M3BH pfet_01v8_lvt {GH DH VDD VDD} 4 0.5
res RGH res_high_po_0p35 {GH ZH VSS} 0.35 250 "280 k, sets the first stage gain near crossover so the output pole dominates; at 200 k the lines in opposition had 56 deg with slow devices and low passives"
mim CZH {ZH DH} 30 30 "1.8 pF, zero near 0.3 MHz, full gain at dc for the average line current"
pmos M2H pfet_01v8_lvt {XH GH VH VDD} 16 0.5 4 "4x the mirror, about 8 uA"
pmos MEH pfet_01v8 {VH ENB VDD VDD} 64 0.25 8 "cuts the 3 uA that M2H leaks at ff_hot with EN low, and is wide so that it barely degenerates M2H"
nmos MDH nfet_01v8 {XH ENB VSS VSS} 0.42 0.5 "holds XH low while EN is low, as a floating level drifts up and turns on the mult quad"
res RSH res_high_po_0p35 {XH FH VSS} 0.35 31.5 "32 k at 7.7 uA, the 0.25 V lift"
nmos MSH nfet_01v8 {SH IB VSS VSS} 32 2 4 "8 uA"
nmos MCH nfet_01v8_lvt {FH VCM SH VSS} 8 0.5 2 "cascode from VCM, so both lifts see the same sink drain voltage"
pmos MUH pfet_01v8 {GH EN VDD VDD} 0.42 0.25 "output stage off while EN is low"

# low level buffer
res RFL res_high_po_0p35 {VREFL RL VSS} 0.35 90 ""
mim CFL {RL VSS} 16 16 ""
nmos MTL nfet_01v8 {TL IB VSS VSS} 16 2 2 ""
nmos M1AL nfet_01v8_lvt {DL FL TL VSS} 8 1 2 ""
nmos M1BL nfet_01v8_lvt {GL RL TL VSS} 8 1 2 ""
pmos M3AL pfet_01v8_lvt {DL DL VDD VDD} 4 0.5
pmos M3BL pfet_01v8_lvt {GL DL VDD VDD} 4 0.5
res RGL res_high_po_0p35 {GL ZL VSS} 0.35 250 ""
mim CZL {ZL DL} 30 30 ""
pmos M2L pfet_01v8_lvt {XL GL VL VDD} 16 0.5 4 ""
pmos MEL pfet_01v8 {VL ENB VDD VDD} 64 0.25 8 ""
nmos MDL nfet_01v8 {XL ENB VSS VSS} 0.42 0.5 ""
res RSL res_high_po_0p35 {XL FL VSS} 0.35 31.5 ""
nmos MSL nfet_01v8 {SL IB VSS VSS} 32 2 4 ""
nmos MCL nfet_01v8_lvt {FL VCM SL VSS} 8 0.5 2 ""
pmos MUL pfet_01v8 {GL EN VDD VDD} 0.42 0.25 ""

# level decoupling
mim CXH1 {XH VSS} 30 30 "5.5 pF on each level, enough for the common mode loop"
mim CXH2 {XH VSS} 30 30 ""
mim CXH3 {XH VSS} 30 30 ""
mim CXL1 {XL VSS} 30 30 ""
mim CXL2 {XL VSS} 30 30 ""
mim CXL3 {XL VSS} 30 30 ""
mim CXF1 {XH XL} 30 30 "18 pF, holds the droop at each switch under 1% of XH - XL"
mim CXF2 {XH XL} 30 30 ""
mim CXF3 {XH XL} 30 30 ""
mim CXF4 {XH XL} 30 30 ""
mim CXF5 {XH XL} 30 30 ""
mim CXF6 {XH XL} 30 30 ""
mim CXF7 {XH XL} 30 30 ""
mim CXF8 {XH XL} 30 30 ""
mim CXF9 {XH XL} 30 30 ""
mim CXF10 {XH XL} 30 30 ""
