v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 80 {}
L 4 -100 -40 -80 -40 {}
L 4 100 -40 80 -40 {}
L 4 100 0 80 0 {}
L 4 100 40 80 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=IBM dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=IBC dir=out}
B 5 97.5 37.5 102.5 42.5 {name=IBD dir=out}
T {@symname} -80 105 0 0 0.3 0.3 {}
T {@name} -80 -105 0 0 0.2 0.2 {}
T {VDD} -12 -76 0 0 0.2 0.2 {}
T {VSS} -12 64 0 0 0.2 0.2 {}
T {EN} -75 -46 0 0 0.2 0.2 {}
T {IBM} 75 -46 0 1 0.2 0.2 {}
T {IBC} 75 -6 0 1 0.2 0.2 {}
T {IBD} 75 34 0 1 0.2 0.2 {}
