v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VPS}
C {iopin.sym} -600 80 0 0 {name=p3 lab=VSS}
C {iopin.sym} -600 120 0 0 {name=p4 lab=D4}
C {iopin.sym} -600 160 0 0 {name=p5 lab=D3}
C {iopin.sym} -600 200 0 0 {name=p6 lab=D2}
C {iopin.sym} -600 240 0 0 {name=p7 lab=D1}
C {iopin.sym} -600 280 0 0 {name=p8 lab=D0}
C {iopin.sym} -600 320 0 0 {name=p9 lab=DH}
C {iopin.sym} -600 360 0 0 {name=p10 lab=G4}
C {iopin.sym} -600 400 0 0 {name=p11 lab=G3}
C {iopin.sym} -600 440 0 0 {name=p12 lab=G2}
C {iopin.sym} -600 480 0 0 {name=p13 lab=G1}
C {iopin.sym} -600 520 0 0 {name=p14 lab=G0}
C {iopin.sym} -600 560 0 0 {name=p15 lab=GH}
T {gembar_trimdrv: six level shifters, VDDD logic (1.08-1.32 V) to VPS gate levels (2.15-2.45 V) for the R4 trim switches.} -600 -400 0 0 0.25 0.25 {}
T {Each: lv inverter on VDDD (complement), two hv NMOS pull-downs driven at VDDD levels, cross-coupled hv PMOS loads,} -600 -370 0 0 0.25 0.25 {}
T {hv inverter on VPS driving the switch gate (hv NMOS 20/0.5 um, about 40 fF). No static current in either state.} -600 -340 0 0 0.25 0.25 {}
T {Code bits: G = VPS when D = 0 (segment shorted), G = 0 when D = 1. HALF: the pull-downs swap, so GH = VPS when DH = 1.} -600 -310 0 0 0.25 0.25 {}
T {VDDD absent: every pull-down is off and each PMOS latch falls to its reset side, set by a weak asymmetry} -600 -280 0 0 0.25 0.25 {}
T {with no static current: the PMOS that charges the reset-high node is wider, and cap_cmim CR holds the reset-low node down} -600 -250 0 0 0.25 0.25 {}
T {while VPS ramps. Reset state: code 10000 with HALF in, so G4 = 0, G3..G0 = VPS, GH = 0.} -600 -220 0 0 0.25 0.25 {}
T {lv devices see VDDD at most; every node that swings to VPS sits on hv devices only.} -600 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=DB4}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=D4}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDD}
T {complement on VDDD: narrow and minimum L for least leakage (35 nA for all six at ff, 125 C; longer L leaked more)} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=DB4}
C {lab_pin.sym} 20 180 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l7 lab=D4}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
T {drives one 2 um hv gate, 3 fF} -20 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=X14}
C {lab_pin.sym} 420 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=D4}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {pull-down at VDDD gate drive: 71 uA at 1.08 V, ss, -40 C, 3.2x the wide PMOS load (22 uA at 2.15 V) it must beat} 380 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=MN24 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l13 lab=X24}
C {lab_pin.sym} 420 180 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 380 150 0 0 {name=l15 lab=DB4}
C {lab_pin.sym} 420 150 0 1 {name=l16 lab=VSS}
T {matches MN1} 380 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP14 l=1u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=VPS}
C {lab_pin.sym} 820 30 0 1 {name=l18 lab=X14}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=X24}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VPS}
T {narrower: the reset-low side, long L keeps it weaker than the pull-down} 780 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 150 0 0 {name=MP24 l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l21 lab=VPS}
C {lab_pin.sym} 820 180 0 1 {name=l22 lab=X24}
C {lab_pin.sym} 780 150 0 0 {name=l23 lab=X14}
C {lab_pin.sym} 820 150 0 1 {name=l24 lab=VPS}
T {wider: charges the reset-high node first as VPS ramps, long L keeps it weaker than the pull-down} 780 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MOP4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=VPS}
C {lab_pin.sym} 1220 30 0 1 {name=l26 lab=G4}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=X24}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VPS}
T {output pull-up: the 40 fF switch gate in about 5 ns} 1180 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=MON4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l29 lab=G4}
C {lab_pin.sym} 1220 180 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1180 150 0 0 {name=l31 lab=X24}
C {lab_pin.sym} 1220 150 0 1 {name=l32 lab=VSS}
T {output pull-down} 1180 195 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 60 0 0 {name=CR4 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 30 0 1 {name=l33 lab=X14}
C {lab_pin.sym} 1600 90 0 1 {name=l34 lab=VSS}
T {37 fF holds the reset-low node while VPS ramps with VDDD absent} 1580 105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MIP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l35 lab=VDDD}
C {lab_pin.sym} 20 430 0 1 {name=l36 lab=DB3}
C {lab_pin.sym} -20 400 0 0 {name=l37 lab=D3}
C {lab_pin.sym} 20 400 0 1 {name=l38 lab=VDDD}
T {complement on VDDD: narrow and minimum L for least leakage (35 nA for all six at ff, 125 C; longer L leaked more)} -20 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l39 lab=DB3}
C {lab_pin.sym} 20 580 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} -20 550 0 0 {name=l41 lab=D3}
C {lab_pin.sym} 20 550 0 1 {name=l42 lab=VSS}
T {drives one 2 um hv gate, 3 fF} -20 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MN13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l43 lab=X13}
C {lab_pin.sym} 420 430 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l45 lab=D3}
C {lab_pin.sym} 420 400 0 1 {name=l46 lab=VSS}
T {pull-down at VDDD gate drive: 71 uA at 1.08 V, ss, -40 C, 3.2x the wide PMOS load (22 uA at 2.15 V) it must beat} 380 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 550 0 0 {name=MN23 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 520 0 1 {name=l47 lab=X23}
C {lab_pin.sym} 420 580 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 380 550 0 0 {name=l49 lab=DB3}
C {lab_pin.sym} 420 550 0 1 {name=l50 lab=VSS}
T {matches MN1} 380 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MP13 l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l51 lab=VPS}
C {lab_pin.sym} 820 430 0 1 {name=l52 lab=X13}
C {lab_pin.sym} 780 400 0 0 {name=l53 lab=X23}
C {lab_pin.sym} 820 400 0 1 {name=l54 lab=VPS}
T {wider: charges the reset-high node first as VPS ramps, long L keeps it weaker than the pull-down} 780 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 550 0 0 {name=MP23 l=1u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 520 0 1 {name=l55 lab=VPS}
C {lab_pin.sym} 820 580 0 1 {name=l56 lab=X23}
C {lab_pin.sym} 780 550 0 0 {name=l57 lab=X13}
C {lab_pin.sym} 820 550 0 1 {name=l58 lab=VPS}
T {narrower: the reset-low side, long L keeps it weaker than the pull-down} 780 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MOP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l59 lab=VPS}
C {lab_pin.sym} 1220 430 0 1 {name=l60 lab=G3}
C {lab_pin.sym} 1180 400 0 0 {name=l61 lab=X23}
C {lab_pin.sym} 1220 400 0 1 {name=l62 lab=VPS}
T {output pull-up: the 40 fF switch gate in about 5 ns} 1180 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 550 0 0 {name=MON3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l63 lab=G3}
C {lab_pin.sym} 1220 580 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1180 550 0 0 {name=l65 lab=X23}
C {lab_pin.sym} 1220 550 0 1 {name=l66 lab=VSS}
T {output pull-down} 1180 595 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 460 0 0 {name=CR3 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 430 0 1 {name=l67 lab=X23}
C {lab_pin.sym} 1600 490 0 1 {name=l68 lab=VSS}
T {37 fF holds the reset-low node while VPS ramps with VDDD absent} 1580 505 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l69 lab=VDDD}
C {lab_pin.sym} 20 830 0 1 {name=l70 lab=DB2}
C {lab_pin.sym} -20 800 0 0 {name=l71 lab=D2}
C {lab_pin.sym} 20 800 0 1 {name=l72 lab=VDDD}
T {complement on VDDD: narrow and minimum L for least leakage (35 nA for all six at ff, 125 C; longer L leaked more)} -20 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l73 lab=DB2}
C {lab_pin.sym} 20 980 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} -20 950 0 0 {name=l75 lab=D2}
C {lab_pin.sym} 20 950 0 1 {name=l76 lab=VSS}
T {drives one 2 um hv gate, 3 fF} -20 995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MN12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l77 lab=X12}
C {lab_pin.sym} 420 830 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 380 800 0 0 {name=l79 lab=D2}
C {lab_pin.sym} 420 800 0 1 {name=l80 lab=VSS}
T {pull-down at VDDD gate drive: 71 uA at 1.08 V, ss, -40 C, 3.2x the wide PMOS load (22 uA at 2.15 V) it must beat} 380 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 950 0 0 {name=MN22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 920 0 1 {name=l81 lab=X22}
C {lab_pin.sym} 420 980 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 380 950 0 0 {name=l83 lab=DB2}
C {lab_pin.sym} 420 950 0 1 {name=l84 lab=VSS}
T {matches MN1} 380 995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=MP12 l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l85 lab=VPS}
C {lab_pin.sym} 820 830 0 1 {name=l86 lab=X12}
C {lab_pin.sym} 780 800 0 0 {name=l87 lab=X22}
C {lab_pin.sym} 820 800 0 1 {name=l88 lab=VPS}
T {wider: charges the reset-high node first as VPS ramps, long L keeps it weaker than the pull-down} 780 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 950 0 0 {name=MP22 l=1u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 920 0 1 {name=l89 lab=VPS}
C {lab_pin.sym} 820 980 0 1 {name=l90 lab=X22}
C {lab_pin.sym} 780 950 0 0 {name=l91 lab=X12}
C {lab_pin.sym} 820 950 0 1 {name=l92 lab=VPS}
T {narrower: the reset-low side, long L keeps it weaker than the pull-down} 780 995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MOP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l93 lab=VPS}
C {lab_pin.sym} 1220 830 0 1 {name=l94 lab=G2}
C {lab_pin.sym} 1180 800 0 0 {name=l95 lab=X22}
C {lab_pin.sym} 1220 800 0 1 {name=l96 lab=VPS}
T {output pull-up: the 40 fF switch gate in about 5 ns} 1180 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 950 0 0 {name=MON2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 920 0 1 {name=l97 lab=G2}
C {lab_pin.sym} 1220 980 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 1180 950 0 0 {name=l99 lab=X22}
C {lab_pin.sym} 1220 950 0 1 {name=l100 lab=VSS}
T {output pull-down} 1180 995 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 860 0 0 {name=CR2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 830 0 1 {name=l101 lab=X22}
C {lab_pin.sym} 1600 890 0 1 {name=l102 lab=VSS}
T {37 fF holds the reset-low node while VPS ramps with VDDD absent} 1580 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l103 lab=VDDD}
C {lab_pin.sym} 20 1230 0 1 {name=l104 lab=DB1}
C {lab_pin.sym} -20 1200 0 0 {name=l105 lab=D1}
C {lab_pin.sym} 20 1200 0 1 {name=l106 lab=VDDD}
T {complement on VDDD: narrow and minimum L for least leakage (35 nA for all six at ff, 125 C; longer L leaked more)} -20 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 1 {name=l107 lab=DB1}
C {lab_pin.sym} 20 1380 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} -20 1350 0 0 {name=l109 lab=D1}
C {lab_pin.sym} 20 1350 0 1 {name=l110 lab=VSS}
T {drives one 2 um hv gate, 3 fF} -20 1395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MN11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l111 lab=X11}
C {lab_pin.sym} 420 1230 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 380 1200 0 0 {name=l113 lab=D1}
C {lab_pin.sym} 420 1200 0 1 {name=l114 lab=VSS}
T {pull-down at VDDD gate drive: 71 uA at 1.08 V, ss, -40 C, 3.2x the wide PMOS load (22 uA at 2.15 V) it must beat} 380 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1350 0 0 {name=MN21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1320 0 1 {name=l115 lab=X21}
C {lab_pin.sym} 420 1380 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 380 1350 0 0 {name=l117 lab=DB1}
C {lab_pin.sym} 420 1350 0 1 {name=l118 lab=VSS}
T {matches MN1} 380 1395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MP11 l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l119 lab=VPS}
C {lab_pin.sym} 820 1230 0 1 {name=l120 lab=X11}
C {lab_pin.sym} 780 1200 0 0 {name=l121 lab=X21}
C {lab_pin.sym} 820 1200 0 1 {name=l122 lab=VPS}
T {wider: charges the reset-high node first as VPS ramps, long L keeps it weaker than the pull-down} 780 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1350 0 0 {name=MP21 l=1u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1320 0 1 {name=l123 lab=VPS}
C {lab_pin.sym} 820 1380 0 1 {name=l124 lab=X21}
C {lab_pin.sym} 780 1350 0 0 {name=l125 lab=X11}
C {lab_pin.sym} 820 1350 0 1 {name=l126 lab=VPS}
T {narrower: the reset-low side, long L keeps it weaker than the pull-down} 780 1395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MOP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l127 lab=VPS}
C {lab_pin.sym} 1220 1230 0 1 {name=l128 lab=G1}
C {lab_pin.sym} 1180 1200 0 0 {name=l129 lab=X21}
C {lab_pin.sym} 1220 1200 0 1 {name=l130 lab=VPS}
T {output pull-up: the 40 fF switch gate in about 5 ns} 1180 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1350 0 0 {name=MON1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1320 0 1 {name=l131 lab=G1}
C {lab_pin.sym} 1220 1380 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 1180 1350 0 0 {name=l133 lab=X21}
C {lab_pin.sym} 1220 1350 0 1 {name=l134 lab=VSS}
T {output pull-down} 1180 1395 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1260 0 0 {name=CR1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1230 0 1 {name=l135 lab=X21}
C {lab_pin.sym} 1600 1290 0 1 {name=l136 lab=VSS}
T {37 fF holds the reset-low node while VPS ramps with VDDD absent} 1580 1305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MIP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l137 lab=VDDD}
C {lab_pin.sym} 20 1630 0 1 {name=l138 lab=DB0}
C {lab_pin.sym} -20 1600 0 0 {name=l139 lab=D0}
C {lab_pin.sym} 20 1600 0 1 {name=l140 lab=VDDD}
T {complement on VDDD: narrow and minimum L for least leakage (35 nA for all six at ff, 125 C; longer L leaked more)} -20 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l141 lab=DB0}
C {lab_pin.sym} 20 1780 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} -20 1750 0 0 {name=l143 lab=D0}
C {lab_pin.sym} 20 1750 0 1 {name=l144 lab=VSS}
T {drives one 2 um hv gate, 3 fF} -20 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1600 0 0 {name=MN10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l145 lab=X10}
C {lab_pin.sym} 420 1630 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 380 1600 0 0 {name=l147 lab=D0}
C {lab_pin.sym} 420 1600 0 1 {name=l148 lab=VSS}
T {pull-down at VDDD gate drive: 71 uA at 1.08 V, ss, -40 C, 3.2x the wide PMOS load (22 uA at 2.15 V) it must beat} 380 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1750 0 0 {name=MN20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1720 0 1 {name=l149 lab=X20}
C {lab_pin.sym} 420 1780 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 380 1750 0 0 {name=l151 lab=DB0}
C {lab_pin.sym} 420 1750 0 1 {name=l152 lab=VSS}
T {matches MN1} 380 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1600 0 0 {name=MP10 l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l153 lab=VPS}
C {lab_pin.sym} 820 1630 0 1 {name=l154 lab=X10}
C {lab_pin.sym} 780 1600 0 0 {name=l155 lab=X20}
C {lab_pin.sym} 820 1600 0 1 {name=l156 lab=VPS}
T {wider: charges the reset-high node first as VPS ramps, long L keeps it weaker than the pull-down} 780 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1750 0 0 {name=MP20 l=1u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1720 0 1 {name=l157 lab=VPS}
C {lab_pin.sym} 820 1780 0 1 {name=l158 lab=X20}
C {lab_pin.sym} 780 1750 0 0 {name=l159 lab=X10}
C {lab_pin.sym} 820 1750 0 1 {name=l160 lab=VPS}
T {narrower: the reset-low side, long L keeps it weaker than the pull-down} 780 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1600 0 0 {name=MOP0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l161 lab=VPS}
C {lab_pin.sym} 1220 1630 0 1 {name=l162 lab=G0}
C {lab_pin.sym} 1180 1600 0 0 {name=l163 lab=X20}
C {lab_pin.sym} 1220 1600 0 1 {name=l164 lab=VPS}
T {output pull-up: the 40 fF switch gate in about 5 ns} 1180 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1750 0 0 {name=MON0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 1 {name=l165 lab=G0}
C {lab_pin.sym} 1220 1780 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 1180 1750 0 0 {name=l167 lab=X20}
C {lab_pin.sym} 1220 1750 0 1 {name=l168 lab=VSS}
T {output pull-down} 1180 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1660 0 0 {name=CR0 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1630 0 1 {name=l169 lab=X20}
C {lab_pin.sym} 1600 1690 0 1 {name=l170 lab=VSS}
T {37 fF holds the reset-low node while VPS ramps with VDDD absent} 1580 1705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MIPH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l171 lab=VDDD}
C {lab_pin.sym} 20 2030 0 1 {name=l172 lab=DBH}
C {lab_pin.sym} -20 2000 0 0 {name=l173 lab=DH}
C {lab_pin.sym} 20 2000 0 1 {name=l174 lab=VDDD}
T {complement on VDDD: narrow and minimum L for least leakage (35 nA for all six at ff, 125 C; longer L leaked more)} -20 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2150 0 0 {name=MINH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2120 0 1 {name=l175 lab=DBH}
C {lab_pin.sym} 20 2180 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} -20 2150 0 0 {name=l177 lab=DH}
C {lab_pin.sym} 20 2150 0 1 {name=l178 lab=VSS}
T {drives one 2 um hv gate, 3 fF} -20 2195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2000 0 0 {name=MN1H l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l179 lab=X1H}
C {lab_pin.sym} 420 2030 0 1 {name=l180 lab=VSS}
C {lab_pin.sym} 380 2000 0 0 {name=l181 lab=DBH}
C {lab_pin.sym} 420 2000 0 1 {name=l182 lab=VSS}
T {pull-down at VDDD gate drive: 71 uA at 1.08 V, ss, -40 C, 3.2x the wide PMOS load (22 uA at 2.15 V) it must beat} 380 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2150 0 0 {name=MN2H l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2120 0 1 {name=l183 lab=X2H}
C {lab_pin.sym} 420 2180 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 380 2150 0 0 {name=l185 lab=DH}
C {lab_pin.sym} 420 2150 0 1 {name=l186 lab=VSS}
T {matches MN1} 380 2195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2000 0 0 {name=MP1H l=1u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l187 lab=VPS}
C {lab_pin.sym} 820 2030 0 1 {name=l188 lab=X1H}
C {lab_pin.sym} 780 2000 0 0 {name=l189 lab=X2H}
C {lab_pin.sym} 820 2000 0 1 {name=l190 lab=VPS}
T {narrower: the reset-low side, long L keeps it weaker than the pull-down} 780 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2150 0 0 {name=MP2H l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2120 0 1 {name=l191 lab=VPS}
C {lab_pin.sym} 820 2180 0 1 {name=l192 lab=X2H}
C {lab_pin.sym} 780 2150 0 0 {name=l193 lab=X1H}
C {lab_pin.sym} 820 2150 0 1 {name=l194 lab=VPS}
T {wider: charges the reset-high node first as VPS ramps, long L keeps it weaker than the pull-down} 780 2195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2000 0 0 {name=MOPH l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l195 lab=VPS}
C {lab_pin.sym} 1220 2030 0 1 {name=l196 lab=GH}
C {lab_pin.sym} 1180 2000 0 0 {name=l197 lab=X2H}
C {lab_pin.sym} 1220 2000 0 1 {name=l198 lab=VPS}
T {output pull-up: the 40 fF switch gate in about 5 ns} 1180 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2150 0 0 {name=MONH l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2120 0 1 {name=l199 lab=GH}
C {lab_pin.sym} 1220 2180 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 1180 2150 0 0 {name=l201 lab=X2H}
C {lab_pin.sym} 1220 2150 0 1 {name=l202 lab=VSS}
T {output pull-down} 1180 2195 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2060 0 0 {name=CRH model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2030 0 1 {name=l203 lab=X1H}
C {lab_pin.sym} 1600 2090 0 1 {name=l204 lab=VSS}
T {37 fF holds the reset-low node while VPS ramps with VDDD absent} 1580 2105 0 0 0.15 0.15 {}
