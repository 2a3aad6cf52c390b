port VDD inout
port VSS inout
port XP in
port XN in
port YP in
port YN in
port OUT out
port IB in

note "square-law cross-coupled quad, X on the gates, Y on the sources through flipped followers"
note "out = 2 K (XP - XN)(YP - YN) with K of one quad device"
note "the quad's total current is constant, so the pmos mirror input is a replica of it and never steps"

# quad
nmos M1 nfet_01v8_lvt {A XP YSP VSS} 2.4 8 "quad, K = 32 uA/V2 each; L = 8 keeps square law and matching"
nmos M2 nfet_01v8_lvt {B XN YSP VSS} 2.4 8 ""
nmos M3 nfet_01v8_lvt {B XP YSN VSS} 2.4 8 ""
nmos M4 nfet_01v8_lvt {A XN YSN VSS} 2.4 8 ""

# replica of the quad total
nmos MR1 nfet_01v8_lvt {RP XP YSP VSS} 0.6 8 "quarter-size replica, carries (IA + IB) / 4"
nmos MR2 nfet_01v8_lvt {RP XN YSP VSS} 0.6 8 ""
nmos MR3 nfet_01v8_lvt {RP XP YSN VSS} 0.6 8 ""
nmos MR4 nfet_01v8_lvt {RP XN YSN VSS} 0.6 8 ""

# flipped followers for Y
nmos MF1 nfet_01v8_lvt {FP YP YSP VSS} 8 8 "same type and L as the quad, so its body effect cancels the quad's"
nmos MS1 nfet_01v8 {YSP FP VSS VSS} 1.3 1.5 "narrow shunt in triode: low gm for loop stability, and FP high enough for the follower"
mim CF1 {FP VSS} 22 22 "1 pF makes FP the dominant pole of the follower loop"
nmos MF2 nfet_01v8_lvt {FN YN YSN VSS} 8 8 ""
nmos MS2 nfet_01v8 {YSN FN VSS VSS} 1.3 1.5 ""
mim CF2 {FN VSS} 22 22 ""
pmos MIF1 pfet_01v8_lvt {FP PB VDD VDD} 4 2 "2 uA follower current"
pmos MIF2 pfet_01v8_lvt {FN PB VDD VDD} 4 2 ""

# bias
nmos MB1 nfet_01v8 {IB IB VSS VSS} 2 2 "takes 2 uA from the bias cell"
nmos MB2 nfet_01v8 {PB IB VSS VSS} 2 2 ""
pmos MB3 pfet_01v8_lvt {PB PB VDD VDD} 4 2 ""
nmos MB4 nfet_01v8 {VBC IB VSS VSS} 2 2 ""
pmos MB5 pfet_01v8_lvt {VBC VBC VDD VDD} 0.42 2 "weak diode puts the pmos cascode gates at VDD - Vt - 2 Vov"
pmos MB6 pfet_01v8_lvt {VBN PB VDD VDD} 4 2 ""
nmos MB7 nfet_01v8 {VBN VBN VSS VSS} 0.42 4 "weak diode for the nmos cascode gates"
nmos MB8 nfet_01v8 {PIN IB VSS VSS} 2 4 "1 uA pulls the mirror input, the replica sets the rest"

# pmos mirror, input from the replica
pmos MP0A pfet_01v8_lvt {RP PIN VDD VDD} 8 8 "mirror unit; its drain sits where A and B sit, so the replica sees the quad's drain voltage"
pmos MP0B pfet_01v8_lvt {RP PIN VDD VDD} 8 8 ""
pmos MP0C pfet_01v8_lvt {PIN VBC RP VDD} 16 1 ""
pmos MPA1 pfet_01v8_lvt {A PIN VDD VDD} 8 8 "five units against two give I_P = 2.5 (Ir + 1 uA), above the largest half current"
pmos MPA2 pfet_01v8_lvt {A PIN VDD VDD} 8 8 ""
pmos MPA3 pfet_01v8_lvt {A PIN VDD VDD} 8 8 ""
pmos MPA4 pfet_01v8_lvt {A PIN VDD VDD} 8 8 ""
pmos MPA5 pfet_01v8_lvt {A PIN VDD VDD} 8 8 ""
pmos MPB1 pfet_01v8_lvt {B PIN VDD VDD} 8 8 ""
pmos MPB2 pfet_01v8_lvt {B PIN VDD VDD} 8 8 ""
pmos MPB3 pfet_01v8_lvt {B PIN VDD VDD} 8 8 ""
pmos MPB4 pfet_01v8_lvt {B PIN VDD VDD} 8 8 ""
pmos MPB5 pfet_01v8_lvt {B PIN VDD VDD} 8 8 ""

# folded cascodes
pmos MCA pfet_01v8_lvt {OUT VBC A VDD} 16 1 "folds I_P - IA into the output"
pmos MCB pfet_01v8_lvt {NB VBC B VDD} 16 1 "folds I_P - IB into the nmos mirror"

# nmos mirror, B side
nmos MN0C nfet_01v8 {NB VBN NC VSS} 4 1 ""
nmos MN0 nfet_01v8 {NC NB VSS VSS} 8 2 "wide-swing nmos mirror carries about half the quad current"
nmos MN1C nfet_01v8 {OUT VBN ND VSS} 4 1 ""
nmos MN1 nfet_01v8 {ND NB VSS VSS} 8 2 ""
