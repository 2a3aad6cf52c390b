v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 90 0 110 {}
L 4 -120 -90 -100 -90 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 0 -100 0 {}
L 4 100 -60 120 -60 {}
L 4 100 -30 120 -30 {}
L 4 100 0 120 0 {}
L 4 100 30 120 30 {}
L 4 -120 30 -100 30 {}
L 4 -120 60 -100 60 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
B 5 -122.5 -92.5 -117.5 -87.5 {name=D dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VREFH dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VREFL dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=VCM dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=SQ dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=XP dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=XN dir=out}
B 5 117.5 27.5 122.5 32.5 {name=CLK dir=out}
B 5 -122.5 27.5 -117.5 32.5 {name=IB dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=EN dir=in}
T {@symname} -100 -160 0 0 0.3 0.3 {}
T {@name} 15 -155 0 0 0.2 0.2 {}
T {VDD} -10 -115 0 0 0.2 0.2 {}
T {VSS} -10 73 0 0 0.2 0.2 {}
T {D} -95 -96 0 0 0.2 0.2 {}
T {VREFH} -95 -66 0 0 0.2 0.2 {}
T {VREFL} -95 -36 0 0 0.2 0.2 {}
T {VCM} -95 -6 0 0 0.2 0.2 {}
T {SQ} 95 -66 0 1 0.2 0.2 {}
T {XP} 95 -36 0 1 0.2 0.2 {}
T {XN} 95 -6 0 1 0.2 0.2 {}
T {CLK} 95 24 0 1 0.2 0.2 {}
T {IB} -95 24 0 0 0.2 0.2 {}
T {EN} -95 54 0 0 0.2 0.2 {}
