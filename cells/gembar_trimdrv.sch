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
T {vddd absent detector} -20 -860 0 0 0.25 0.25 {}
T {VDDD absent: MPB lifts NR, MPH latches it at VPS and NA turns every MF on, so each shifter's reset-low node is pulled to VSS} -20 -830 0 0 0.2 0.2 {}
T {and the outputs hold 10000 with HALF in, whatever state the latches powered up in. VDDD up: MNA holds NR at VSS, MPA keeps MPB} -20 -805 0 0 0.2 0.2 {}
T {below threshold and MPH is off, so no static current flows in either state.} -20 -780 0 0 0.2 0.2 {}
T {MNO is wide so that NA sits firmly at VSS: with a narrow pull-down the operating point did not converge on NA at ss} -20 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MPA l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=VPS}
C {lab_pin.sym} 20 -670 0 1 {name=l2 lab=AP}
C {lab_pin.sym} -20 -700 0 0 {name=l3 lab=AP}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -700 0 0 {name=MPB l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l5 lab=AP}
C {lab_pin.sym} 420 -670 0 1 {name=l6 lab=NR}
C {lab_pin.sym} 380 -700 0 0 {name=l7 lab=VDDD}
C {lab_pin.sym} 420 -700 0 1 {name=l8 lab=VPS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -700 0 0 {name=MNA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -730 0 1 {name=l9 lab=NR}
C {lab_pin.sym} 820 -670 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 780 -700 0 0 {name=l11 lab=VDDD}
C {lab_pin.sym} 820 -700 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -700 0 0 {name=MPH l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=l13 lab=VPS}
C {lab_pin.sym} 1220 -670 0 1 {name=l14 lab=NR}
C {lab_pin.sym} 1180 -700 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 1220 -700 0 1 {name=l16 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPI l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l17 lab=VPS}
C {lab_pin.sym} 20 -370 0 1 {name=l18 lab=NB}
C {lab_pin.sym} -20 -400 0 0 {name=l19 lab=NR}
C {lab_pin.sym} 20 -400 0 1 {name=l20 lab=VPS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=MNI l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l21 lab=NB}
C {lab_pin.sym} 420 -370 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 380 -400 0 0 {name=l23 lab=NR}
C {lab_pin.sym} 420 -400 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MPO l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l25 lab=VPS}
C {lab_pin.sym} 820 -370 0 1 {name=l26 lab=NA}
C {lab_pin.sym} 780 -400 0 0 {name=l27 lab=NB}
C {lab_pin.sym} 820 -400 0 1 {name=l28 lab=VPS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=MNO l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l29 lab=NA}
C {lab_pin.sym} 1220 -370 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1180 -400 0 0 {name=l31 lab=NB}
C {lab_pin.sym} 1220 -400 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 -400 0 0 {name=CW_NA model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 -430 0 0 {name=l33 lab=NA}
C {lab_pin.sym} 1600 -370 0 0 {name=l34 lab=VSS}
T {bit 4} -20 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l35 lab=VDDD}
C {lab_pin.sym} 20 30 0 1 {name=l36 lab=DB4}
C {lab_pin.sym} -20 0 0 0 {name=l37 lab=D4}
C {lab_pin.sym} 20 0 0 1 {name=l38 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l39 lab=DB4}
C {lab_pin.sym} 20 180 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l41 lab=D4}
C {lab_pin.sym} 20 150 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l43 lab=X14}
C {lab_pin.sym} 420 30 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l45 lab=D4}
C {lab_pin.sym} 420 0 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=MN24 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l47 lab=X24}
C {lab_pin.sym} 420 180 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 380 150 0 0 {name=l49 lab=DB4}
C {lab_pin.sym} 420 150 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP14 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l51 lab=VPS}
C {lab_pin.sym} 820 30 0 1 {name=l52 lab=X14}
C {lab_pin.sym} 780 0 0 0 {name=l53 lab=X24}
C {lab_pin.sym} 820 0 0 1 {name=l54 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 150 0 0 {name=MP24 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l55 lab=VPS}
C {lab_pin.sym} 820 180 0 1 {name=l56 lab=X24}
C {lab_pin.sym} 780 150 0 0 {name=l57 lab=X14}
C {lab_pin.sym} 820 150 0 1 {name=l58 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MOP4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l59 lab=VPS}
C {lab_pin.sym} 1220 30 0 1 {name=l60 lab=G4}
C {lab_pin.sym} 1180 0 0 0 {name=l61 lab=X24}
C {lab_pin.sym} 1220 0 0 1 {name=l62 lab=VPS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=MON4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l63 lab=G4}
C {lab_pin.sym} 1220 180 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1180 150 0 0 {name=l65 lab=X24}
C {lab_pin.sym} 1220 150 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 150 0 0 {name=MF4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l67 lab=X14}
C {lab_pin.sym} 1620 180 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1580 150 0 0 {name=l69 lab=NA}
C {lab_pin.sym} 1620 150 0 1 {name=l70 lab=VSS}
T {minimum L leaks least at 125 C} -20 45 0 0 0.15 0.15 {}
T {reset pull-down} 1580 195 0 0 0.15 0.15 {}
T {bit 3} -20 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MIP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l71 lab=VDDD}
C {lab_pin.sym} 20 430 0 1 {name=l72 lab=DB3}
C {lab_pin.sym} -20 400 0 0 {name=l73 lab=D3}
C {lab_pin.sym} 20 400 0 1 {name=l74 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l75 lab=DB3}
C {lab_pin.sym} 20 580 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} -20 550 0 0 {name=l77 lab=D3}
C {lab_pin.sym} 20 550 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MN13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l79 lab=X13}
C {lab_pin.sym} 420 430 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l81 lab=D3}
C {lab_pin.sym} 420 400 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 550 0 0 {name=MN23 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 520 0 1 {name=l83 lab=X23}
C {lab_pin.sym} 420 580 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 380 550 0 0 {name=l85 lab=DB3}
C {lab_pin.sym} 420 550 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MP13 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l87 lab=VPS}
C {lab_pin.sym} 820 430 0 1 {name=l88 lab=X13}
C {lab_pin.sym} 780 400 0 0 {name=l89 lab=X23}
C {lab_pin.sym} 820 400 0 1 {name=l90 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 550 0 0 {name=MP23 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 520 0 1 {name=l91 lab=VPS}
C {lab_pin.sym} 820 580 0 1 {name=l92 lab=X23}
C {lab_pin.sym} 780 550 0 0 {name=l93 lab=X13}
C {lab_pin.sym} 820 550 0 1 {name=l94 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MOP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l95 lab=VPS}
C {lab_pin.sym} 1220 430 0 1 {name=l96 lab=G3}
C {lab_pin.sym} 1180 400 0 0 {name=l97 lab=X23}
C {lab_pin.sym} 1220 400 0 1 {name=l98 lab=VPS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 550 0 0 {name=MON3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l99 lab=G3}
C {lab_pin.sym} 1220 580 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 1180 550 0 0 {name=l101 lab=X23}
C {lab_pin.sym} 1220 550 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 550 0 0 {name=MF3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 520 0 1 {name=l103 lab=X23}
C {lab_pin.sym} 1620 580 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1580 550 0 0 {name=l105 lab=NA}
C {lab_pin.sym} 1620 550 0 1 {name=l106 lab=VSS}
T {bit 2} -20 720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l107 lab=VDDD}
C {lab_pin.sym} 20 830 0 1 {name=l108 lab=DB2}
C {lab_pin.sym} -20 800 0 0 {name=l109 lab=D2}
C {lab_pin.sym} 20 800 0 1 {name=l110 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l111 lab=DB2}
C {lab_pin.sym} 20 980 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} -20 950 0 0 {name=l113 lab=D2}
C {lab_pin.sym} 20 950 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MN12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l115 lab=X12}
C {lab_pin.sym} 420 830 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 380 800 0 0 {name=l117 lab=D2}
C {lab_pin.sym} 420 800 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 950 0 0 {name=MN22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 920 0 1 {name=l119 lab=X22}
C {lab_pin.sym} 420 980 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 380 950 0 0 {name=l121 lab=DB2}
C {lab_pin.sym} 420 950 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=MP12 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l123 lab=VPS}
C {lab_pin.sym} 820 830 0 1 {name=l124 lab=X12}
C {lab_pin.sym} 780 800 0 0 {name=l125 lab=X22}
C {lab_pin.sym} 820 800 0 1 {name=l126 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 950 0 0 {name=MP22 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 920 0 1 {name=l127 lab=VPS}
C {lab_pin.sym} 820 980 0 1 {name=l128 lab=X22}
C {lab_pin.sym} 780 950 0 0 {name=l129 lab=X12}
C {lab_pin.sym} 820 950 0 1 {name=l130 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MOP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l131 lab=VPS}
C {lab_pin.sym} 1220 830 0 1 {name=l132 lab=G2}
C {lab_pin.sym} 1180 800 0 0 {name=l133 lab=X22}
C {lab_pin.sym} 1220 800 0 1 {name=l134 lab=VPS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 950 0 0 {name=MON2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 920 0 1 {name=l135 lab=G2}
C {lab_pin.sym} 1220 980 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 1180 950 0 0 {name=l137 lab=X22}
C {lab_pin.sym} 1220 950 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 950 0 0 {name=MF2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 920 0 1 {name=l139 lab=X22}
C {lab_pin.sym} 1620 980 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 1580 950 0 0 {name=l141 lab=NA}
C {lab_pin.sym} 1620 950 0 1 {name=l142 lab=VSS}
T {bit 1} -20 1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l143 lab=VDDD}
C {lab_pin.sym} 20 1230 0 1 {name=l144 lab=DB1}
C {lab_pin.sym} -20 1200 0 0 {name=l145 lab=D1}
C {lab_pin.sym} 20 1200 0 1 {name=l146 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 1 {name=l147 lab=DB1}
C {lab_pin.sym} 20 1380 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} -20 1350 0 0 {name=l149 lab=D1}
C {lab_pin.sym} 20 1350 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MN11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l151 lab=X11}
C {lab_pin.sym} 420 1230 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 380 1200 0 0 {name=l153 lab=D1}
C {lab_pin.sym} 420 1200 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1350 0 0 {name=MN21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1320 0 1 {name=l155 lab=X21}
C {lab_pin.sym} 420 1380 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 380 1350 0 0 {name=l157 lab=DB1}
C {lab_pin.sym} 420 1350 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MP11 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l159 lab=VPS}
C {lab_pin.sym} 820 1230 0 1 {name=l160 lab=X11}
C {lab_pin.sym} 780 1200 0 0 {name=l161 lab=X21}
C {lab_pin.sym} 820 1200 0 1 {name=l162 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1350 0 0 {name=MP21 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1320 0 1 {name=l163 lab=VPS}
C {lab_pin.sym} 820 1380 0 1 {name=l164 lab=X21}
C {lab_pin.sym} 780 1350 0 0 {name=l165 lab=X11}
C {lab_pin.sym} 820 1350 0 1 {name=l166 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MOP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l167 lab=VPS}
C {lab_pin.sym} 1220 1230 0 1 {name=l168 lab=G1}
C {lab_pin.sym} 1180 1200 0 0 {name=l169 lab=X21}
C {lab_pin.sym} 1220 1200 0 1 {name=l170 lab=VPS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1350 0 0 {name=MON1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1320 0 1 {name=l171 lab=G1}
C {lab_pin.sym} 1220 1380 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} 1180 1350 0 0 {name=l173 lab=X21}
C {lab_pin.sym} 1220 1350 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1350 0 0 {name=MF1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1320 0 1 {name=l175 lab=X21}
C {lab_pin.sym} 1620 1380 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 1580 1350 0 0 {name=l177 lab=NA}
C {lab_pin.sym} 1620 1350 0 1 {name=l178 lab=VSS}
T {bit 0} -20 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MIP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l179 lab=VDDD}
C {lab_pin.sym} 20 1630 0 1 {name=l180 lab=DB0}
C {lab_pin.sym} -20 1600 0 0 {name=l181 lab=D0}
C {lab_pin.sym} 20 1600 0 1 {name=l182 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l183 lab=DB0}
C {lab_pin.sym} 20 1780 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} -20 1750 0 0 {name=l185 lab=D0}
C {lab_pin.sym} 20 1750 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1600 0 0 {name=MN10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l187 lab=X10}
C {lab_pin.sym} 420 1630 0 1 {name=l188 lab=VSS}
C {lab_pin.sym} 380 1600 0 0 {name=l189 lab=D0}
C {lab_pin.sym} 420 1600 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1750 0 0 {name=MN20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1720 0 1 {name=l191 lab=X20}
C {lab_pin.sym} 420 1780 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 380 1750 0 0 {name=l193 lab=DB0}
C {lab_pin.sym} 420 1750 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1600 0 0 {name=MP10 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l195 lab=VPS}
C {lab_pin.sym} 820 1630 0 1 {name=l196 lab=X10}
C {lab_pin.sym} 780 1600 0 0 {name=l197 lab=X20}
C {lab_pin.sym} 820 1600 0 1 {name=l198 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1750 0 0 {name=MP20 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1720 0 1 {name=l199 lab=VPS}
C {lab_pin.sym} 820 1780 0 1 {name=l200 lab=X20}
C {lab_pin.sym} 780 1750 0 0 {name=l201 lab=X10}
C {lab_pin.sym} 820 1750 0 1 {name=l202 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1600 0 0 {name=MOP0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l203 lab=VPS}
C {lab_pin.sym} 1220 1630 0 1 {name=l204 lab=G0}
C {lab_pin.sym} 1180 1600 0 0 {name=l205 lab=X20}
C {lab_pin.sym} 1220 1600 0 1 {name=l206 lab=VPS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1750 0 0 {name=MON0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 1 {name=l207 lab=G0}
C {lab_pin.sym} 1220 1780 0 1 {name=l208 lab=VSS}
C {lab_pin.sym} 1180 1750 0 0 {name=l209 lab=X20}
C {lab_pin.sym} 1220 1750 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1750 0 0 {name=MF0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1720 0 1 {name=l211 lab=X20}
C {lab_pin.sym} 1620 1780 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 1580 1750 0 0 {name=l213 lab=NA}
C {lab_pin.sym} 1620 1750 0 1 {name=l214 lab=VSS}
T {half, pull-downs swapped} -20 1920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MIPH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l215 lab=VDDD}
C {lab_pin.sym} 20 2030 0 1 {name=l216 lab=DBH}
C {lab_pin.sym} -20 2000 0 0 {name=l217 lab=DH}
C {lab_pin.sym} 20 2000 0 1 {name=l218 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2150 0 0 {name=MINH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2120 0 1 {name=l219 lab=DBH}
C {lab_pin.sym} 20 2180 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} -20 2150 0 0 {name=l221 lab=DH}
C {lab_pin.sym} 20 2150 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2000 0 0 {name=MN1H l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l223 lab=X1H}
C {lab_pin.sym} 420 2030 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 380 2000 0 0 {name=l225 lab=DBH}
C {lab_pin.sym} 420 2000 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2150 0 0 {name=MN2H l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2120 0 1 {name=l227 lab=X2H}
C {lab_pin.sym} 420 2180 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 380 2150 0 0 {name=l229 lab=DH}
C {lab_pin.sym} 420 2150 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2000 0 0 {name=MP1H l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l231 lab=VPS}
C {lab_pin.sym} 820 2030 0 1 {name=l232 lab=X1H}
C {lab_pin.sym} 780 2000 0 0 {name=l233 lab=X2H}
C {lab_pin.sym} 820 2000 0 1 {name=l234 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2150 0 0 {name=MP2H l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2120 0 1 {name=l235 lab=VPS}
C {lab_pin.sym} 820 2180 0 1 {name=l236 lab=X2H}
C {lab_pin.sym} 780 2150 0 0 {name=l237 lab=X1H}
C {lab_pin.sym} 820 2150 0 1 {name=l238 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2000 0 0 {name=MOPH l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l239 lab=VPS}
C {lab_pin.sym} 1220 2030 0 1 {name=l240 lab=GH}
C {lab_pin.sym} 1180 2000 0 0 {name=l241 lab=X2H}
C {lab_pin.sym} 1220 2000 0 1 {name=l242 lab=VPS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2150 0 0 {name=MONH l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2120 0 1 {name=l243 lab=GH}
C {lab_pin.sym} 1220 2180 0 1 {name=l244 lab=VSS}
C {lab_pin.sym} 1180 2150 0 0 {name=l245 lab=X2H}
C {lab_pin.sym} 1220 2150 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2150 0 0 {name=MFH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2120 0 1 {name=l247 lab=X1H}
C {lab_pin.sym} 1620 2180 0 1 {name=l248 lab=VSS}
C {lab_pin.sym} 1580 2150 0 0 {name=l249 lab=NA}
C {lab_pin.sym} 1620 2150 0 1 {name=l250 lab=VSS}
