v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -110 130 -110 {}
L 4 130 -110 130 110 {}
L 4 130 110 -130 110 {}
L 4 -130 110 -130 -110 {}
L 4 0 -130 0 -110 {}
L 4 0 110 0 130 {}
L 4 -150 -70 -130 -70 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 0 -130 0 {}
L 4 -150 30 -130 30 {}
L 4 130 0 150 0 {}
L 4 -150 70 -130 70 {}
L 4 -150 100 -130 100 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
B 5 -152.5 -72.5 -147.5 -67.5 {name=XP dir=in}
B 5 -152.5 -42.5 -147.5 -37.5 {name=XN dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=YP dir=in}
B 5 -152.5 27.5 -147.5 32.5 {name=YN dir=in}
B 5 147.5 -2.5 152.5 2.5 {name=OUT dir=out}
B 5 -152.5 67.5 -147.5 72.5 {name=IB dir=in}
B 5 -152.5 97.5 -147.5 102.5 {name=CK dir=in}
T {VDD} -12.5 -105 0 0 0.2 0.2 {}
T {VSS} -12.5 92.5 0 0 0.2 0.2 {}
T {XP} -125 -76 0 0 0.2 0.2 {}
T {XN} -125 -46 0 0 0.2 0.2 {}
T {YP} -125 -6 0 0 0.2 0.2 {}
T {YN} -125 24 0 0 0.2 0.2 {}
T {OUT} 125 -6 0 1 0.2 0.2 {}
T {IB} -125 64 0 0 0.2 0.2 {}
T {CK} -125 94 0 0 0.2 0.2 {}
T {@symname} 0 -45 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -130 0 0 0.2 0.2 {}
