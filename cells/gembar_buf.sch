v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VPS}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=INP}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=INN}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=OUT}
C {iopin.sym} 0 -150 0 0 {name=p6 lab=IBIAS}
T {bias and its filter} 100 -120 0 0 0.3 0.3 {}
T {why: bias unit W=8u L=4u: 2 uA at Vgs 0.58-0.80 V, Vdsat 0.15-0.20 V} 100 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 0 0 0 {name=MB l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 100 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 140 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=VSS}
T {why: 5 x 104 kOhm rppd with CF 2.5 pF: the copies' gates see IBIAS through a pole near 120 kHz;} 300 -90 0 0 0.2 0.2 {}
T {IBUF carries VPS ripple at 0.3-3 MHz, which the tail and the cascode bias would turn into a differential error} 300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RF1 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=rf1}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RF2 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=rf1}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=rf2}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RF3 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=rf2}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=rf3}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=RF4 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=rf3}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=rf4}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RF5 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=rf4}
C {lab_pin.sym} 720 30 0 0 {name=l14 lab=BF}
C {sg13g2_pr/cap_cmim.sym} 820 0 0 0 {name=CF model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l15 lab=BF}
C {lab_pin.sym} 820 30 0 0 {name=l16 lab=VSS}
T {input stage} 100 130 0 0 0.3 0.3 {}
T {why: tail = 2 units of MB (4 uA, 2 uA a side) plus MTD, a quarter unit that carries the 0.5 uA of MD} 100 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 240 0 0 {name=MT[1:0] l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 210 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 100 240 0 0 {name=l18 lab=BF}
C {lab_pin.sym} 140 270 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 140 240 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 240 0 0 {name=MTD l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 300 240 0 0 {name=l22 lab=BF}
C {lab_pin.sym} 340 270 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 340 240 0 1 {name=l24 lab=VSS}
T {why: input pair W=40u L=12u (480 um2): Pelgrom 7 mV um / sqrt(480) x sqrt(2) = 0.45 mV sigma;} 100 320 0 0 0.2 0.2 {}
T {moderate inversion at 2 uA (gm/Id about 13), Vgs 0.68-0.86 V, leaves 0.24 V on the tail at slow_cold (INF = VBG); body on VSS} 100 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 420 0 0 {name=M1 l=12u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 390 0 0 {name=l25 lab=X1}
C {lab_pin.sym} 100 420 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 140 450 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 140 420 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 420 0 0 {name=M2 l=12u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 390 0 0 {name=l29 lab=X2}
C {lab_pin.sym} 300 420 0 0 {name=l30 lab=INF}
C {lab_pin.sym} 340 450 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 340 420 0 1 {name=l32 lab=VSS}
T {why: NMOS cascodes W=10u L=1u, weak inversion at 2 uA; their sources X1, X2 are low-impedance nodes that follow VSS, not VPS} 100 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 580 0 0 {name=MC1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 550 0 0 {name=l33 lab=ND}
C {lab_pin.sym} 100 580 0 0 {name=l34 lab=VCN}
C {lab_pin.sym} 140 610 0 0 {name=l35 lab=X1}
C {lab_pin.sym} 140 580 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 580 0 0 {name=MC2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l37 lab=N1}
C {lab_pin.sym} 300 580 0 0 {name=l38 lab=VCN}
C {lab_pin.sym} 340 610 0 0 {name=l39 lab=X2}
C {lab_pin.sym} 340 580 0 1 {name=l40 lab=VSS}
T {why: mirror W=12u L=12u (144 um2): strong inversion (gm3/gm1 about 0.38), so its 4.5 mV um card referred to the input} 100 660 0 0 0.2 0.2 {}
T {is 0.53 mV x gm3/gm1 = 0.2 mV sigma; total about 0.5 mV} 100 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 760 0 0 {name=M3 l=12u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 140 730 0 0 {name=l41 lab=VPS}
C {lab_pin.sym} 100 760 0 0 {name=l42 lab=ND}
C {lab_pin.sym} 140 790 0 0 {name=l43 lab=ND}
C {lab_pin.sym} 140 760 0 1 {name=l44 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 760 0 0 {name=M4 l=12u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 730 0 0 {name=l45 lab=VPS}
C {lab_pin.sym} 300 760 0 0 {name=l46 lab=ND}
C {lab_pin.sym} 340 790 0 0 {name=l47 lab=N1}
C {lab_pin.sym} 340 760 0 1 {name=l48 lab=VPS}
T {cascode bias} 600 130 0 0 0.3 0.3 {}
T {why: quarter units of MB, 0.5 uA each: MBC into the PMOS diode MPD, MPB copies it into MD} 600 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 240 0 0 {name=MBC l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 210 0 0 {name=l49 lab=PD}
C {lab_pin.sym} 600 240 0 0 {name=l50 lab=BF}
C {lab_pin.sym} 640 270 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 640 240 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 240 0 0 {name=MPD l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 210 0 0 {name=l53 lab=VPS}
C {lab_pin.sym} 800 240 0 0 {name=l54 lab=PD}
C {lab_pin.sym} 840 270 0 0 {name=l55 lab=PD}
C {lab_pin.sym} 840 240 0 1 {name=l56 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 240 0 0 {name=MPB l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 210 0 0 {name=l57 lab=VPS}
C {lab_pin.sym} 1000 240 0 0 {name=l58 lab=PD}
C {lab_pin.sym} 1040 270 0 0 {name=l59 lab=VCN}
C {lab_pin.sym} 1040 240 0 1 {name=l60 lab=VPS}
T {why: MD W=1u L=20u with its source on TAIL: VCN = TAIL + Vgs(MD), about 0.3 V above the cascodes' Vgs, gives M1 and M2} 600 320 0 0 0.2 0.2 {}
T {0.29-0.48 V of Vds over corners and leaves the cascodes 0.4 V or more with VPS at 2.2 V; VCN follows VSS, never VPS} 600 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 420 0 0 {name=MD l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 390 0 0 {name=l61 lab=VCN}
C {lab_pin.sym} 600 420 0 0 {name=l62 lab=VCN}
C {lab_pin.sym} 640 450 0 0 {name=l63 lab=TAIL}
C {lab_pin.sym} 640 420 0 1 {name=l64 lab=VSS}
T {output stage} 1100 130 0 0 0.3 0.3 {}
T {why: W/L 20u/5u = 4 x the mirror's W/L for 4 x its current: equal Vsg, so N1 sits at ND and the systematic offset is a few uV;} 1100 500 0 0 0.2 0.2 {}
T {L=5u keeps its gate load on N1 small; gm6 34-46 uS} 1100 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 600 0 0 {name=M6 l=5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 570 0 0 {name=l65 lab=VPS}
C {lab_pin.sym} 1100 600 0 0 {name=l66 lab=N1}
C {lab_pin.sym} 1140 630 0 0 {name=l67 lab=OUT}
C {lab_pin.sym} 1140 600 0 1 {name=l68 lab=VPS}
T {why: sink = 4 units of MB = 8 uA; sets gm6 and the slew into CC} 1100 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 740 0 0 {name=M7[3:0] l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 710 0 0 {name=l69 lab=OUT}
C {lab_pin.sym} 1100 740 0 0 {name=l70 lab=BF}
C {lab_pin.sym} 1140 770 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1140 740 0 1 {name=l72 lab=VSS}
T {compensation} 1100 840 0 0 0.3 0.3 {}
T {why: CC 58u x 58u cap_cmim = 5.05 pF from OUT to X2, the low-impedance source of MC2 (indirect, cascode compensation): its current} 1100 870 0 0 0.2 0.2 {}
T {reaches N1 through MC2, so N1 stays referenced to VPS through Cgs of M6 and M6 keeps its current when VPS moves. A Miller capacitor on N1} 1100 890 0 0 0.2 0.2 {}
T {made N1 follow OUT above the loop's unity gain, so VPS ripple drove M6 into OUT (VPS rejection about -6 dB there). RZ = 2 x 17.5 kOhm rppd adds a zero near 0.9 MHz} 1100 910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 990 0 0 {name=RZ1 w=1e-6 l=67.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 960 0 0 {name=l73 lab=X2}
C {lab_pin.sym} 1120 1020 0 0 {name=l74 lab=NZ}
C {sg13g2_pr/rppd.sym} 1220 990 0 0 {name=RZ2 w=1e-6 l=67.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 960 0 0 {name=l75 lab=NZ}
C {lab_pin.sym} 1220 1020 0 0 {name=l76 lab=NC}
C {sg13g2_pr/cap_cmim.sym} 1340 990 0 0 {name=CC model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1340 960 0 0 {name=l77 lab=NC}
C {lab_pin.sym} 1340 1020 0 0 {name=l78 lab=OUT}
T {bottom plate (MINUS) on the low-impedance OUT} 1100 1060 0 0 0.2 0.2 {}
T {estimated wire loads} 100 880 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 120 960 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 120 930 0 0 {name=l79 lab=N1}
C {lab_pin.sym} 120 990 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 220 960 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l81 lab=ND}
C {lab_pin.sym} 220 990 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 960 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l83 lab=X1}
C {lab_pin.sym} 320 990 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 960 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l85 lab=X2}
C {lab_pin.sym} 420 990 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 960 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 930 0 0 {name=l87 lab=TAIL}
C {lab_pin.sym} 520 990 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 620 960 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l89 lab=VCN}
C {lab_pin.sym} 620 990 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 960 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 720 930 0 0 {name=l91 lab=BF}
C {lab_pin.sym} 720 990 0 0 {name=l92 lab=VSS}
T {input filter} 1500 130 0 0 0.3 0.3 {}
T {why: 2 x 52 kOhm rppd (w=1u l=200u) and 2 x 5.05 pF cap_cmim: a pole near 150 kHz ahead of M2. The indirect compensation passes} 1500 160 0 0 0.2 0.2 {}
T {VBG to OUT at unity up to about 2 MHz, and the core's own VPS ripple on VBG (about -31 dB at 0.3-1 MHz) would set the rejection there;} 1500 180 0 0 0.2 0.2 {}
T {tau 1.1 us keeps the trim step settled within 16 us; no DC current flows, so no offset} 1500 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 300 0 0 {name=RI1 w=1e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 270 0 0 {name=l93 lab=INP}
C {lab_pin.sym} 1520 330 0 0 {name=l94 lab=RI}
C {sg13g2_pr/rppd.sym} 1620 300 0 0 {name=RI2 w=1e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 270 0 0 {name=l95 lab=RI}
C {lab_pin.sym} 1620 330 0 0 {name=l96 lab=INF}
C {sg13g2_pr/cap_cmim.sym} 1740 300 0 0 {name=CI1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1740 270 0 0 {name=l97 lab=INF}
C {lab_pin.sym} 1740 330 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1840 300 0 0 {name=CI2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1840 270 0 0 {name=l99 lab=INF}
C {lab_pin.sym} 1840 330 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 820 960 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l101 lab=INF}
C {lab_pin.sym} 820 990 0 0 {name=l102 lab=VSS}
