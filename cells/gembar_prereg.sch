v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gembar_prereg: the pseudo-supply VPS from VDD and the PTAT bias I0 = V_T ln2 / R2 = 2 uA. Typed out by cells/gen/gembar_prereg.py (make schematics-check).} 0 -700 0 0 0.3 0.3 {}
T {The PTAT pair (QA 24 units, QB 48 units, R2) runs from VPS. Its mirror line VGP comes from the stack MPR + RS + RT + QD, so VPS = VSG(MPR) + I_R (RS + RT) + V_BE(QD).} 0 -665 0 0 0.3 0.3 {}
T {The error node XA drives the pass mirror (MPPD:MPPASS = 1:50) through MNC and RDEG; RZ and CC on XA compensate the loop.} 0 -630 0 0 0.3 0.3 {}
T {Start-up: CK lifts K on a VDD ramp and MPK holds it up while VPS is absent; MS then lifts XA and the pass turns on. The I0 copy MKD pulls K to VSS once I0 is up.} 0 -595 0 0 0.3 0.3 {}
C {iopin.sym} 0 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} 150 -480 0 0 {name=p2 lab=VSS}
C {iopin.sym} 300 -480 0 0 {name=p3 lab=VPS}
C {iopin.sym} 450 -480 0 0 {name=p4 lab=IBUF}
C {iopin.sym} 600 -480 0 0 {name=p5 lab=ICMP}
C {iopin.sym} 750 -480 0 0 {name=p6 lab=XA}
C {iopin.sym} 900 -480 0 0 {name=p7 lab=XAG}
T {IBUF sources 2 uA (pin 0.5-1.3 V); ICMP sinks 2 uA (pin 1.0 V to VDD - 0.6 V, or at VSS with the preamplifier off)} 0 -440 0 0 0.2 0.2 {}
T {XA is the error node and XAG the gate of MNC: the macro ties them, the loop bench probes between them.} 0 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPPD l=2u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=PG}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {why: pass mirror input, I_pass / 50; PG follows VDD, so the pass is a current source to VDD ripple} -40 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -300 0 0 {name=MPPASS l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -270 0 0 {name=l5 lab=VPS}
C {lab_pin.sym} 140 -300 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 180 -330 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l8 lab=VDD}
T {why: pass, 50 x MPPD; 12-40 uA with V_SD >= 0.25 V at 3.0 V, 125 C and VPS 4 sigma high} 120 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -300 0 0 {name=MNC l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -330 0 0 {name=l9 lab=PG}
C {lab_pin.sym} 300 -300 0 0 {name=l10 lab=XAG}
C {lab_pin.sym} 340 -270 0 0 {name=l11 lab=SC}
C {lab_pin.sym} 340 -300 0 0 {name=l12 lab=VSS}
T {why: error node to pass control current; long device} 280 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 480 -300 0 0 {name=RDEG1 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -330 0 0 {name=l13 lab=SC}
C {lab_pin.sym} 480 -270 0 0 {name=l14 lab=RDEG_1}
T {why: degeneration 0.73 MOhm bounds the loop gain and lifts XA to about 1.2 V} 440 -250 0 0 0.12 0.12 {}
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
C {sg13g2_pr/rppd.sym} 1600 -300 0 0 {name=RZ1 w=0.5e-6 l=350e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -330 0 0 {name=l27 lab=XA}
C {lab_pin.sym} 1600 -270 0 0 {name=l28 lab=RZ_1}
T {why: zero at about 110 kHz, under the crossover; 0.36 MOhm also sets the loop gain past the zero, which holds the supply rejection from 100 to 300 kHz} 1560 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1760 -300 0 0 {name=RZ2 w=0.5e-6 l=350e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -330 0 0 {name=l29 lab=RZ_1}
C {lab_pin.sym} 1760 -270 0 0 {name=l30 lab=XZ}
C {sg13g2_pr/cap_cmim.sym} 1920 -300 0 0 {name=CC model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 0 {name=l31 lab=XZ}
C {lab_pin.sym} 1920 -270 0 0 {name=l32 lab=VSS}
T {why: dominant pole on XA, 4 pF; sized on the macro's VPS load, whose buffer supply current stops following VPS above about 60 kHz and leaves VPS on its capacitors alone near crossover} 1880 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 2080 -300 0 0 {name=CVPS model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -330 0 0 {name=l33 lab=VPS}
C {lab_pin.sym} 2080 -270 0 0 {name=l34 lab=VSS}
T {why: VPS decoupling 5 pF, rejection at 10 MHz} 2040 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 2240 -300 0 0 {name=CK model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 -330 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 2240 -270 0 0 {name=l36 lab=K}
T {why: start-up: K follows a VDD ramp while I0 is absent} 2200 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -300 0 0 {name=MS l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 2380 -300 0 0 {name=l38 lab=K}
C {lab_pin.sym} 2420 -270 0 0 {name=l39 lab=XA}
C {lab_pin.sym} 2420 -300 0 0 {name=l40 lab=VSS}
T {why: start-up follower lifts XA while K is high; off with K at VSS} 2360 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MPK l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l41 lab=K}
C {lab_pin.sym} -20 -100 0 0 {name=l42 lab=VPS}
C {lab_pin.sym} 20 -130 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l44 lab=VDD}
T {why: start-up hold: pulls K up while VPS is absent (VSG = VDD); with VPS up it sources under 20 nA, far below MKD's 125 nA, and gives every node a defined current for the operating point} -40 -50 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -100 0 0 {name=MKD l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -130 0 0 {name=l45 lab=K}
C {lab_pin.sym} 140 -100 0 0 {name=l46 lab=NG}
C {lab_pin.sym} 180 -70 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 180 -100 0 0 {name=l48 lab=VSS}
T {why: I0 copy (a quarter of MND) pulls K to VSS once I0 passes about half} 120 -50 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MPR l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l49 lab=VGP}
C {lab_pin.sym} -20 100 0 0 {name=l50 lab=VGP}
C {lab_pin.sym} 20 70 0 0 {name=l51 lab=VPS}
C {lab_pin.sym} 20 100 0 0 {name=l52 lab=VPS}
T {why: mirror unit, 0.5 uA, 32 um2 for matching; its VSG is part of VPS} -40 150 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 160 100 0 0 {name=RS1 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 70 0 0 {name=l53 lab=VGP}
C {lab_pin.sym} 160 130 0 0 {name=l54 lab=RS_1}
T {why: sets VCP = VGP - 0.42 V for the mirror cascodes} 120 150 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 320 100 0 0 {name=RS2 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 70 0 0 {name=l55 lab=RS_1}
C {lab_pin.sym} 320 130 0 0 {name=l56 lab=RS_2}
C {sg13g2_pr/rppd.sym} 480 100 0 0 {name=RS3 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 70 0 0 {name=l57 lab=RS_2}
C {lab_pin.sym} 480 130 0 0 {name=l58 lab=RS_3}
C {sg13g2_pr/rppd.sym} 640 100 0 0 {name=RS4 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 70 0 0 {name=l59 lab=RS_3}
C {lab_pin.sym} 640 130 0 0 {name=l60 lab=RS_4}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=RS5 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 70 0 0 {name=l61 lab=RS_4}
C {lab_pin.sym} 800 130 0 0 {name=l62 lab=RS_5}
C {sg13g2_pr/rppd.sym} 960 100 0 0 {name=RS6 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 70 0 0 {name=l63 lab=RS_5}
C {lab_pin.sym} 960 130 0 0 {name=l64 lab=RS_6}
C {sg13g2_pr/rppd.sym} 1120 100 0 0 {name=RS7 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 70 0 0 {name=l65 lab=RS_6}
C {lab_pin.sym} 1120 130 0 0 {name=l66 lab=RS_7}
C {sg13g2_pr/rppd.sym} 1280 100 0 0 {name=RS8 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 70 0 0 {name=l67 lab=RS_7}
C {lab_pin.sym} 1280 130 0 0 {name=l68 lab=VCP}
C {sg13g2_pr/rppd.sym} 1440 100 0 0 {name=RT1 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 70 0 0 {name=l69 lab=VCP}
C {lab_pin.sym} 1440 130 0 0 {name=l70 lab=RT_1}
T {why: RS + RT = 1.7 MOhm: the PTAT drop I_R (RS + RT) sets VPS near 2.4 V at 27 C} 1400 150 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1600 100 0 0 {name=RT2 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 70 0 0 {name=l71 lab=RT_1}
C {lab_pin.sym} 1600 130 0 0 {name=l72 lab=RT_2}
C {sg13g2_pr/rppd.sym} 1760 100 0 0 {name=RT3 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 70 0 0 {name=l73 lab=RT_2}
C {lab_pin.sym} 1760 130 0 0 {name=l74 lab=RT_3}
C {sg13g2_pr/rppd.sym} 1920 100 0 0 {name=RT4 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 70 0 0 {name=l75 lab=RT_3}
C {lab_pin.sym} 1920 130 0 0 {name=l76 lab=RT_4}
C {sg13g2_pr/rppd.sym} 2080 100 0 0 {name=RT5 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 70 0 0 {name=l77 lab=RT_4}
C {lab_pin.sym} 2080 130 0 0 {name=l78 lab=RT_5}
C {sg13g2_pr/rppd.sym} 2240 100 0 0 {name=RT6 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 70 0 0 {name=l79 lab=RT_5}
C {lab_pin.sym} 2240 130 0 0 {name=l80 lab=RT_6}
C {sg13g2_pr/rppd.sym} 2400 100 0 0 {name=RT7 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 70 0 0 {name=l81 lab=RT_6}
C {lab_pin.sym} 2400 130 0 0 {name=l82 lab=RT_7}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RT8 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l83 lab=RT_7}
C {lab_pin.sym} 0 330 0 0 {name=l84 lab=QDC}
C {sg13g2_pr/npn13G2.sym} 160 300 0 0 {name=QD model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 180 270 0 0 {name=l85 lab=QDC}
C {lab_pin.sym} 140 300 0 0 {name=l86 lab=QDC}
C {lab_pin.sym} 180 330 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l88 lab=VSS}
T {why: V_BE of the reference stack} 120 350 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MPA[0] l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l89 lab=PA}
C {lab_pin.sym} -20 500 0 0 {name=l90 lab=VGP}
C {lab_pin.sym} 20 470 0 0 {name=l91 lab=VPS}
C {lab_pin.sym} 20 500 0 0 {name=l92 lab=VPS}
T {why: 4 units, 2 uA into QA} -40 550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 500 0 0 {name=MPA[1] l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 530 0 0 {name=l93 lab=PA}
C {lab_pin.sym} 140 500 0 0 {name=l94 lab=VGP}
C {lab_pin.sym} 180 470 0 0 {name=l95 lab=VPS}
C {lab_pin.sym} 180 500 0 0 {name=l96 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 500 0 0 {name=MPA[2] l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 530 0 0 {name=l97 lab=PA}
C {lab_pin.sym} 300 500 0 0 {name=l98 lab=VGP}
C {lab_pin.sym} 340 470 0 0 {name=l99 lab=VPS}
C {lab_pin.sym} 340 500 0 0 {name=l100 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 500 0 0 {name=MPA[3] l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 530 0 0 {name=l101 lab=PA}
C {lab_pin.sym} 460 500 0 0 {name=l102 lab=VGP}
C {lab_pin.sym} 500 470 0 0 {name=l103 lab=VPS}
C {lab_pin.sym} 500 500 0 0 {name=l104 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 500 0 0 {name=MPCA l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 530 0 0 {name=l105 lab=XA}
C {lab_pin.sym} 620 500 0 0 {name=l106 lab=VCP}
C {lab_pin.sym} 660 470 0 0 {name=l107 lab=PA}
C {lab_pin.sym} 660 500 0 0 {name=l108 lab=VPS}
T {why: cascode, XA up to about 1.8 V} 600 550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=MPB[0] l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l109 lab=PB}
C {lab_pin.sym} 780 500 0 0 {name=l110 lab=VGP}
C {lab_pin.sym} 820 470 0 0 {name=l111 lab=VPS}
C {lab_pin.sym} 820 500 0 0 {name=l112 lab=VPS}
T {why: 4 units, 2 uA into QB} 760 550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 500 0 0 {name=MPB[1] l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 530 0 0 {name=l113 lab=PB}
C {lab_pin.sym} 940 500 0 0 {name=l114 lab=VGP}
C {lab_pin.sym} 980 470 0 0 {name=l115 lab=VPS}
C {lab_pin.sym} 980 500 0 0 {name=l116 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 500 0 0 {name=MPB[2] l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 530 0 0 {name=l117 lab=PB}
C {lab_pin.sym} 1100 500 0 0 {name=l118 lab=VGP}
C {lab_pin.sym} 1140 470 0 0 {name=l119 lab=VPS}
C {lab_pin.sym} 1140 500 0 0 {name=l120 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 500 0 0 {name=MPB[3] l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 530 0 0 {name=l121 lab=PB}
C {lab_pin.sym} 1260 500 0 0 {name=l122 lab=VGP}
C {lab_pin.sym} 1300 470 0 0 {name=l123 lab=VPS}
C {lab_pin.sym} 1300 500 0 0 {name=l124 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 500 0 0 {name=MPCB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 530 0 0 {name=l125 lab=XB}
C {lab_pin.sym} 1420 500 0 0 {name=l126 lab=VCP}
C {lab_pin.sym} 1460 470 0 0 {name=l127 lab=PB}
C {lab_pin.sym} 1460 500 0 0 {name=l128 lab=VPS}
T {why: cascode} 1400 550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MNCB l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l129 lab=XB}
C {lab_pin.sym} -20 700 0 0 {name=l130 lab=XB}
C {lab_pin.sym} 20 730 0 0 {name=l131 lab=VB}
C {lab_pin.sym} 20 700 0 0 {name=l132 lab=VSS}
T {why: diode through the cascode: XB = VB + V_GS} -40 750 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 700 0 0 {name=MNCA l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 670 0 0 {name=l133 lab=XA}
C {lab_pin.sym} 140 700 0 0 {name=l134 lab=XB}
C {lab_pin.sym} 180 730 0 0 {name=l135 lab=CA}
C {lab_pin.sym} 180 700 0 0 {name=l136 lab=VSS}
T {why: holds V_CE(QA) = V_CE(QB) = V_BE} 120 750 0 0 0.12 0.12 {}
C {sg13g2_pr/npn13G2.sym} 320 700 0 0 {name=QA[0] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 340 670 0 0 {name=l137 lab=CA}
C {lab_pin.sym} 300 700 0 0 {name=l138 lab=VB}
C {lab_pin.sym} 340 730 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 340 700 0 0 {name=l140 lab=VSS}
T {why: QA 24 units: the IS draw of each unit averages out, so VPS spreads about 30 mV (sigma)} 280 750 0 0 0.12 0.12 {}
C {sg13g2_pr/npn13G2.sym} 480 700 0 0 {name=QA[1] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 500 670 0 0 {name=l141 lab=CA}
C {lab_pin.sym} 460 700 0 0 {name=l142 lab=VB}
C {lab_pin.sym} 500 730 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 500 700 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 700 0 0 {name=QA[2] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 660 670 0 0 {name=l145 lab=CA}
C {lab_pin.sym} 620 700 0 0 {name=l146 lab=VB}
C {lab_pin.sym} 660 730 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 660 700 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 700 0 0 {name=QA[3] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 820 670 0 0 {name=l149 lab=CA}
C {lab_pin.sym} 780 700 0 0 {name=l150 lab=VB}
C {lab_pin.sym} 820 730 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 820 700 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 700 0 0 {name=QA[4] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 980 670 0 0 {name=l153 lab=CA}
C {lab_pin.sym} 940 700 0 0 {name=l154 lab=VB}
C {lab_pin.sym} 980 730 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 980 700 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 700 0 0 {name=QA[5] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 670 0 0 {name=l157 lab=CA}
C {lab_pin.sym} 1100 700 0 0 {name=l158 lab=VB}
C {lab_pin.sym} 1140 730 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1140 700 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 700 0 0 {name=QA[6] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 670 0 0 {name=l161 lab=CA}
C {lab_pin.sym} 1260 700 0 0 {name=l162 lab=VB}
C {lab_pin.sym} 1300 730 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1300 700 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 700 0 0 {name=QA[7] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 670 0 0 {name=l165 lab=CA}
C {lab_pin.sym} 1420 700 0 0 {name=l166 lab=VB}
C {lab_pin.sym} 1460 730 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1460 700 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 700 0 0 {name=QA[8] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 670 0 0 {name=l169 lab=CA}
C {lab_pin.sym} 1580 700 0 0 {name=l170 lab=VB}
C {lab_pin.sym} 1620 730 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 1620 700 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 700 0 0 {name=QA[9] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 670 0 0 {name=l173 lab=CA}
C {lab_pin.sym} 1740 700 0 0 {name=l174 lab=VB}
C {lab_pin.sym} 1780 730 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1780 700 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1920 700 0 0 {name=QA[10] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1940 670 0 0 {name=l177 lab=CA}
C {lab_pin.sym} 1900 700 0 0 {name=l178 lab=VB}
C {lab_pin.sym} 1940 730 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1940 700 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2080 700 0 0 {name=QA[11] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2100 670 0 0 {name=l181 lab=CA}
C {lab_pin.sym} 2060 700 0 0 {name=l182 lab=VB}
C {lab_pin.sym} 2100 730 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 2100 700 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2240 700 0 0 {name=QA[12] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 670 0 0 {name=l185 lab=CA}
C {lab_pin.sym} 2220 700 0 0 {name=l186 lab=VB}
C {lab_pin.sym} 2260 730 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 2260 700 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 700 0 0 {name=QA[13] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 670 0 0 {name=l189 lab=CA}
C {lab_pin.sym} 2380 700 0 0 {name=l190 lab=VB}
C {lab_pin.sym} 2420 730 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2420 700 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=QA[14] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 20 870 0 0 {name=l193 lab=CA}
C {lab_pin.sym} -20 900 0 0 {name=l194 lab=VB}
C {lab_pin.sym} 20 930 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 160 900 0 0 {name=QA[15] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 180 870 0 0 {name=l197 lab=CA}
C {lab_pin.sym} 140 900 0 0 {name=l198 lab=VB}
C {lab_pin.sym} 180 930 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 180 900 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 900 0 0 {name=QA[16] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 340 870 0 0 {name=l201 lab=CA}
C {lab_pin.sym} 300 900 0 0 {name=l202 lab=VB}
C {lab_pin.sym} 340 930 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 340 900 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 900 0 0 {name=QA[17] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 500 870 0 0 {name=l205 lab=CA}
C {lab_pin.sym} 460 900 0 0 {name=l206 lab=VB}
C {lab_pin.sym} 500 930 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 500 900 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 900 0 0 {name=QA[18] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 660 870 0 0 {name=l209 lab=CA}
C {lab_pin.sym} 620 900 0 0 {name=l210 lab=VB}
C {lab_pin.sym} 660 930 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 660 900 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 900 0 0 {name=QA[19] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 820 870 0 0 {name=l213 lab=CA}
C {lab_pin.sym} 780 900 0 0 {name=l214 lab=VB}
C {lab_pin.sym} 820 930 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 820 900 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 900 0 0 {name=QA[20] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 980 870 0 0 {name=l217 lab=CA}
C {lab_pin.sym} 940 900 0 0 {name=l218 lab=VB}
C {lab_pin.sym} 980 930 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 980 900 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 900 0 0 {name=QA[21] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 870 0 0 {name=l221 lab=CA}
C {lab_pin.sym} 1100 900 0 0 {name=l222 lab=VB}
C {lab_pin.sym} 1140 930 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1140 900 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 900 0 0 {name=QA[22] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 870 0 0 {name=l225 lab=CA}
C {lab_pin.sym} 1260 900 0 0 {name=l226 lab=VB}
C {lab_pin.sym} 1300 930 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 1300 900 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 900 0 0 {name=QA[23] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 870 0 0 {name=l229 lab=CA}
C {lab_pin.sym} 1420 900 0 0 {name=l230 lab=VB}
C {lab_pin.sym} 1460 930 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 1460 900 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1100 0 0 {name=QB[0] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1070 0 0 {name=l233 lab=VB}
C {lab_pin.sym} -20 1100 0 0 {name=l234 lab=VB}
C {lab_pin.sym} 20 1130 0 0 {name=l235 lab=EB}
C {lab_pin.sym} 20 1100 0 0 {name=l236 lab=VSS}
T {why: QB 48 units, emitter ratio 2} -40 1150 0 0 0.12 0.12 {}
C {sg13g2_pr/npn13G2.sym} 160 1100 0 0 {name=QB[1] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 180 1070 0 0 {name=l237 lab=VB}
C {lab_pin.sym} 140 1100 0 0 {name=l238 lab=VB}
C {lab_pin.sym} 180 1130 0 0 {name=l239 lab=EB}
C {lab_pin.sym} 180 1100 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 1100 0 0 {name=QB[2] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 340 1070 0 0 {name=l241 lab=VB}
C {lab_pin.sym} 300 1100 0 0 {name=l242 lab=VB}
C {lab_pin.sym} 340 1130 0 0 {name=l243 lab=EB}
C {lab_pin.sym} 340 1100 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 1100 0 0 {name=QB[3] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 500 1070 0 0 {name=l245 lab=VB}
C {lab_pin.sym} 460 1100 0 0 {name=l246 lab=VB}
C {lab_pin.sym} 500 1130 0 0 {name=l247 lab=EB}
C {lab_pin.sym} 500 1100 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 1100 0 0 {name=QB[4] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 660 1070 0 0 {name=l249 lab=VB}
C {lab_pin.sym} 620 1100 0 0 {name=l250 lab=VB}
C {lab_pin.sym} 660 1130 0 0 {name=l251 lab=EB}
C {lab_pin.sym} 660 1100 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 1100 0 0 {name=QB[5] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1070 0 0 {name=l253 lab=VB}
C {lab_pin.sym} 780 1100 0 0 {name=l254 lab=VB}
C {lab_pin.sym} 820 1130 0 0 {name=l255 lab=EB}
C {lab_pin.sym} 820 1100 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 1100 0 0 {name=QB[6] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 980 1070 0 0 {name=l257 lab=VB}
C {lab_pin.sym} 940 1100 0 0 {name=l258 lab=VB}
C {lab_pin.sym} 980 1130 0 0 {name=l259 lab=EB}
C {lab_pin.sym} 980 1100 0 0 {name=l260 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 1100 0 0 {name=QB[7] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 1070 0 0 {name=l261 lab=VB}
C {lab_pin.sym} 1100 1100 0 0 {name=l262 lab=VB}
C {lab_pin.sym} 1140 1130 0 0 {name=l263 lab=EB}
C {lab_pin.sym} 1140 1100 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 1100 0 0 {name=QB[8] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 1070 0 0 {name=l265 lab=VB}
C {lab_pin.sym} 1260 1100 0 0 {name=l266 lab=VB}
C {lab_pin.sym} 1300 1130 0 0 {name=l267 lab=EB}
C {lab_pin.sym} 1300 1100 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 1100 0 0 {name=QB[9] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 1070 0 0 {name=l269 lab=VB}
C {lab_pin.sym} 1420 1100 0 0 {name=l270 lab=VB}
C {lab_pin.sym} 1460 1130 0 0 {name=l271 lab=EB}
C {lab_pin.sym} 1460 1100 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 1100 0 0 {name=QB[10] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1070 0 0 {name=l273 lab=VB}
C {lab_pin.sym} 1580 1100 0 0 {name=l274 lab=VB}
C {lab_pin.sym} 1620 1130 0 0 {name=l275 lab=EB}
C {lab_pin.sym} 1620 1100 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 1100 0 0 {name=QB[11] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 1070 0 0 {name=l277 lab=VB}
C {lab_pin.sym} 1740 1100 0 0 {name=l278 lab=VB}
C {lab_pin.sym} 1780 1130 0 0 {name=l279 lab=EB}
C {lab_pin.sym} 1780 1100 0 0 {name=l280 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1920 1100 0 0 {name=QB[12] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1940 1070 0 0 {name=l281 lab=VB}
C {lab_pin.sym} 1900 1100 0 0 {name=l282 lab=VB}
C {lab_pin.sym} 1940 1130 0 0 {name=l283 lab=EB}
C {lab_pin.sym} 1940 1100 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2080 1100 0 0 {name=QB[13] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2100 1070 0 0 {name=l285 lab=VB}
C {lab_pin.sym} 2060 1100 0 0 {name=l286 lab=VB}
C {lab_pin.sym} 2100 1130 0 0 {name=l287 lab=EB}
C {lab_pin.sym} 2100 1100 0 0 {name=l288 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2240 1100 0 0 {name=QB[14] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 1070 0 0 {name=l289 lab=VB}
C {lab_pin.sym} 2220 1100 0 0 {name=l290 lab=VB}
C {lab_pin.sym} 2260 1130 0 0 {name=l291 lab=EB}
C {lab_pin.sym} 2260 1100 0 0 {name=l292 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 1100 0 0 {name=QB[15] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1070 0 0 {name=l293 lab=VB}
C {lab_pin.sym} 2380 1100 0 0 {name=l294 lab=VB}
C {lab_pin.sym} 2420 1130 0 0 {name=l295 lab=EB}
C {lab_pin.sym} 2420 1100 0 0 {name=l296 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=QB[16] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1270 0 0 {name=l297 lab=VB}
C {lab_pin.sym} -20 1300 0 0 {name=l298 lab=VB}
C {lab_pin.sym} 20 1330 0 0 {name=l299 lab=EB}
C {lab_pin.sym} 20 1300 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 160 1300 0 0 {name=QB[17] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 180 1270 0 0 {name=l301 lab=VB}
C {lab_pin.sym} 140 1300 0 0 {name=l302 lab=VB}
C {lab_pin.sym} 180 1330 0 0 {name=l303 lab=EB}
C {lab_pin.sym} 180 1300 0 0 {name=l304 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 1300 0 0 {name=QB[18] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 340 1270 0 0 {name=l305 lab=VB}
C {lab_pin.sym} 300 1300 0 0 {name=l306 lab=VB}
C {lab_pin.sym} 340 1330 0 0 {name=l307 lab=EB}
C {lab_pin.sym} 340 1300 0 0 {name=l308 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 1300 0 0 {name=QB[19] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 500 1270 0 0 {name=l309 lab=VB}
C {lab_pin.sym} 460 1300 0 0 {name=l310 lab=VB}
C {lab_pin.sym} 500 1330 0 0 {name=l311 lab=EB}
C {lab_pin.sym} 500 1300 0 0 {name=l312 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 1300 0 0 {name=QB[20] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 660 1270 0 0 {name=l313 lab=VB}
C {lab_pin.sym} 620 1300 0 0 {name=l314 lab=VB}
C {lab_pin.sym} 660 1330 0 0 {name=l315 lab=EB}
C {lab_pin.sym} 660 1300 0 0 {name=l316 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 1300 0 0 {name=QB[21] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1270 0 0 {name=l317 lab=VB}
C {lab_pin.sym} 780 1300 0 0 {name=l318 lab=VB}
C {lab_pin.sym} 820 1330 0 0 {name=l319 lab=EB}
C {lab_pin.sym} 820 1300 0 0 {name=l320 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 1300 0 0 {name=QB[22] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 980 1270 0 0 {name=l321 lab=VB}
C {lab_pin.sym} 940 1300 0 0 {name=l322 lab=VB}
C {lab_pin.sym} 980 1330 0 0 {name=l323 lab=EB}
C {lab_pin.sym} 980 1300 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 1300 0 0 {name=QB[23] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 1270 0 0 {name=l325 lab=VB}
C {lab_pin.sym} 1100 1300 0 0 {name=l326 lab=VB}
C {lab_pin.sym} 1140 1330 0 0 {name=l327 lab=EB}
C {lab_pin.sym} 1140 1300 0 0 {name=l328 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 1300 0 0 {name=QB[24] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 1270 0 0 {name=l329 lab=VB}
C {lab_pin.sym} 1260 1300 0 0 {name=l330 lab=VB}
C {lab_pin.sym} 1300 1330 0 0 {name=l331 lab=EB}
C {lab_pin.sym} 1300 1300 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 1300 0 0 {name=QB[25] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 1270 0 0 {name=l333 lab=VB}
C {lab_pin.sym} 1420 1300 0 0 {name=l334 lab=VB}
C {lab_pin.sym} 1460 1330 0 0 {name=l335 lab=EB}
C {lab_pin.sym} 1460 1300 0 0 {name=l336 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 1300 0 0 {name=QB[26] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1270 0 0 {name=l337 lab=VB}
C {lab_pin.sym} 1580 1300 0 0 {name=l338 lab=VB}
C {lab_pin.sym} 1620 1330 0 0 {name=l339 lab=EB}
C {lab_pin.sym} 1620 1300 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 1300 0 0 {name=QB[27] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 1270 0 0 {name=l341 lab=VB}
C {lab_pin.sym} 1740 1300 0 0 {name=l342 lab=VB}
C {lab_pin.sym} 1780 1330 0 0 {name=l343 lab=EB}
C {lab_pin.sym} 1780 1300 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1920 1300 0 0 {name=QB[28] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1940 1270 0 0 {name=l345 lab=VB}
C {lab_pin.sym} 1900 1300 0 0 {name=l346 lab=VB}
C {lab_pin.sym} 1940 1330 0 0 {name=l347 lab=EB}
C {lab_pin.sym} 1940 1300 0 0 {name=l348 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2080 1300 0 0 {name=QB[29] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2100 1270 0 0 {name=l349 lab=VB}
C {lab_pin.sym} 2060 1300 0 0 {name=l350 lab=VB}
C {lab_pin.sym} 2100 1330 0 0 {name=l351 lab=EB}
C {lab_pin.sym} 2100 1300 0 0 {name=l352 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2240 1300 0 0 {name=QB[30] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 1270 0 0 {name=l353 lab=VB}
C {lab_pin.sym} 2220 1300 0 0 {name=l354 lab=VB}
C {lab_pin.sym} 2260 1330 0 0 {name=l355 lab=EB}
C {lab_pin.sym} 2260 1300 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 1300 0 0 {name=QB[31] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1270 0 0 {name=l357 lab=VB}
C {lab_pin.sym} 2380 1300 0 0 {name=l358 lab=VB}
C {lab_pin.sym} 2420 1330 0 0 {name=l359 lab=EB}
C {lab_pin.sym} 2420 1300 0 0 {name=l360 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=QB[32] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1470 0 0 {name=l361 lab=VB}
C {lab_pin.sym} -20 1500 0 0 {name=l362 lab=VB}
C {lab_pin.sym} 20 1530 0 0 {name=l363 lab=EB}
C {lab_pin.sym} 20 1500 0 0 {name=l364 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 160 1500 0 0 {name=QB[33] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 180 1470 0 0 {name=l365 lab=VB}
C {lab_pin.sym} 140 1500 0 0 {name=l366 lab=VB}
C {lab_pin.sym} 180 1530 0 0 {name=l367 lab=EB}
C {lab_pin.sym} 180 1500 0 0 {name=l368 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 1500 0 0 {name=QB[34] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 340 1470 0 0 {name=l369 lab=VB}
C {lab_pin.sym} 300 1500 0 0 {name=l370 lab=VB}
C {lab_pin.sym} 340 1530 0 0 {name=l371 lab=EB}
C {lab_pin.sym} 340 1500 0 0 {name=l372 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 1500 0 0 {name=QB[35] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 500 1470 0 0 {name=l373 lab=VB}
C {lab_pin.sym} 460 1500 0 0 {name=l374 lab=VB}
C {lab_pin.sym} 500 1530 0 0 {name=l375 lab=EB}
C {lab_pin.sym} 500 1500 0 0 {name=l376 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 1500 0 0 {name=QB[36] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 660 1470 0 0 {name=l377 lab=VB}
C {lab_pin.sym} 620 1500 0 0 {name=l378 lab=VB}
C {lab_pin.sym} 660 1530 0 0 {name=l379 lab=EB}
C {lab_pin.sym} 660 1500 0 0 {name=l380 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 1500 0 0 {name=QB[37] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1470 0 0 {name=l381 lab=VB}
C {lab_pin.sym} 780 1500 0 0 {name=l382 lab=VB}
C {lab_pin.sym} 820 1530 0 0 {name=l383 lab=EB}
C {lab_pin.sym} 820 1500 0 0 {name=l384 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 1500 0 0 {name=QB[38] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 980 1470 0 0 {name=l385 lab=VB}
C {lab_pin.sym} 940 1500 0 0 {name=l386 lab=VB}
C {lab_pin.sym} 980 1530 0 0 {name=l387 lab=EB}
C {lab_pin.sym} 980 1500 0 0 {name=l388 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 1500 0 0 {name=QB[39] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 1470 0 0 {name=l389 lab=VB}
C {lab_pin.sym} 1100 1500 0 0 {name=l390 lab=VB}
C {lab_pin.sym} 1140 1530 0 0 {name=l391 lab=EB}
C {lab_pin.sym} 1140 1500 0 0 {name=l392 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 1500 0 0 {name=QB[40] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 1470 0 0 {name=l393 lab=VB}
C {lab_pin.sym} 1260 1500 0 0 {name=l394 lab=VB}
C {lab_pin.sym} 1300 1530 0 0 {name=l395 lab=EB}
C {lab_pin.sym} 1300 1500 0 0 {name=l396 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 1500 0 0 {name=QB[41] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 1470 0 0 {name=l397 lab=VB}
C {lab_pin.sym} 1420 1500 0 0 {name=l398 lab=VB}
C {lab_pin.sym} 1460 1530 0 0 {name=l399 lab=EB}
C {lab_pin.sym} 1460 1500 0 0 {name=l400 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 1500 0 0 {name=QB[42] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1470 0 0 {name=l401 lab=VB}
C {lab_pin.sym} 1580 1500 0 0 {name=l402 lab=VB}
C {lab_pin.sym} 1620 1530 0 0 {name=l403 lab=EB}
C {lab_pin.sym} 1620 1500 0 0 {name=l404 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 1500 0 0 {name=QB[43] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 1470 0 0 {name=l405 lab=VB}
C {lab_pin.sym} 1740 1500 0 0 {name=l406 lab=VB}
C {lab_pin.sym} 1780 1530 0 0 {name=l407 lab=EB}
C {lab_pin.sym} 1780 1500 0 0 {name=l408 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1920 1500 0 0 {name=QB[44] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 1940 1470 0 0 {name=l409 lab=VB}
C {lab_pin.sym} 1900 1500 0 0 {name=l410 lab=VB}
C {lab_pin.sym} 1940 1530 0 0 {name=l411 lab=EB}
C {lab_pin.sym} 1940 1500 0 0 {name=l412 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2080 1500 0 0 {name=QB[45] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2100 1470 0 0 {name=l413 lab=VB}
C {lab_pin.sym} 2060 1500 0 0 {name=l414 lab=VB}
C {lab_pin.sym} 2100 1530 0 0 {name=l415 lab=EB}
C {lab_pin.sym} 2100 1500 0 0 {name=l416 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2240 1500 0 0 {name=QB[46] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 1470 0 0 {name=l417 lab=VB}
C {lab_pin.sym} 2220 1500 0 0 {name=l418 lab=VB}
C {lab_pin.sym} 2260 1530 0 0 {name=l419 lab=EB}
C {lab_pin.sym} 2260 1500 0 0 {name=l420 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 1500 0 0 {name=QB[47] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1470 0 0 {name=l421 lab=VB}
C {lab_pin.sym} 2380 1500 0 0 {name=l422 lab=VB}
C {lab_pin.sym} 2420 1530 0 0 {name=l423 lab=EB}
C {lab_pin.sym} 2420 1500 0 0 {name=l424 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=R2 w=1e-6 l=35.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1670 0 0 {name=l425 lab=EB}
C {lab_pin.sym} 0 1730 0 0 {name=l426 lab=VSS}
T {why: R2 = V_T ln2 / 2 uA, about 9 kOhm} -40 1750 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1900 0 0 {name=MPIB[0] l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l427 lab=PI}
C {lab_pin.sym} -20 1900 0 0 {name=l428 lab=VGP}
C {lab_pin.sym} 20 1870 0 0 {name=l429 lab=VPS}
C {lab_pin.sym} 20 1900 0 0 {name=l430 lab=VPS}
T {why: IBUF 4 units, 2 uA} -40 1950 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 1900 0 0 {name=MPIB[1] l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1930 0 0 {name=l431 lab=PI}
C {lab_pin.sym} 140 1900 0 0 {name=l432 lab=VGP}
C {lab_pin.sym} 180 1870 0 0 {name=l433 lab=VPS}
C {lab_pin.sym} 180 1900 0 0 {name=l434 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1900 0 0 {name=MPIB[2] l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1930 0 0 {name=l435 lab=PI}
C {lab_pin.sym} 300 1900 0 0 {name=l436 lab=VGP}
C {lab_pin.sym} 340 1870 0 0 {name=l437 lab=VPS}
C {lab_pin.sym} 340 1900 0 0 {name=l438 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1900 0 0 {name=MPIB[3] l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1930 0 0 {name=l439 lab=PI}
C {lab_pin.sym} 460 1900 0 0 {name=l440 lab=VGP}
C {lab_pin.sym} 500 1870 0 0 {name=l441 lab=VPS}
C {lab_pin.sym} 500 1900 0 0 {name=l442 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1900 0 0 {name=MPCIB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1930 0 0 {name=l443 lab=IBUF}
C {lab_pin.sym} 620 1900 0 0 {name=l444 lab=VCP}
C {lab_pin.sym} 660 1870 0 0 {name=l445 lab=PI}
C {lab_pin.sym} 660 1900 0 0 {name=l446 lab=VPS}
T {why: cascode, IBUF pin 0.5-1.3 V} 600 1950 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1900 0 0 {name=MPD l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1930 0 0 {name=l447 lab=PD}
C {lab_pin.sym} 780 1900 0 0 {name=l448 lab=VGP}
C {lab_pin.sym} 820 1870 0 0 {name=l449 lab=VPS}
C {lab_pin.sym} 820 1900 0 0 {name=l450 lab=VPS}
T {why: 0.5 uA into the NMOS reference MND} 760 1950 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1900 0 0 {name=MPCD l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1930 0 0 {name=l451 lab=NG}
C {lab_pin.sym} 940 1900 0 0 {name=l452 lab=VCP}
C {lab_pin.sym} 980 1870 0 0 {name=l453 lab=PD}
C {lab_pin.sym} 980 1900 0 0 {name=l454 lab=VPS}
T {why: cascode} 920 1950 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1900 0 0 {name=MND l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1870 0 0 {name=l455 lab=NG}
C {lab_pin.sym} 1100 1900 0 0 {name=l456 lab=NG}
C {lab_pin.sym} 1140 1930 0 0 {name=l457 lab=VSS}
C {lab_pin.sym} 1140 1900 0 0 {name=l458 lab=VSS}
T {why: NMOS unit 0.5 uA, gate line NG} 1080 1950 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=MNCMP[0] l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l459 lab=NI}
C {lab_pin.sym} -20 2100 0 0 {name=l460 lab=NG}
C {lab_pin.sym} 20 2130 0 0 {name=l461 lab=VSS}
C {lab_pin.sym} 20 2100 0 0 {name=l462 lab=VSS}
T {why: ICMP 4 units, 2 uA} -40 2150 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 2100 0 0 {name=MNCMP[1] l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2070 0 0 {name=l463 lab=NI}
C {lab_pin.sym} 140 2100 0 0 {name=l464 lab=NG}
C {lab_pin.sym} 180 2130 0 0 {name=l465 lab=VSS}
C {lab_pin.sym} 180 2100 0 0 {name=l466 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2100 0 0 {name=MNCMP[2] l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2070 0 0 {name=l467 lab=NI}
C {lab_pin.sym} 300 2100 0 0 {name=l468 lab=NG}
C {lab_pin.sym} 340 2130 0 0 {name=l469 lab=VSS}
C {lab_pin.sym} 340 2100 0 0 {name=l470 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2100 0 0 {name=MNCMP[3] l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2070 0 0 {name=l471 lab=NI}
C {lab_pin.sym} 460 2100 0 0 {name=l472 lab=NG}
C {lab_pin.sym} 500 2130 0 0 {name=l473 lab=VSS}
C {lab_pin.sym} 500 2100 0 0 {name=l474 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2100 0 0 {name=MNCCMP l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2070 0 0 {name=l475 lab=ICMP}
C {lab_pin.sym} 620 2100 0 0 {name=l476 lab=XB}
C {lab_pin.sym} 660 2130 0 0 {name=l477 lab=NI}
C {lab_pin.sym} 660 2100 0 0 {name=l478 lab=VSS}
T {why: cascode; the pin at VSS only turns the pair off} 600 2150 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 0 2300 0 0 {name=CW_VPS model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 2270 0 0 {name=l479 lab=VPS}
C {lab_pin.sym} 0 2330 0 0 {name=l480 lab=VSS}
T {why: estimated wire load on VPS} -40 2350 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 160 2300 0 0 {name=CW_VGP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 160 2270 0 0 {name=l481 lab=VGP}
C {lab_pin.sym} 160 2330 0 0 {name=l482 lab=VSS}
T {why: estimated wire load on VGP} 120 2350 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 320 2300 0 0 {name=CW_VCP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 320 2270 0 0 {name=l483 lab=VCP}
C {lab_pin.sym} 320 2330 0 0 {name=l484 lab=VSS}
T {why: estimated wire load on VCP} 280 2350 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 480 2300 0 0 {name=CW_XB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 2270 0 0 {name=l485 lab=XB}
C {lab_pin.sym} 480 2330 0 0 {name=l486 lab=VSS}
T {why: estimated wire load on XB} 440 2350 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 640 2300 0 0 {name=CW_NG model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 640 2270 0 0 {name=l487 lab=NG}
C {lab_pin.sym} 640 2330 0 0 {name=l488 lab=VSS}
T {why: estimated wire load on NG} 600 2350 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 800 2300 0 0 {name=CW_PG model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 2270 0 0 {name=l489 lab=PG}
C {lab_pin.sym} 800 2330 0 0 {name=l490 lab=VSS}
T {why: estimated wire load on PG} 760 2350 0 0 0.12 0.12 {}
