v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gembar_prereg: preregulated pseudo-supply VPS (2.3 V) from VDD, PTAT bias I0 = V_T ln2 / R2 = 2 uA.} 0 -700 0 0 0.3 0.3 {}
T {PTAT loop (QA 4 units, QB 8 units, R2) runs from VPS; its mirror line VGP is set by the stack MPR + RS + QD,} 0 -665 0 0 0.3 0.3 {}
T {so VPS = VSG(MPR) + I_R RS + V_BE(QD): the loop compares that stack current with V_T ln2 / R2 and the error} 0 -630 0 0 0.3 0.3 {}
T {node XA drives the pass mirror (MPPD:MPPASS = 1:50) through MNC + RDEG. RZ + CC on XA compensate the loop.} 0 -595 0 0 0.3 0.3 {}
T {Start-up: K is lifted by CK (the VDD ramp) and by MPK1-3 (while VPS is absent); MS then lifts XA (pass on). The I0 copy MKD pulls K to VSS once I0 is up: MS off, < 1 nA left.} 0 -560 0 0 0.3 0.3 {}
C {iopin.sym} 0 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} 150 -480 0 0 {name=p2 lab=VSS}
C {iopin.sym} 300 -480 0 0 {name=p3 lab=VPS}
C {iopin.sym} 450 -480 0 0 {name=p4 lab=IBUF}
C {iopin.sym} 600 -480 0 0 {name=p5 lab=ICMP}
C {iopin.sym} 750 -480 0 0 {name=p6 lab=XA}
C {iopin.sym} 900 -480 0 0 {name=p7 lab=XAG}
T {IBUF sources 2 uA (pin 0.5-1.3 V); ICMP sinks 2 uA (pin 1.0 V to VDD-0.6 V, or floating to VSS when the preamplifier is off)} 0 -440 0 0 0.2 0.2 {}
T {XA: error node, XAG: gate of MNC. The macro ties XA to XAG (one net); the loop bench puts its return-ratio probe between them.} 0 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPPD l=2u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=PG}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {why: pass mirror input, I_e = I_pass/50 (0.25-0.75 uA); PG tracks VDD, so the pass is a current source to VDD ripple} -40 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -300 0 0 {name=MPPASS l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -270 0 0 {name=l5 lab=VPS}
C {lab_pin.sym} 140 -300 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 180 -330 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l8 lab=VDD}
T {why: pass, 50 x MPPD (w 40u against 0.8u); 12-37 uA with V_SD >= 0.5 V at slow_cold} 120 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -300 0 0 {name=MNC l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -330 0 0 {name=l9 lab=PG}
C {lab_pin.sym} 300 -300 0 0 {name=l10 lab=XAG}
C {lab_pin.sym} 340 -270 0 0 {name=l11 lab=SC}
C {lab_pin.sym} 340 -300 0 0 {name=l12 lab=VSS}
T {why: error node to pass control current; long device. Gate on pin XAG: the macro ties it to XA, the loop bench breaks the loop here} 280 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 480 -300 0 0 {name=RDEG1 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -330 0 0 {name=l13 lab=SC}
C {lab_pin.sym} 480 -270 0 0 {name=l14 lab=RDEG_1}
T {why: degeneration ~0.73 MOhm: Gm2 = 50/RDEG ~ 68 uS (bounded loop gain), lifts XA to ~1.2 V} 440 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 640 -300 0 0 {name=RDEG2 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -330 0 0 {name=l15 lab=RDEG_1}
C {lab_pin.sym} 640 -270 0 0 {name=l16 lab=RDEG_2}
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=RDEG3 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -330 0 0 {name=l17 lab=RDEG_2}
C {lab_pin.sym} 800 -270 0 0 {name=l18 lab=RDEG_3}
C {sg13g2_pr/rppd.sym} 960 -300 0 0 {name=RDEG4 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -330 0 0 {name=l19 lab=RDEG_3}
C {lab_pin.sym} 960 -270 0 0 {name=l20 lab=RDEG_4}
C {sg13g2_pr/rppd.sym} 1120 -300 0 0 {name=RDEG5 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -330 0 0 {name=l21 lab=RDEG_4}
C {lab_pin.sym} 1120 -270 0 0 {name=l22 lab=RDEG_5}
C {sg13g2_pr/rppd.sym} 1280 -300 0 0 {name=RDEG6 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -330 0 0 {name=l23 lab=RDEG_5}
C {lab_pin.sym} 1280 -270 0 0 {name=l24 lab=RDEG_6}
C {sg13g2_pr/rppd.sym} 1440 -300 0 0 {name=RDEG7 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -330 0 0 {name=l25 lab=RDEG_6}
C {lab_pin.sym} 1440 -270 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 -300 0 0 {name=RZ1 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -330 0 0 {name=l27 lab=XA}
C {lab_pin.sym} 1600 -270 0 0 {name=l28 lab=RZ_1}
T {why: compensation zero 1/(2 pi RZ CC) near the VPS pole} 1560 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1760 -300 0 0 {name=RZ2 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -330 0 0 {name=l29 lab=RZ_1}
C {lab_pin.sym} 1760 -270 0 0 {name=l30 lab=XZ}
C {sg13g2_pr/cap_cmim.sym} 1920 -300 0 0 {name=CC model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 0 {name=l31 lab=XZ}
C {lab_pin.sym} 1920 -270 0 0 {name=l32 lab=VSS}
T {why: dominant pole on XA, 2 pF} 1880 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 2080 -300 0 0 {name=CVPS model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -330 0 0 {name=l33 lab=VPS}
C {lab_pin.sym} 2080 -270 0 0 {name=l34 lab=VSS}
T {why: VPS decoupling 5.05 pF (>= 5 pF), rejection at 10 MHz} 2040 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 2240 -300 0 0 {name=CK model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 -330 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 2240 -270 0 0 {name=l36 lab=K}
T {why: start-up: K follows the VDD ramp (0.29 pF against ~15 fF on K) while I0 is absent} 2200 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -300 0 0 {name=MS l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 2380 -300 0 0 {name=l38 lab=K}
C {lab_pin.sym} 2420 -270 0 0 {name=l39 lab=XA}
C {lab_pin.sym} 2420 -300 0 0 {name=l40 lab=VSS}
T {why: start-up: follower lifts XA (pass on) while K is high; off with K at VSS (V_GS < 0)} 2360 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MPK1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l41 lab=KP}
C {lab_pin.sym} -20 -100 0 0 {name=l42 lab=KP}
C {lab_pin.sym} 20 -130 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l44 lab=VDD}
T {why: static start-up pull-up on K: three hv PMOS from VDD, on only while VDD - VPS > ~2.4 V (VPS absent)} -40 -50 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -100 0 0 {name=MPK2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -70 0 0 {name=l45 lab=KQ}
C {lab_pin.sym} 140 -100 0 0 {name=l46 lab=KQ}
C {lab_pin.sym} 180 -130 0 0 {name=l47 lab=KP}
C {lab_pin.sym} 180 -100 0 0 {name=l48 lab=VDD}
T {why: second diode of the pull-up: with VPS up, < 0.3 nA at fast_hot} 120 -50 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -100 0 0 {name=MPK3 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -70 0 0 {name=l49 lab=K}
C {lab_pin.sym} 300 -100 0 0 {name=l50 lab=VPS}
C {lab_pin.sym} 340 -130 0 0 {name=l51 lab=KQ}
C {lab_pin.sym} 340 -100 0 0 {name=l52 lab=VDD}
T {why: gated by VPS; gives the DC solution its only stable state} 280 -50 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -100 0 0 {name=MKD l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -130 0 0 {name=l53 lab=K}
C {lab_pin.sym} 460 -100 0 0 {name=l54 lab=NG}
C {lab_pin.sym} 500 -70 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 500 -100 0 0 {name=l56 lab=VSS}
T {why: I0 copy (1/4 of MND, 0.12 uA) discharges K: beats the ramp's coupling (0.1 uA at 10 us) once I0 passes ~half; no current once K = 0} 440 -50 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MPR l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l57 lab=VGP}
C {lab_pin.sym} -20 100 0 0 {name=l58 lab=VGP}
C {lab_pin.sym} 20 70 0 0 {name=l59 lab=VPS}
C {lab_pin.sym} 20 100 0 0 {name=l60 lab=VPS}
T {why: mirror unit, 0.5 uA; its VSG is part of the VPS reference} -40 150 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 160 100 0 0 {name=RS1 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 70 0 0 {name=l61 lab=VGP}
C {lab_pin.sym} 160 130 0 0 {name=l62 lab=RS_1}
T {why: RS1 sets VCP = VGP - 0.36 V: the mirror units get V_SD ~ 0.3 V} 120 150 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 320 100 0 0 {name=RS2 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 70 0 0 {name=l63 lab=RS_1}
C {lab_pin.sym} 320 130 0 0 {name=l64 lab=RS_2}
C {sg13g2_pr/rppd.sym} 480 100 0 0 {name=RS3 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 70 0 0 {name=l65 lab=RS_2}
C {lab_pin.sym} 480 130 0 0 {name=l66 lab=RS_3}
C {sg13g2_pr/rppd.sym} 640 100 0 0 {name=RS4 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 70 0 0 {name=l67 lab=RS_3}
C {lab_pin.sym} 640 130 0 0 {name=l68 lab=RS_4}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=RS5 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 70 0 0 {name=l69 lab=RS_4}
C {lab_pin.sym} 800 130 0 0 {name=l70 lab=RS_5}
C {sg13g2_pr/rppd.sym} 960 100 0 0 {name=RS6 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 70 0 0 {name=l71 lab=RS_5}
C {lab_pin.sym} 960 130 0 0 {name=l72 lab=RS_6}
C {sg13g2_pr/rppd.sym} 1120 100 0 0 {name=RS7 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 70 0 0 {name=l73 lab=RS_6}
C {lab_pin.sym} 1120 130 0 0 {name=l74 lab=VCP}
C {sg13g2_pr/rppd.sym} 1280 100 0 0 {name=RT1 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 70 0 0 {name=l75 lab=VCP}
C {lab_pin.sym} 1280 130 0 0 {name=l76 lab=RT_1}
T {why: RS = RS1 + RS2 ~ 1.46 MOhm: PTAT I_R RS ~ 0.73 V at 0.5 uA cancels the CTAT VSG + V_BE} 1240 150 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1440 100 0 0 {name=RT2 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 70 0 0 {name=l77 lab=RT_1}
C {lab_pin.sym} 1440 130 0 0 {name=l78 lab=RT_2}
C {sg13g2_pr/rppd.sym} 1600 100 0 0 {name=RT3 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 70 0 0 {name=l79 lab=RT_2}
C {lab_pin.sym} 1600 130 0 0 {name=l80 lab=RT_3}
C {sg13g2_pr/rppd.sym} 1760 100 0 0 {name=RT4 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 70 0 0 {name=l81 lab=RT_3}
C {lab_pin.sym} 1760 130 0 0 {name=l82 lab=RT_4}
C {sg13g2_pr/rppd.sym} 1920 100 0 0 {name=RT5 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 70 0 0 {name=l83 lab=RT_4}
C {lab_pin.sym} 1920 130 0 0 {name=l84 lab=RT_5}
C {sg13g2_pr/rppd.sym} 2080 100 0 0 {name=RT6 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 70 0 0 {name=l85 lab=RT_5}
C {lab_pin.sym} 2080 130 0 0 {name=l86 lab=RT_6}
C {sg13g2_pr/rppd.sym} 2240 100 0 0 {name=RT7 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 70 0 0 {name=l87 lab=RT_6}
C {lab_pin.sym} 2240 130 0 0 {name=l88 lab=QDC}
C {sg13g2_pr/npn13G2.sym} 2400 100 0 0 {name=QD model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 70 0 0 {name=l89 lab=QDC}
C {lab_pin.sym} 2380 100 0 0 {name=l90 lab=QDC}
C {lab_pin.sym} 2420 130 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2420 100 0 0 {name=l92 lab=VSS}
T {why: V_BE of the reference stack, V_CE = V_BE} 2360 150 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPA[0] l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l93 lab=PA}
C {lab_pin.sym} -20 300 0 0 {name=l94 lab=VGP}
C {lab_pin.sym} 20 270 0 0 {name=l95 lab=VPS}
C {lab_pin.sym} 20 300 0 0 {name=l96 lab=VPS}
T {why: 4 units = 2 uA into QA} -40 350 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 300 0 0 {name=MPA[1] l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 330 0 0 {name=l97 lab=PA}
C {lab_pin.sym} 140 300 0 0 {name=l98 lab=VGP}
C {lab_pin.sym} 180 270 0 0 {name=l99 lab=VPS}
C {lab_pin.sym} 180 300 0 0 {name=l100 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 300 0 0 {name=MPA[2] l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 330 0 0 {name=l101 lab=PA}
C {lab_pin.sym} 300 300 0 0 {name=l102 lab=VGP}
C {lab_pin.sym} 340 270 0 0 {name=l103 lab=VPS}
C {lab_pin.sym} 340 300 0 0 {name=l104 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 300 0 0 {name=MPA[3] l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 330 0 0 {name=l105 lab=PA}
C {lab_pin.sym} 460 300 0 0 {name=l106 lab=VGP}
C {lab_pin.sym} 500 270 0 0 {name=l107 lab=VPS}
C {lab_pin.sym} 500 300 0 0 {name=l108 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 300 0 0 {name=MPCA l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 330 0 0 {name=l109 lab=XA}
C {lab_pin.sym} 620 300 0 0 {name=l110 lab=VCP}
C {lab_pin.sym} 660 270 0 0 {name=l111 lab=PA}
C {lab_pin.sym} 660 300 0 0 {name=l112 lab=VPS}
T {why: cascode, XA up to ~1.8 V} 600 350 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MPB[0] l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l113 lab=PB}
C {lab_pin.sym} 780 300 0 0 {name=l114 lab=VGP}
C {lab_pin.sym} 820 270 0 0 {name=l115 lab=VPS}
C {lab_pin.sym} 820 300 0 0 {name=l116 lab=VPS}
T {why: 4 units = 2 uA into QB} 760 350 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 300 0 0 {name=MPB[1] l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 330 0 0 {name=l117 lab=PB}
C {lab_pin.sym} 940 300 0 0 {name=l118 lab=VGP}
C {lab_pin.sym} 980 270 0 0 {name=l119 lab=VPS}
C {lab_pin.sym} 980 300 0 0 {name=l120 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 300 0 0 {name=MPB[2] l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 330 0 0 {name=l121 lab=PB}
C {lab_pin.sym} 1100 300 0 0 {name=l122 lab=VGP}
C {lab_pin.sym} 1140 270 0 0 {name=l123 lab=VPS}
C {lab_pin.sym} 1140 300 0 0 {name=l124 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 300 0 0 {name=MPB[3] l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 330 0 0 {name=l125 lab=PB}
C {lab_pin.sym} 1260 300 0 0 {name=l126 lab=VGP}
C {lab_pin.sym} 1300 270 0 0 {name=l127 lab=VPS}
C {lab_pin.sym} 1300 300 0 0 {name=l128 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 300 0 0 {name=MPCB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 330 0 0 {name=l129 lab=XB}
C {lab_pin.sym} 1420 300 0 0 {name=l130 lab=VCP}
C {lab_pin.sym} 1460 270 0 0 {name=l131 lab=PB}
C {lab_pin.sym} 1460 300 0 0 {name=l132 lab=VPS}
T {why: cascode} 1400 350 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MNCB l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l133 lab=XB}
C {lab_pin.sym} -20 500 0 0 {name=l134 lab=XB}
C {lab_pin.sym} 20 530 0 0 {name=l135 lab=VB}
C {lab_pin.sym} 20 500 0 0 {name=l136 lab=VSS}
T {why: diode through the cascode: XB = VB + V_GS, the NMOS cascode line falls with the loop current} -40 550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 500 0 0 {name=MNCA l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 470 0 0 {name=l137 lab=XA}
C {lab_pin.sym} 140 500 0 0 {name=l138 lab=XB}
C {lab_pin.sym} 180 530 0 0 {name=l139 lab=CA}
C {lab_pin.sym} 180 500 0 0 {name=l140 lab=VSS}
T {why: holds V_CE(QA) = V_CE(QB) = V_BE} 120 550 0 0 0.12 0.12 {}
C {sg13g2_pr/npn13G2.sym} 320 500 0 0 {name=QA[0] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 340 470 0 0 {name=l141 lab=CA}
C {lab_pin.sym} 300 500 0 0 {name=l142 lab=VB}
C {lab_pin.sym} 340 530 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 340 500 0 0 {name=l144 lab=VSS}
T {why: QA 4 units, error node XA at its cascode} 280 550 0 0 0.12 0.12 {}
C {sg13g2_pr/npn13G2.sym} 480 500 0 0 {name=QA[1] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 500 470 0 0 {name=l145 lab=CA}
C {lab_pin.sym} 460 500 0 0 {name=l146 lab=VB}
C {lab_pin.sym} 500 530 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 500 500 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 500 0 0 {name=QA[2] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 660 470 0 0 {name=l149 lab=CA}
C {lab_pin.sym} 620 500 0 0 {name=l150 lab=VB}
C {lab_pin.sym} 660 530 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 660 500 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 500 0 0 {name=QA[3] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 820 470 0 0 {name=l153 lab=CA}
C {lab_pin.sym} 780 500 0 0 {name=l154 lab=VB}
C {lab_pin.sym} 820 530 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 820 500 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 700 0 0 {name=QB[0] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 20 670 0 0 {name=l157 lab=VB}
C {lab_pin.sym} -20 700 0 0 {name=l158 lab=VB}
C {lab_pin.sym} 20 730 0 0 {name=l159 lab=EB}
C {lab_pin.sym} 20 700 0 0 {name=l160 lab=VSS}
T {why: QB 8 units, ratio 2} -40 750 0 0 0.12 0.12 {}
C {sg13g2_pr/npn13G2.sym} 160 700 0 0 {name=QB[1] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 180 670 0 0 {name=l161 lab=VB}
C {lab_pin.sym} 140 700 0 0 {name=l162 lab=VB}
C {lab_pin.sym} 180 730 0 0 {name=l163 lab=EB}
C {lab_pin.sym} 180 700 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 700 0 0 {name=QB[2] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 340 670 0 0 {name=l165 lab=VB}
C {lab_pin.sym} 300 700 0 0 {name=l166 lab=VB}
C {lab_pin.sym} 340 730 0 0 {name=l167 lab=EB}
C {lab_pin.sym} 340 700 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 700 0 0 {name=QB[3] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 500 670 0 0 {name=l169 lab=VB}
C {lab_pin.sym} 460 700 0 0 {name=l170 lab=VB}
C {lab_pin.sym} 500 730 0 0 {name=l171 lab=EB}
C {lab_pin.sym} 500 700 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 700 0 0 {name=QB[4] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 660 670 0 0 {name=l173 lab=VB}
C {lab_pin.sym} 620 700 0 0 {name=l174 lab=VB}
C {lab_pin.sym} 660 730 0 0 {name=l175 lab=EB}
C {lab_pin.sym} 660 700 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 700 0 0 {name=QB[5] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 820 670 0 0 {name=l177 lab=VB}
C {lab_pin.sym} 780 700 0 0 {name=l178 lab=VB}
C {lab_pin.sym} 820 730 0 0 {name=l179 lab=EB}
C {lab_pin.sym} 820 700 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 700 0 0 {name=QB[6] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 980 670 0 0 {name=l181 lab=VB}
C {lab_pin.sym} 940 700 0 0 {name=l182 lab=VB}
C {lab_pin.sym} 980 730 0 0 {name=l183 lab=EB}
C {lab_pin.sym} 980 700 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 700 0 0 {name=QB[7] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 670 0 0 {name=l185 lab=VB}
C {lab_pin.sym} 1100 700 0 0 {name=l186 lab=VB}
C {lab_pin.sym} 1140 730 0 0 {name=l187 lab=EB}
C {lab_pin.sym} 1140 700 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/rppd.sym} 1280 700 0 0 {name=R2 w=1e-6 l=35.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 670 0 0 {name=l189 lab=EB}
C {lab_pin.sym} 1280 730 0 0 {name=l190 lab=VSS}
T {why: R2 = V_T ln2 / 2 uA ~ 9 kOhm} 1240 750 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MPIB[0] l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l191 lab=PI}
C {lab_pin.sym} -20 900 0 0 {name=l192 lab=VGP}
C {lab_pin.sym} 20 870 0 0 {name=l193 lab=VPS}
C {lab_pin.sym} 20 900 0 0 {name=l194 lab=VPS}
T {why: IBUF 4 units = 2 uA} -40 950 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 900 0 0 {name=MPIB[1] l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 930 0 0 {name=l195 lab=PI}
C {lab_pin.sym} 140 900 0 0 {name=l196 lab=VGP}
C {lab_pin.sym} 180 870 0 0 {name=l197 lab=VPS}
C {lab_pin.sym} 180 900 0 0 {name=l198 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 900 0 0 {name=MPIB[2] l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 930 0 0 {name=l199 lab=PI}
C {lab_pin.sym} 300 900 0 0 {name=l200 lab=VGP}
C {lab_pin.sym} 340 870 0 0 {name=l201 lab=VPS}
C {lab_pin.sym} 340 900 0 0 {name=l202 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 900 0 0 {name=MPIB[3] l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 930 0 0 {name=l203 lab=PI}
C {lab_pin.sym} 460 900 0 0 {name=l204 lab=VGP}
C {lab_pin.sym} 500 870 0 0 {name=l205 lab=VPS}
C {lab_pin.sym} 500 900 0 0 {name=l206 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 900 0 0 {name=MPCIB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 0 {name=l207 lab=IBUF}
C {lab_pin.sym} 620 900 0 0 {name=l208 lab=VCP}
C {lab_pin.sym} 660 870 0 0 {name=l209 lab=PI}
C {lab_pin.sym} 660 900 0 0 {name=l210 lab=VPS}
T {why: cascode, IBUF pin 0.5-1.3 V} 600 950 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=MPD l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l211 lab=PD}
C {lab_pin.sym} 780 900 0 0 {name=l212 lab=VGP}
C {lab_pin.sym} 820 870 0 0 {name=l213 lab=VPS}
C {lab_pin.sym} 820 900 0 0 {name=l214 lab=VPS}
T {why: 0.5 uA into the NMOS reference MND} 760 950 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 900 0 0 {name=MPCD l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 0 {name=l215 lab=NG}
C {lab_pin.sym} 940 900 0 0 {name=l216 lab=VCP}
C {lab_pin.sym} 980 870 0 0 {name=l217 lab=PD}
C {lab_pin.sym} 980 900 0 0 {name=l218 lab=VPS}
T {why: cascode} 920 950 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 900 0 0 {name=MND l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 870 0 0 {name=l219 lab=NG}
C {lab_pin.sym} 1100 900 0 0 {name=l220 lab=NG}
C {lab_pin.sym} 1140 930 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 1140 900 0 0 {name=l222 lab=VSS}
T {why: NMOS unit 0.5 uA, gate line NG} 1080 950 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MNCMP[0] l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l223 lab=NI}
C {lab_pin.sym} -20 1100 0 0 {name=l224 lab=NG}
C {lab_pin.sym} 20 1130 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l226 lab=VSS}
T {why: ICMP 4 units = 2 uA} -40 1150 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 1100 0 0 {name=MNCMP[1] l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1070 0 0 {name=l227 lab=NI}
C {lab_pin.sym} 140 1100 0 0 {name=l228 lab=NG}
C {lab_pin.sym} 180 1130 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 180 1100 0 0 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1100 0 0 {name=MNCMP[2] l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 0 {name=l231 lab=NI}
C {lab_pin.sym} 300 1100 0 0 {name=l232 lab=NG}
C {lab_pin.sym} 340 1130 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 340 1100 0 0 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1100 0 0 {name=MNCMP[3] l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1070 0 0 {name=l235 lab=NI}
C {lab_pin.sym} 460 1100 0 0 {name=l236 lab=NG}
C {lab_pin.sym} 500 1130 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 500 1100 0 0 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1100 0 0 {name=MNCCMP l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 0 {name=l239 lab=ICMP}
C {lab_pin.sym} 620 1100 0 0 {name=l240 lab=XB}
C {lab_pin.sym} 660 1130 0 0 {name=l241 lab=NI}
C {lab_pin.sym} 660 1100 0 0 {name=l242 lab=VSS}
T {why: cascode; pin at VSS only turns the pair off, no path to VPS} 600 1150 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CW_VPS model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l243 lab=VPS}
C {lab_pin.sym} 0 1330 0 0 {name=l244 lab=VSS}
T {why: estimated wire load on VPS} -40 1350 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 160 1300 0 0 {name=CW_VGP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 160 1270 0 0 {name=l245 lab=VGP}
C {lab_pin.sym} 160 1330 0 0 {name=l246 lab=VSS}
T {why: estimated wire load on VGP} 120 1350 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 320 1300 0 0 {name=CW_VCP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l247 lab=VCP}
C {lab_pin.sym} 320 1330 0 0 {name=l248 lab=VSS}
T {why: estimated wire load on VCP} 280 1350 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 480 1300 0 0 {name=CW_XB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 1270 0 0 {name=l249 lab=XB}
C {lab_pin.sym} 480 1330 0 0 {name=l250 lab=VSS}
T {why: estimated wire load on XB} 440 1350 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 640 1300 0 0 {name=CW_NG model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 640 1270 0 0 {name=l251 lab=NG}
C {lab_pin.sym} 640 1330 0 0 {name=l252 lab=VSS}
T {why: estimated wire load on NG} 600 1350 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 800 1300 0 0 {name=CW_PG model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 1270 0 0 {name=l253 lab=PG}
C {lab_pin.sym} 800 1330 0 0 {name=l254 lab=VSS}
T {why: estimated wire load on PG} 760 1350 0 0 0.12 0.12 {}
