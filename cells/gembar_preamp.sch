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
T {gembar_preamp: resistively loaded hv PMOS pair ahead of the StrongARM latch of the trim comparator} -700 -330 0 0 0.25 0.25 {}
T {INP = VOUT behind the RC filter, INN = VREFT. OUTP rises when INP > INN. Gain = (gm/ID)(ID R) = 21 x 0.43 V, 9.0 simulated at tt.} -700 -300 0 0 0.25 0.25 {}
T {Tail = 5 x IBIAS (about 10 uA); tail x load resistance is below 1.0 V at every corner, so a fully} -700 -270 0 0 0.25 0.25 {}
T {steered pair cannot lift an output above 1.0 V and the thin-oxide latch never sees more than VDDD.} -700 -240 0 0 0.25 0.25 {}
T {EN = 0 (VDDD logic level): both supply switches open, tail and outputs held at VSS, no static current.} -700 -210 0 0 0.25 0.25 {}
T {Pair offset by Pelgrom, hv PMOS delvto 4.5 mV um: 200 um2 a device gives 0.45 mV sigma for the pair.} -700 -180 0 0 0.25 0.25 {}
T {Pair bulk on the tail: off, the well sits at VSS with the tail and VOUT sees no VDD (-92 dB at 10 MHz, on: -81 dB);} -700 -150 0 0 0.25 0.25 {}
T {input capacitance 0.40 pF on. The cost is the EN kick: the gate charge swings by about 0.8 pC, VOUT moves 27 mV} -700 -120 0 0 0.25 0.25 {}
T {on 30 pF and recovers with the filter (1.1 mV after 5 us, 0.04 mV after 10 us): wait 10 us after EN before deciding.} -700 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MI1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDDD}
T {MI1: EN inverter on VDDD, minimum-size logic} 110 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MI2 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 500 100 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 540 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 100 0 1 {name=l8 lab=VSS}
T {MI2: EN inverter pull-down} 630 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 100 0 0 {name=ML1 l=0.5e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l9 lab=ENBH}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 1060 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1060 100 0 1 {name=l12 lab=VSS}
T {ML1: level-shift pull-down, wide: wins over ML3 with only 1.08 V of gate drive at -40 C} 1150 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 100 0 0 {name=ML2 l=0.5e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 70 0 1 {name=l13 lab=ENH}
C {lab_pin.sym} 1540 100 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 1580 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1580 100 0 1 {name=l16 lab=VSS}
T {ML2: matches ML1} 1670 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=ML3 l=2e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=ENH}
C {lab_pin.sym} 20 390 0 1 {name=l19 lab=ENBH}
C {lab_pin.sym} 20 360 0 1 {name=l20 lab=VDD}
T {ML3: cross-coupled pull-up, long and narrow so that ML1 overpowers it} 110 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 360 0 0 {name=ML4 l=2e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 500 360 0 0 {name=l22 lab=ENBH}
C {lab_pin.sym} 540 390 0 1 {name=l23 lab=ENH}
C {lab_pin.sym} 540 360 0 1 {name=l24 lab=VDD}
T {ML4: matches ML3; ENBH = VDD when EN = 0, 0 V when EN = 1} 630 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 360 0 0 {name=MSB l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1020 360 0 0 {name=l26 lab=ENBH}
C {lab_pin.sym} 1060 390 0 1 {name=l27 lab=SB}
C {lab_pin.sym} 1060 360 0 1 {name=l28 lab=VDD}
T {MSB: EN switch in series with the IBIAS diode: no current when EN = 0} 1150 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 360 0 0 {name=MB l=8e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 1 {name=l29 lab=SB}
C {lab_pin.sym} 1540 360 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 1580 390 0 1 {name=l31 lab=IBIAS}
C {lab_pin.sym} 1580 360 0 1 {name=l32 lab=VDD}
T {MB: IBIAS diode, 2 uA; long L for a strong-inversion mirror, about 0.35 V overdrive} 1670 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 620 0 0 {name=MST l=0.5e-6 w=10e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 620 0 0 {name=l34 lab=ENBH}
C {lab_pin.sym} 20 650 0 1 {name=l35 lab=ST}
C {lab_pin.sym} 20 620 0 1 {name=l36 lab=VDD}
T {MST: tail switch, 5 x MSB so that both switches drop the same few mV} 110 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 620 0 0 {name=MT[4:0] l=8e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 590 0 1 {name=l37 lab=ST}
C {lab_pin.sym} 500 620 0 0 {name=l38 lab=IBIAS}
C {lab_pin.sym} 540 650 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 540 620 0 1 {name=l40 lab=VDD}
T {MT[4:0]: tail, five units of MB: 10 uA} 630 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 620 0 0 {name=MTC l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 590 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 1020 620 0 0 {name=l42 lab=ENBH}
C {lab_pin.sym} 1060 650 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1060 620 0 1 {name=l44 lab=VSS}
T {MTC: holds the tail at VSS when off: VDD cannot couple into INP through the pair} 1150 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 620 0 0 {name=MP l=1e-6 w=200e-6 ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 590 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} 1540 620 0 0 {name=l46 lab=INP}
C {lab_pin.sym} 1580 650 0 1 {name=l47 lab=OUTN}
C {lab_pin.sym} 1580 620 0 1 {name=l48 lab=TAIL}
T {MP: input pair, bulk on the tail (own well); 200 um2 for 0.45 mV pair sigma, weak inversion at 5 uA, gm/ID about 21} 1670 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MN l=1e-6 w=200e-6 ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} -20 880 0 0 {name=l50 lab=INN}
C {lab_pin.sym} 20 910 0 1 {name=l51 lab=OUTP}
C {lab_pin.sym} 20 880 0 1 {name=l52 lab=TAIL}
T {MN: matches MP, separate instance} 110 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 880 0 0 {name=RLP w=1e-6 l=330e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 850 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 520 910 0 0 {name=l54 lab=VSS}
T {RLP: load, about 85 kOhm: 10 uA x R = 0.85 V at tt; steered output with kickback 0.94 V at tt, 0.99 V at slow_cold; w = 1 um for 0.16 % ratio sigma} 630 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 880 0 0 {name=RLN w=1e-6 l=330e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 850 0 0 {name=l55 lab=OUTN}
C {lab_pin.sym} 1040 910 0 0 {name=l56 lab=VSS}
T {RLN: matches RLP} 1150 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 880 0 0 {name=CFP model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 850 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 1560 910 0 0 {name=l58 lab=VSS}
T {CFP: 1.0 pF: holds the latch's clock kickback at OUTP to about 20 mV; RC = 85 ns, settled long before the next decision} 1670 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1140 0 0 {name=CFN model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1110 0 0 {name=l59 lab=OUTN}
C {lab_pin.sym} 0 1170 0 0 {name=l60 lab=VSS}
T {CFN: matches CFP} 110 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1140 0 0 {name=MCP l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1110 0 1 {name=l61 lab=OUTP}
C {lab_pin.sym} 500 1140 0 0 {name=l62 lab=ENBH}
C {lab_pin.sym} 540 1170 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 540 1140 0 1 {name=l64 lab=VSS}
T {MCP: holds OUTP at VSS when off} 630 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1140 0 0 {name=MCN l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1110 0 1 {name=l65 lab=OUTN}
C {lab_pin.sym} 1020 1140 0 0 {name=l66 lab=ENBH}
C {lab_pin.sym} 1060 1170 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1060 1140 0 1 {name=l68 lab=VSS}
T {MCN: holds OUTN at VSS when off} 1150 1100 0 0 0.2 0.2 {}
