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
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 4 -90 -20 -70 -20 {}
L 4 90 -20 70 -20 {}
L 4 0 60 0 40 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=IN dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=OUT dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {IN} -65 -26 0 0 0.2 0.2 {}
T {OUT} 65 -26 0 1 0.2 0.2 {}
T {VSS} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} 70 -56 0 1 0.2 0.2 {}
