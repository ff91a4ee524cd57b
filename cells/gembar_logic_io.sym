v {xschem version=3.4.7 file_version=1.2
* typed out by cells/gen/symbols.py from the cell's netlist; edit the script, not this file
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 4 0 -140 0 -120 {}
L 4 0 140 0 120 {}
L 4 100 -100 80 -100 {}
L 4 100 -80 80 -80 {}
L 4 100 -60 80 -60 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
L 4 100 40 80 40 {}
L 4 100 60 80 60 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=CODE4 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=CODE3 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=CODE2 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=CODE1 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=CODE0 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=HALFS dir=out}
B 5 97.5 17.5 102.5 22.5 {name=DONE dir=out}
B 5 97.5 37.5 102.5 42.5 {name=CMPCLK dir=out}
B 5 97.5 57.5 102.5 62.5 {name=CMPEN dir=out}
B 5 -102.5 -102.5 -97.5 -97.5 {name=L_CODE4 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=L_CODE3 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=L_CODE2 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=L_CODE1 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=L_CODE0 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=L_HALFS dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=L_DONE dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=L_CMPCLK dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=L_CMPEN dir=in}
T {VDDD} 0 -116 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 104 0 0 0.2 0.2 {hcenter=true}
T {CODE4} 75 -106 0 1 0.2 0.2 {}
T {CODE3} 75 -86 0 1 0.2 0.2 {}
T {CODE2} 75 -66 0 1 0.2 0.2 {}
T {CODE1} 75 -46 0 1 0.2 0.2 {}
T {CODE0} 75 -26 0 1 0.2 0.2 {}
T {HALFS} 75 -6 0 1 0.2 0.2 {}
T {DONE} 75 14 0 1 0.2 0.2 {}
T {CMPCLK} 75 34 0 1 0.2 0.2 {}
T {CMPEN} 75 54 0 1 0.2 0.2 {}
T {L_CODE4} -75 -106 0 0 0.2 0.2 {}
T {L_CODE3} -75 -86 0 0 0.2 0.2 {}
T {L_CODE2} -75 -66 0 0 0.2 0.2 {}
T {L_CODE1} -75 -46 0 0 0.2 0.2 {}
T {L_CODE0} -75 -26 0 0 0.2 0.2 {}
T {L_HALFS} -75 -6 0 0 0.2 0.2 {}
T {L_DONE} -75 14 0 0 0.2 0.2 {}
T {L_CMPCLK} -75 34 0 0 0.2 0.2 {}
T {L_CMPEN} -75 54 0 0 0.2 0.2 {}
T {@symname} 0 72 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -136 0 1 0.2 0.2 {}
