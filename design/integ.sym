v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 4 0 60 0 40 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RAMP dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=TRI dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -80 65 0 0 0.3 0.3 {}
T {@name} -80 -65 0 0 0.2 0.2 {}
T {VSS} -12 24 0 0 0.2 0.2 {}
T {RAMP} -75 -6 0 0 0.2 0.2 {}
T {TRI} 50 -6 0 0 0.2 0.2 {}
