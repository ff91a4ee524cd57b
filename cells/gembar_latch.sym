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
L 4 -70 -80 70 -80 {}
L 4 -70 80 70 80 {}
L 4 -70 -80 -70 80 {}
L 4 70 -80 70 80 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 80 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 90 -60 70 -60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -92.5 -62.5 -87.5 -57.5 {name=INP dir=inout}
B 5 -92.5 -42.5 -87.5 -37.5 {name=INN dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=CLK dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=EN dir=inout}
B 5 87.5 -62.5 92.5 -57.5 {name=Q dir=inout}
T {VDDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {INP} -65 -66 0 0 0.2 0.2 {}
T {INN} -65 -46 0 0 0.2 0.2 {}
T {CLK} -65 -26 0 0 0.2 0.2 {}
T {EN} -65 -6 0 0 0.2 0.2 {}
T {Q} 65 -66 0 1 0.2 0.2 {}
T {@symname} 0 12 0 0 0.3 0.3 {hcenter=true}
T {@name} 70 -96 0 1 0.2 0.2 {}
