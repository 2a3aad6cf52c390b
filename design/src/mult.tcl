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
note "the pmos sources follow a replica of the YSN sum, which never steps with X and always exceeds the larger drain sum"

# quad
nmos M1 nfet_01v8_lvt {A XP YSP VSS} 2.4 8 "quad, K = 32 uA/V2 each; L = 8 keeps square law and matching"
nmos M2 nfet_01v8_lvt {B XN YSP VSS} 2.4 8 ""
nmos M3 nfet_01v8_lvt {B XP YSN VSS} 2.4 8 ""
nmos M4 nfet_01v8_lvt {A XN YSN VSS} 2.4 8 ""

# replica of the lower source node
nmos MR3 nfet_01v8_lvt {RP XP YSN VSS} 1.2 8 "half-size M3 and M4: (I3 + I4) / 2, the larger source sum while Vset > 0, and the same in both X states"
nmos MR4 nfet_01v8_lvt {RP XN YSN VSS} 1.2 8 ""

# flipped followers for Y
nmos MF1 nfet_01v8_lvt {FP YP YSP VSS} 8 8 "same type and L as the quad, so its body effect cancels the quad's"
nmos MS1 nfet_01v8 {YSP FP VSS VSS} 2 1.5 "shunt in triode; narrower than MS2, so FP stays high enough for MF1 at ff_hot"
mim CF1 {FP VSS} 22 22 "1 pF makes FP the dominant pole of the follower loop"
nmos MF2 nfet_01v8_lvt {FN YN YSN VSS} 8 8 ""
nmos MS2 nfet_01v8 {YSN FN VSS VSS} 3 1.5 "sinks the larger source sum and the replica, 30 uA at 0.14 V of YSN at ss_cold; narrow enough for the loop"
mim CF2 {FN VSS} 22 22 ""
pmos MIF1 pfet_01v8 {FP PB VDD VDD} 8 8 "2 uA follower current; pfet_01v8 and large, as a 1% mismatch here is 0.4 mV of Y offset"
pmos MIF2 pfet_01v8 {FN PB VDD VDD} 8 8 ""

# bias
nmos MB1 nfet_01v8 {IB IB VSS VSS} 2 2 "takes 2 uA from the bias cell"
nmos MB2 nfet_01v8 {PB IB VSS VSS} 2 2 ""
pmos MB3 pfet_01v8 {PB PB VDD VDD} 8 8 ""
nmos MB8 nfet_01v8 {PIN IB VSS VSS} 2 4 "1 uA on the mirror input: a fixed 2 uA of fold current that keeps the nmos mirror alive near Vset = 0"

# cascode gates, biased by copies of one source unit so that they follow the fold currents
pmos MB9 pfet_01v8 {CB PIN VDD VDD} 10 5 "half a source unit, I_P / 8"
nmos MB10 nfet_01v8 {CB CB VSS VSS} 2 2 ""
nmos MB4 nfet_01v8 {VBC CB VSS VSS} 2 2 ""
pmos MB5 pfet_01v8_lvt {VBC VBC VDD VDD} 0.6 1.2 "diode of the cascode type at a short L like it: VBC tracks the cascode threshold and the source Vdsat over 1.62 to 1.98 V and -40 to 125 C"
pmos MB6 pfet_01v8 {VBN PIN VDD VDD} 10 5 "half a source unit, so VBN follows the scale of the nmos mirror current"
nmos MB7 nfet_01v8 {VBN VBN VSS VSS} 0.42 6.5 "an eighth of the mirror W/L at half its current: VBN near Vt + 2 Vov of the mirror"

# start-up of the mirror gate
pmos MU2 pfet_01v8 {UP RP VDD VDD} 0.42 4 "weak, so UP falls once RP rises above about 0.6 V"
nmos MU3 nfet_01v8 {UP RP VSS VSS} 1 0.5 ""
nmos MU1 nfet_01v8 {PIN UP VSS VSS} 2 0.5 "pulls the large gate of the pmos sources down while the replica drain RP is still low"

# pmos mirror, input from the replica
pmos MP0A pfet_01v8 {RP PIN VDD VDD} 20 5 2 "pfet_01v8 for its lower mismatch; W/L 4 keeps Vdsat near 0.2 V at ss_cold, and area sets the offset"
pmos MP0B pfet_01v8 {RP PIN VDD VDD} 20 5 2 ""
pmos MP0C pfet_01v8_lvt {PIN VBC RP VDD} 8 0.5 "cascode, so RP sits where A and B sit and the replica sees the quad's drain voltage"
pmos MPA1 pfet_01v8 {A PIN VDD VDD} 20 5 2 "four units against two: I_P = I3 + I4 + 2 uA, above the larger drain sum at every corner"
pmos MPA2 pfet_01v8 {A PIN VDD VDD} 20 5 2 ""
pmos MPA3 pfet_01v8 {A PIN VDD VDD} 20 5 2 ""
pmos MPA4 pfet_01v8 {A PIN VDD VDD} 20 5 2 ""
pmos MPB1 pfet_01v8 {B PIN VDD VDD} 20 5 2 ""
pmos MPB2 pfet_01v8 {B PIN VDD VDD} 20 5 2 ""
pmos MPB3 pfet_01v8 {B PIN VDD VDD} 20 5 2 ""
pmos MPB4 pfet_01v8 {B PIN VDD VDD} 20 5 2 ""

# folded cascodes
pmos MCA pfet_01v8_lvt {OUT VBC A VDD} 8 0.5 "folds I_P - IA into the output; short, as its gate capacitance loads A"
pmos MCB pfet_01v8_lvt {NB VBC B VDD} 8 0.5 "folds I_P - IB into the nmos mirror"

# nmos mirror, B side
nmos MN0C nfet_01v8 {NB VBN NC VSS} 12 1 ""
nmos MN0 nfet_01v8 {NC NB VSS VSS} 2.5 4 "carries the signal of the B side: W/L 0.5 runs it near 0.3 V of overdrive, which halves its offset for the same speed as a wide one"
nmos MN1C nfet_01v8 {OUT VBN ND VSS} 12 1 ""
nmos MN1 nfet_01v8 {ND NB VSS VSS} 2.5 4 ""
