v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 100 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -700 140 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 180 0 0 {name=p3 lab=INP}
C {iopin.sym} -700 220 0 0 {name=p4 lab=INN}
C {iopin.sym} -700 260 0 0 {name=p5 lab=CLK}
C {iopin.sym} -700 300 0 0 {name=p6 lab=EN}
C {iopin.sym} -700 340 0 0 {name=p7 lab=Q}
T {gembar_latch: PMOS-input StrongARM latch and NAND set-reset latch, all sg13_lv on VDDD, no static current} -700 -180 0 0 0.25 0.25 {}
T {CLK = 0 resets OA, OB, XA, XB to VSS; CLK = 1 evaluates, OB wins when INP > INN; Q holds until the next decision.} -700 -150 0 0 0.25 0.25 {}
T {Power-up with VDDD arriving late gives Q = 0 from the sizes of MS3, MS4, MS6 together with CQB and CQI.} -700 -120 0 0 0.25 0.25 {}
T {EN = 0 (comparator off, the logic in reset) holds QBI high, so Q = 0 between clocks, also after VDDD was lost.} -700 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MC1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=CLKB}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDDD}
T {MC1: clock inverter} 110 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MC2 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l5 lab=CLKB}
C {lab_pin.sym} 500 100 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 540 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 100 0 1 {name=l8 lab=VSS}
T {MC2: clock inverter} 630 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 100 0 0 {name=MT l=0.13e-6 w=8e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l9 lab=VDDD}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=CLKB}
C {lab_pin.sym} 1060 130 0 1 {name=l11 lab=T}
C {lab_pin.sym} 1060 100 0 1 {name=l12 lab=VDDD}
T {MT: clocked tail} 1150 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 100 0 0 {name=M1 l=1e-6 w=16e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 70 0 1 {name=l13 lab=T}
C {lab_pin.sym} 1540 100 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 1580 130 0 1 {name=l15 lab=XA}
C {lab_pin.sym} 1580 100 0 1 {name=l16 lab=VDDD}
T {M1: input pair, 16 um2} 1670 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=M2 l=1e-6 w=16e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=T}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 20 390 0 1 {name=l19 lab=XB}
C {lab_pin.sym} 20 360 0 1 {name=l20 lab=VDDD}
T {M2: input pair} 110 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 360 0 0 {name=M3 l=1e-6 w=8e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l21 lab=XA}
C {lab_pin.sym} 500 360 0 0 {name=l22 lab=OB}
C {lab_pin.sym} 540 390 0 1 {name=l23 lab=OA}
C {lab_pin.sym} 540 360 0 1 {name=l24 lab=VDDD}
T {M3: cross-coupled PMOS} 630 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 360 0 0 {name=M4 l=1e-6 w=8e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l25 lab=XB}
C {lab_pin.sym} 1020 360 0 0 {name=l26 lab=OA}
C {lab_pin.sym} 1060 390 0 1 {name=l27 lab=OB}
C {lab_pin.sym} 1060 360 0 1 {name=l28 lab=VDDD}
T {M4: cross-coupled PMOS} 1150 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 360 0 0 {name=M5 l=2e-6 w=8e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 1 {name=l29 lab=OA}
C {lab_pin.sym} 1540 360 0 0 {name=l30 lab=OB}
C {lab_pin.sym} 1580 390 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1580 360 0 1 {name=l32 lab=VSS}
T {M5: cross-coupled NMOS, 16 um2: at 0.5 um2 they alone gave 7 mV of offset} 1670 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=M6 l=2e-6 w=8e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l33 lab=OB}
C {lab_pin.sym} -20 620 0 0 {name=l34 lab=OA}
C {lab_pin.sym} 20 650 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 620 0 1 {name=l36 lab=VSS}
T {M6: cross-coupled NMOS} 110 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 620 0 0 {name=MR1 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 590 0 1 {name=l37 lab=OA}
C {lab_pin.sym} 500 620 0 0 {name=l38 lab=CLKB}
C {lab_pin.sym} 540 650 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 540 620 0 1 {name=l40 lab=VSS}
T {MR1: reset} 630 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 620 0 0 {name=MR2 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 590 0 1 {name=l41 lab=OB}
C {lab_pin.sym} 1020 620 0 0 {name=l42 lab=CLKB}
C {lab_pin.sym} 1060 650 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1060 620 0 1 {name=l44 lab=VSS}
T {MR2: reset} 1150 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 620 0 0 {name=MR3 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 590 0 1 {name=l45 lab=XA}
C {lab_pin.sym} 1540 620 0 0 {name=l46 lab=CLKB}
C {lab_pin.sym} 1580 650 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1580 620 0 1 {name=l48 lab=VSS}
T {MR3: reset} 1670 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MR4 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l49 lab=XB}
C {lab_pin.sym} -20 880 0 0 {name=l50 lab=CLKB}
C {lab_pin.sym} 20 910 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l52 lab=VSS}
T {MR4: reset} 110 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=MA1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l53 lab=VDDD}
C {lab_pin.sym} 500 880 0 0 {name=l54 lab=OA}
C {lab_pin.sym} 540 910 0 1 {name=l55 lab=OAB}
C {lab_pin.sym} 540 880 0 1 {name=l56 lab=VDDD}
T {MA1: OA inverter} 630 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=MA2 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l57 lab=OAB}
C {lab_pin.sym} 1020 880 0 0 {name=l58 lab=OA}
C {lab_pin.sym} 1060 910 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1060 880 0 1 {name=l60 lab=VSS}
T {MA2: OA inverter} 1150 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 880 0 0 {name=MA3 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 1 {name=l61 lab=VDDD}
C {lab_pin.sym} 1540 880 0 0 {name=l62 lab=OB}
C {lab_pin.sym} 1580 910 0 1 {name=l63 lab=OBB}
C {lab_pin.sym} 1580 880 0 1 {name=l64 lab=VDDD}
T {MA3: OB inverter} 1670 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MA4 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l65 lab=OBB}
C {lab_pin.sym} -20 1140 0 0 {name=l66 lab=OB}
C {lab_pin.sym} 20 1170 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 1140 0 1 {name=l68 lab=VSS}
T {MA4: OB inverter} 110 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1140 0 0 {name=MS1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1110 0 1 {name=l69 lab=VDDD}
C {lab_pin.sym} 500 1140 0 0 {name=l70 lab=OBB}
C {lab_pin.sym} 540 1170 0 1 {name=l71 lab=QI}
C {lab_pin.sym} 540 1140 0 1 {name=l72 lab=VDDD}
T {MS1: NAND (OBB, QBI)} 630 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1140 0 0 {name=MS2 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1110 0 1 {name=l73 lab=VDDD}
C {lab_pin.sym} 1020 1140 0 0 {name=l74 lab=QBI}
C {lab_pin.sym} 1060 1170 0 1 {name=l75 lab=QI}
C {lab_pin.sym} 1060 1140 0 1 {name=l76 lab=VDDD}
T {MS2: NAND (OBB, QBI)} 1150 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1140 0 0 {name=MS3 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1110 0 1 {name=l77 lab=QI}
C {lab_pin.sym} 1540 1140 0 0 {name=l78 lab=OBB}
C {lab_pin.sym} 1580 1170 0 1 {name=l79 lab=NA}
C {lab_pin.sym} 1580 1140 0 1 {name=l80 lab=VSS}
T {MS3: NAND (OBB, QBI), twice MS7 for the power-up state} 1670 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MS4 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l81 lab=NA}
C {lab_pin.sym} -20 1400 0 0 {name=l82 lab=QBI}
C {lab_pin.sym} 20 1430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l84 lab=VSS}
T {MS4: NAND (OBB, QBI), twice MS8 for the power-up state} 110 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=MS5 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l85 lab=VDDD}
C {lab_pin.sym} 500 1400 0 0 {name=l86 lab=OAB}
C {lab_pin.sym} 540 1430 0 1 {name=l87 lab=QBI}
C {lab_pin.sym} 540 1400 0 1 {name=l88 lab=VDDD}
T {MS5: NAND (OAB, QI, EN)} 630 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1400 0 0 {name=MS6 l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l89 lab=VDDD}
C {lab_pin.sym} 1020 1400 0 0 {name=l90 lab=QI}
C {lab_pin.sym} 1060 1430 0 1 {name=l91 lab=QBI}
C {lab_pin.sym} 1060 1400 0 1 {name=l92 lab=VDDD}
T {MS6: NAND (OAB, QI, EN), four times MS2 for the power-up state} 1150 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=MS7 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l93 lab=QBI}
C {lab_pin.sym} 1540 1400 0 0 {name=l94 lab=OAB}
C {lab_pin.sym} 1580 1430 0 1 {name=l95 lab=NB}
C {lab_pin.sym} 1580 1400 0 1 {name=l96 lab=VSS}
T {MS7: NAND (OAB, QI, EN)} 1670 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=MS8 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l97 lab=NB}
C {lab_pin.sym} -20 1660 0 0 {name=l98 lab=QI}
C {lab_pin.sym} 20 1690 0 1 {name=l99 lab=NC}
C {lab_pin.sym} 20 1660 0 1 {name=l100 lab=VSS}
T {MS8: NAND (OAB, QI, EN)} 110 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1660 0 0 {name=MS9 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1630 0 1 {name=l101 lab=NC}
C {lab_pin.sym} 500 1660 0 0 {name=l102 lab=EN}
C {lab_pin.sym} 540 1690 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 540 1660 0 1 {name=l104 lab=VSS}
T {MS9: NAND (OAB, QI, EN), wide so as not to slow QBI's fall} 630 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1660 0 0 {name=MS10 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 1 {name=l105 lab=VDDD}
C {lab_pin.sym} 1020 1660 0 0 {name=l106 lab=EN}
C {lab_pin.sym} 1060 1690 0 1 {name=l107 lab=QBI}
C {lab_pin.sym} 1060 1660 0 1 {name=l108 lab=VDDD}
T {MS10: EN = 0 sets QBI} 1150 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1660 0 0 {name=CQB model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1630 0 0 {name=l109 lab=QBI}
C {lab_pin.sym} 1560 1690 0 0 {name=l110 lab=VDDD}
T {CQB: 40 fF; MS6's gate couples QI to VDDD while VDDD rises, and at -40 C that alone set Q = 1} 1670 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1920 0 0 {name=CQI model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1890 0 0 {name=l111 lab=QI}
C {lab_pin.sym} 0 1950 0 0 {name=l112 lab=VSS}
T {CQI: 40 fF, holds QI down while VDDD rises} 110 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1920 0 0 {name=MB1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1890 0 1 {name=l113 lab=VDDD}
C {lab_pin.sym} 500 1920 0 0 {name=l114 lab=QI}
C {lab_pin.sym} 540 1950 0 1 {name=l115 lab=QN}
C {lab_pin.sym} 540 1920 0 1 {name=l116 lab=VDDD}
T {MB1: output buffer} 630 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1920 0 0 {name=MB2 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1890 0 1 {name=l117 lab=QN}
C {lab_pin.sym} 1020 1920 0 0 {name=l118 lab=QI}
C {lab_pin.sym} 1060 1950 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1060 1920 0 1 {name=l120 lab=VSS}
T {MB2: output buffer} 1150 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1920 0 0 {name=MB3 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1890 0 1 {name=l121 lab=VDDD}
C {lab_pin.sym} 1540 1920 0 0 {name=l122 lab=QN}
C {lab_pin.sym} 1580 1950 0 1 {name=l123 lab=Q}
C {lab_pin.sym} 1580 1920 0 1 {name=l124 lab=VDDD}
T {MB3: output driver} 1670 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2180 0 0 {name=MB4 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2150 0 1 {name=l125 lab=Q}
C {lab_pin.sym} -20 2180 0 0 {name=l126 lab=QN}
C {lab_pin.sym} 20 2210 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 20 2180 0 1 {name=l128 lab=VSS}
T {MB4: output driver} 110 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 2180 0 0 {name=CW_T model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 2150 0 0 {name=l129 lab=T}
C {lab_pin.sym} 520 2210 0 0 {name=l130 lab=VSS}
T {CW_T: wire} 630 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 2180 0 0 {name=CW_OA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 2150 0 0 {name=l131 lab=OA}
C {lab_pin.sym} 1040 2210 0 0 {name=l132 lab=VSS}
T {CW_OA: wire} 1150 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 2180 0 0 {name=CW_OB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 2150 0 0 {name=l133 lab=OB}
C {lab_pin.sym} 1560 2210 0 0 {name=l134 lab=VSS}
T {CW_OB: wire} 1670 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2440 0 0 {name=CW_XA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2410 0 0 {name=l135 lab=XA}
C {lab_pin.sym} 0 2470 0 0 {name=l136 lab=VSS}
T {CW_XA: wire} 110 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 2440 0 0 {name=CW_XB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 2410 0 0 {name=l137 lab=XB}
C {lab_pin.sym} 520 2470 0 0 {name=l138 lab=VSS}
T {CW_XB: wire} 630 2400 0 0 0.2 0.2 {}
