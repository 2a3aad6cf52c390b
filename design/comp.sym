v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 0 -120 0 -100 {}
L 4 0 120 0 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 100 -60 80 -60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=OUT dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=IB dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=EN dir=in}
T {@symname} -80 125 0 0 0.3 0.3 {}
T {@name} -80 -125 0 0 0.2 0.2 {}
T {VDD} -12 -96 0 0 0.2 0.2 {}
T {VSS} -12 84 0 0 0.2 0.2 {}
T {INP} -75 -66 0 0 0.2 0.2 {}
T {INN} -75 -26 0 0 0.2 0.2 {}
T {IB} -75 14 0 0 0.2 0.2 {}
T {EN} -75 54 0 0 0.2 0.2 {}
T {OUT} 75 -66 0 1 0.2 0.2 {}
