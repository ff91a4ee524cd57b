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
L 4 -70 -100 70 -100 {}
L 4 -70 100 70 100 {}
L 4 -70 -100 -70 100 {}
L 4 70 -100 70 100 {}
L 4 -20 -120 -20 -100 {}
L 4 20 -120 20 -100 {}
L 4 0 120 0 100 {}
L 4 -90 -80 -70 -80 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 90 -80 70 -80 {}
L 4 90 -60 70 -60 {}
L 4 90 -40 70 -40 {}
L 4 90 -20 70 -20 {}
L 4 90 0 70 0 {}
L 4 90 20 70 20 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=VDDD dir=inout}
B 5 17.5 -122.5 22.5 -117.5 {name=VPS dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -92.5 -82.5 -87.5 -77.5 {name=D4 dir=inout}
B 5 -92.5 -62.5 -87.5 -57.5 {name=D3 dir=inout}
B 5 -92.5 -42.5 -87.5 -37.5 {name=D2 dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=D1 dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=D0 dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=DH dir=inout}
B 5 87.5 -82.5 92.5 -77.5 {name=G4 dir=inout}
B 5 87.5 -62.5 92.5 -57.5 {name=G3 dir=inout}
B 5 87.5 -42.5 92.5 -37.5 {name=G2 dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=G1 dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=G0 dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=GH dir=inout}
T {VDDD} -20 -96 0 0 0.2 0.2 {hcenter=true}
T {VPS} 20 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
T {D4} -65 -86 0 0 0.2 0.2 {}
T {D3} -65 -66 0 0 0.2 0.2 {}
T {D2} -65 -46 0 0 0.2 0.2 {}
T {D1} -65 -26 0 0 0.2 0.2 {}
T {D0} -65 -6 0 0 0.2 0.2 {}
T {DH} -65 14 0 0 0.2 0.2 {}
T {G4} 65 -86 0 1 0.2 0.2 {}
T {G3} 65 -66 0 1 0.2 0.2 {}
T {G2} 65 -46 0 1 0.2 0.2 {}
T {G1} 65 -26 0 1 0.2 0.2 {}
T {G0} 65 -6 0 1 0.2 0.2 {}
T {GH} 65 14 0 1 0.2 0.2 {}
T {@symname} 0 32 0 0 0.3 0.3 {hcenter=true}
T {@name} 70 -116 0 1 0.2 0.2 {}
