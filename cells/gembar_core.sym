v {xschem version=3.4.7 file_version=1.2
* typed out by cells/gen/symbols.py from the cell's netlist; edit the script, not this file
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -120 70 -120 {}
L 4 -70 120 70 120 {}
L 4 -70 -120 -70 120 {}
L 4 70 -120 70 120 {}
L 4 0 -140 0 -120 {}
L 4 0 140 0 120 {}
L 4 90 -100 70 -100 {}
L 4 -90 -100 -70 -100 {}
L 4 90 -80 70 -80 {}
L 4 -90 -80 -70 -80 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
L 4 -90 60 -70 60 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VPS dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 87.5 -102.5 92.5 -97.5 {name=VBG dir=inout}
B 5 -92.5 -102.5 -87.5 -97.5 {name=FBT dir=inout}
B 5 87.5 -82.5 92.5 -77.5 {name=FB dir=inout}
B 5 -92.5 -82.5 -87.5 -77.5 {name=G4 dir=inout}
B 5 -92.5 -62.5 -87.5 -57.5 {name=G3 dir=inout}
B 5 -92.5 -42.5 -87.5 -37.5 {name=G2 dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=G1 dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=G0 dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=GH dir=inout}
B 5 -92.5 37.5 -87.5 42.5 {name=LX dir=inout}
B 5 -92.5 57.5 -87.5 62.5 {name=LG dir=inout}
T {VPS} 0 -116 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 104 0 0 0.2 0.2 {hcenter=true}
T {VBG} 65 -106 0 1 0.2 0.2 {}
T {FBT} -65 -106 0 0 0.2 0.2 {}
T {FB} 65 -86 0 1 0.2 0.2 {}
T {G4} -65 -86 0 0 0.2 0.2 {}
T {G3} -65 -66 0 0 0.2 0.2 {}
T {G2} -65 -46 0 0 0.2 0.2 {}
T {G1} -65 -26 0 0 0.2 0.2 {}
T {G0} -65 -6 0 0 0.2 0.2 {}
T {GH} -65 14 0 0 0.2 0.2 {}
T {LX} -65 34 0 0 0.2 0.2 {}
T {LG} -65 54 0 0 0.2 0.2 {}
T {@symname} 0 72 0 0 0.3 0.3 {hcenter=true}
T {@name} 70 -136 0 1 0.2 0.2 {}
