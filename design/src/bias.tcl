port VDD inout
port VSS inout
port EN in
port IBM out
port IBC out
port IBD out

note "beta-multiplier constant-gm reference, 1 uA in each core branch and 2 uA from each output at tt"
note "benches/bias_loop.sp forces vp and holds vn by name, so keep those two net names"

# core
nmos M1 nfet_01v8 {vn vn VSS VSS} 4 4 "weak inversion at 1 uA"
nmos M2 nfet_01v8 {vp vn vs VSS} 16 4 4 "four units of M1"
res R1 res_high_po_0p35 {vs VSS VSS} 0.35 57 "sets 2.0 uA out at tt"
pmos M3 pfet_01v8_lvt {vp vp VDD VDD} 2 8 "W/L of 1/4 keeps the mirror out of weak inversion for matching"
pmos M4 pfet_01v8_lvt {vn vp VDD VDD} 2 8 ""

# outputs
pmos MOM pfet_01v8_lvt {IBM vp VDD VDD} 4 8 2 "two units of M3, long for output resistance"
pmos MOC pfet_01v8_lvt {IBC vp VDD VDD} 4 8 2 ""
pmos MOD pfet_01v8_lvt {IBD vp VDD VDD} 4 8 2 ""

# start-up
pmos MS1 pfet_01v8 {sa enb VDD VDD} 0.42 1 ""
pmos MS2 pfet_01v8 {st vn sa VDD} 0.42 8 "long, conducts only while vn is low"
nmos MS4 nfet_01v8 {st vn VSS VSS} 2 1 "holds st low once the core runs"
nmos MS3 nfet_01v8 {vp st VSS VSS} 1 1 "pulls vp down until the core runs"

# enable
pmos MI1 pfet_01v8 {enb EN VDD VDD} 0.42 0.15 ""
nmos MI2 nfet_01v8 {enb EN VSS VSS} 0.42 0.15 ""
pmos MD1 pfet_01v8 {vp EN VDD VDD} 0.42 0.15 ""
nmos MD2 nfet_01v8 {vn enb VSS VSS} 0.42 0.15 ""
nmos MD3 nfet_01v8 {st enb VSS VSS} 0.42 0.15 ""
