v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 140 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -700 180 0 0 {name=p3 lab=VSS}
C {iopin.sym} -700 220 0 0 {name=p4 lab=INP}
C {iopin.sym} -700 260 0 0 {name=p5 lab=INN}
C {iopin.sym} -700 300 0 0 {name=p6 lab=OUTP}
C {iopin.sym} -700 340 0 0 {name=p7 lab=OUTN}
C {iopin.sym} -700 380 0 0 {name=p8 lab=EN}
C {iopin.sym} -700 420 0 0 {name=p9 lab=IBIAS}
T {gembar_preamp: hv PMOS pair with rppd loads ahead of the StrongARM latch; OUTP rises when INP > INN} -700 -180 0 0 0.25 0.25 {}
T {The tail is PTAT (5 x ICMP), so tail x RL, 0.86 V at 27 C, passes 1.1 V at 125 C.} -700 -150 0 0 0.25 0.25 {}
T {The clamp MCLP/MCLN limits a steered output to (tail x RL + clamp drop) / 2, under 1.0 V, and draws nothing near balance.} -700 -120 0 0 0.25 0.25 {}
T {EN = 0: both supply switches open, tail and outputs held at VSS, so VDD cannot reach VOUT through the pair.} -700 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MI1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDDD}
T {MI1: EN inverter} 110 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MI2 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 500 100 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 540 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 100 0 1 {name=l8 lab=VSS}
T {MI2: EN inverter} 630 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 100 0 0 {name=ML1 l=0.5e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l9 lab=ENBH}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 1060 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1060 100 0 1 {name=l12 lab=VSS}
T {ML1: wide: overpowers ML3 with 1.08 V of gate drive at -40 C} 1150 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 100 0 0 {name=ML2 l=0.5e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 70 0 1 {name=l13 lab=ENH}
C {lab_pin.sym} 1540 100 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 1580 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1580 100 0 1 {name=l16 lab=VSS}
T {ML2: level shifter} 1670 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=ML3 l=2e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=ENH}
C {lab_pin.sym} 20 390 0 1 {name=l19 lab=ENBH}
C {lab_pin.sym} 20 360 0 1 {name=l20 lab=VDD}
T {ML3: level shifter, weak} 110 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 360 0 0 {name=ML4 l=2e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 500 360 0 0 {name=l22 lab=ENBH}
C {lab_pin.sym} 540 390 0 1 {name=l23 lab=ENH}
C {lab_pin.sym} 540 360 0 1 {name=l24 lab=VDD}
T {ML4: level shifter, weak} 630 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 360 0 0 {name=MLU l=50e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1020 360 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1060 390 0 1 {name=l27 lab=ENBH}
C {lab_pin.sym} 1060 360 0 1 {name=l28 lab=VDD}
T {MLU: 0.6 uA while on; without VDDD nothing else holds ENBH, and the level shifter used to settle with the comparator on} 1150 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 360 0 0 {name=MSB l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1540 360 0 0 {name=l30 lab=ENBH}
C {lab_pin.sym} 1580 390 0 1 {name=l31 lab=SB}
C {lab_pin.sym} 1580 360 0 1 {name=l32 lab=VDD}
T {MSB: bias switch} 1670 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 620 0 0 {name=MB l=8e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l33 lab=SB}
C {lab_pin.sym} -20 620 0 0 {name=l34 lab=IBIAS}
C {lab_pin.sym} 20 650 0 1 {name=l35 lab=IBIAS}
C {lab_pin.sym} 20 620 0 1 {name=l36 lab=VDD}
T {MB: IBIAS diode} 110 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 620 0 0 {name=MST l=0.5e-6 w=10e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 590 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 500 620 0 0 {name=l38 lab=ENBH}
C {lab_pin.sym} 540 650 0 1 {name=l39 lab=ST}
C {lab_pin.sym} 540 620 0 1 {name=l40 lab=VDD}
T {MST: tail switch, 5 x MSB} 630 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 620 0 0 {name=MT[4:0] l=8e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 590 0 1 {name=l41 lab=ST}
C {lab_pin.sym} 1020 620 0 0 {name=l42 lab=IBIAS}
C {lab_pin.sym} 1060 650 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 1060 620 0 1 {name=l44 lab=VDD}
T {MT[4:0]: tail, 5 x MB} 1150 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 620 0 0 {name=MTC l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 590 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} 1540 620 0 0 {name=l46 lab=ENBH}
C {lab_pin.sym} 1580 650 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1580 620 0 1 {name=l48 lab=VSS}
T {MTC: tail to VSS when off} 1670 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MP l=1e-6 w=400e-6 ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} -20 880 0 0 {name=l50 lab=INP}
C {lab_pin.sym} 20 910 0 1 {name=l51 lab=OUTN}
C {lab_pin.sym} 20 880 0 1 {name=l52 lab=TAIL}
T {MP: input pair, own well on the tail; 400 um2 for the pair's offset} 110 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 880 0 0 {name=MN l=1e-6 w=400e-6 ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} 500 880 0 0 {name=l54 lab=INN}
C {lab_pin.sym} 540 910 0 1 {name=l55 lab=OUTP}
C {lab_pin.sym} 540 880 0 1 {name=l56 lab=TAIL}
T {MN: input pair} 630 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 880 0 0 {name=RLP w=1e-6 l=330e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 850 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 1040 910 0 0 {name=l58 lab=VSS}
T {RLP: load} 1150 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 880 0 0 {name=RLN w=1e-6 l=330e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 850 0 0 {name=l59 lab=OUTN}
C {lab_pin.sym} 1560 910 0 0 {name=l60 lab=VSS}
T {RLN: load} 1670 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1140 0 0 {name=CFP model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1110 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 0 1170 0 0 {name=l62 lab=VSS}
T {CFP: 2.0 pF: absorbs the latch's kickback and the tail's charge when INN steps} 110 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1140 0 0 {name=CFN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1110 0 0 {name=l63 lab=OUTN}
C {lab_pin.sym} 520 1170 0 0 {name=l64 lab=VSS}
T {CFN: 2.0 pF} 630 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1140 0 0 {name=MCLP l=0.5e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1110 0 1 {name=l65 lab=OUTP}
C {lab_pin.sym} 1020 1140 0 0 {name=l66 lab=OUTP}
C {lab_pin.sym} 1060 1170 0 1 {name=l67 lab=OUTN}
C {lab_pin.sym} 1060 1140 0 1 {name=l68 lab=VSS}
T {MCLP: clamp; lv is safe, no terminal pair sees more than 1.0 V} 1150 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1140 0 0 {name=MCLN l=0.5e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1110 0 1 {name=l69 lab=OUTN}
C {lab_pin.sym} 1540 1140 0 0 {name=l70 lab=OUTN}
C {lab_pin.sym} 1580 1170 0 1 {name=l71 lab=OUTP}
C {lab_pin.sym} 1580 1140 0 1 {name=l72 lab=VSS}
T {MCLN: clamp} 1670 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MCP l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l73 lab=OUTP}
C {lab_pin.sym} -20 1400 0 0 {name=l74 lab=ENBH}
C {lab_pin.sym} 20 1430 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l76 lab=VSS}
T {MCP: OUTP to VSS when off} 110 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1400 0 0 {name=MCN l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l77 lab=OUTN}
C {lab_pin.sym} 500 1400 0 0 {name=l78 lab=ENBH}
C {lab_pin.sym} 540 1430 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 540 1400 0 1 {name=l80 lab=VSS}
T {MCN: OUTN to VSS when off} 630 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1400 0 0 {name=CW_TAIL model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1040 1370 0 0 {name=l81 lab=TAIL}
C {lab_pin.sym} 1040 1430 0 0 {name=l82 lab=VSS}
T {CW_TAIL: wire} 1150 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1400 0 0 {name=CW_OUTP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1560 1370 0 0 {name=l83 lab=OUTP}
C {lab_pin.sym} 1560 1430 0 0 {name=l84 lab=VSS}
T {CW_OUTP: wire to the latch} 1670 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1660 0 0 {name=CW_OUTN model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 1630 0 0 {name=l85 lab=OUTN}
C {lab_pin.sym} 0 1690 0 0 {name=l86 lab=VSS}
T {CW_OUTN: wire to the latch} 110 1620 0 0 0.2 0.2 {}
