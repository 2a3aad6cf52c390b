port TRI inout
port VSS inout

note "integrating capacitor, top plate on TRI"

mim C1 {TRI VSS} 15 15 "0.46 pF each, four units give 1.84 pF of the 2.0 pF TRI node"
mim C2 {TRI VSS} 15 15 "unit repeated, not m=, so the layout can centroid it"
mim C3 {TRI VSS} 15 15 ""
mim C4 {TRI VSS} 15 15 ""
