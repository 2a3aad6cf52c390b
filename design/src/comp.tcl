port VDD inout
port VSS inout
port INP in
port INN in
port OUT out
port IB in
port EN in

note "lvt input pair with diode loads, second lvt pair, push-pull mirrors into X, inverter and nor with EN"
note "every node ahead of X is low impedance, so the ramp is followed with little lag and X alone slews"
note "EN low grounds NB and X, opens the header of the second stage and holds OUT low"

# enable
pmos MEP pfet_01v8 {ENB EN VDD VDD} 0.42 0.15 ""
nmos MEN nfet_01v8 {ENB EN VSS VSS} 0.42 0.15 ""

# bias
nmos MB nfet_01v8 {IB IB VSS VSS} 2 1 "takes the 2 uA from the bias cell"
nmos MBS nfet_01v8 {IB EN NB VSS} 0.42 0.15 "passes the diode gate to NB while EN is high"
nmos MBO nfet_01v8 {NB ENB VSS VSS} 0.42 0.15 ""

# input stage
nmos MT1 nfet_01v8 {T1 NB VSS VSS} 8 1 4 "four fingers of the diode, 8 uA"
nmos M1 nfet_01v8_lvt {A INP T1 VSS} 4 0.25 "lvt, so the tail keeps 0.1 V at 0.75 V in and ss_cold"
nmos M2 nfet_01v8_lvt {B INN T1 VSS} 4 0.25 ""
pmos MD1 pfet_01v8_lvt {A A VDD VDD} 0.6 0.35 "diode load, gain about 4 with little lag"
pmos MD2 pfet_01v8_lvt {B B VDD VDD} 0.6 0.35 ""

# second stage
nmos MT2 nfet_01v8 {T2 NB VSS VSS} 8 1 4 "8 uA"
nmos M3 nfet_01v8_lvt {C A T2 VSS} 1 0.25 "small, as it loads A and B"
nmos M4 nfet_01v8_lvt {D B T2 VSS} 1 0.25 ""
pmos MH pfet_01v8 {VP ENB VDD VDD} 4 0.3 "L = 0.3, as at 0.15 it leaks 0.1 uA at ff_hot"
pmos MD3 pfet_01v8_lvt {C C VP VDD} 1 0.35 ""
pmos MD4 pfet_01v8_lvt {D D VP VDD} 1 0.35 ""

# push-pull into X
pmos M5 pfet_01v8_lvt {X D VP VDD} 2 0.35 "twice the diode"
pmos M6 pfet_01v8_lvt {E C VP VDD} 2 0.35 ""
nmos M7 nfet_01v8 {E E VSS VSS} 1 0.25 ""
nmos M8 nfet_01v8 {X E VSS VSS} 0.85 0.25 "0.85 of M7 balances X at the inverter threshold at tt, as M6 sees the larger drain voltage"
nmos MXO nfet_01v8 {X ENB VSS VSS} 0.42 0.15 ""

# output
nmos MI1N nfet_01v8 {Y X VSS VSS} 0.42 0.15 ""
pmos MI1P pfet_01v8 {Y X VDD VDD} 1 0.15 "threshold near the balance of X"
pmos MO1 pfet_01v8 {OM ENB VDD VDD} 2 0.15 ""
pmos MO2 pfet_01v8 {OUT Y OM VDD} 2 0.15 ""
nmos MO3 nfet_01v8 {OUT Y VSS VSS} 0.84 0.15 ""
nmos MO4 nfet_01v8 {OUT ENB VSS VSS} 0.42 0.15 ""
