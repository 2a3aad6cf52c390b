port TRI inout
port VSS inout

note "integrating capacitor, top plate on TRI"

mim C1 {TRI VSS} 21 21 "about 0.44 pF each, four units give 1.75 pF of the 2.0 pF TRI node"
mim C2 {TRI VSS} 21 21 "unit repeated, not m=, so the layout can centroid it"
mim C3 {TRI VSS} 21 21 ""
mim C4 {TRI VSS} 21 21 ""
