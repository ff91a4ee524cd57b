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
L 4 -70 -60 70 -60 {}
L 4 -70 60 70 60 {}
L 4 -70 -60 -70 60 {}
L 4 70 -60 70 60 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
L 4 90 -40 70 -40 {}
L 4 90 -20 70 -20 {}
L 4 90 0 70 0 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 87.5 -42.5 92.5 -37.5 {name=VPS dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=IBUF dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=ICMP dir=inout}
B 5 -92.5 -42.5 -87.5 -37.5 {name=XA dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=XAG dir=inout}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {VPS} 65 -46 0 1 0.2 0.2 {}
T {IBUF} 65 -26 0 1 0.2 0.2 {}
T {ICMP} 65 -6 0 1 0.2 0.2 {}
T {XA} -65 -46 0 0 0.2 0.2 {}
T {XAG} -65 -26 0 0 0.2 0.2 {}
T {@symname} 0 12 0 0 0.3 0.3 {hcenter=true}
T {@name} 70 -76 0 1 0.2 0.2 {}
