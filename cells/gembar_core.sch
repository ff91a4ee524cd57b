v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gembar_core: Brokaw-type bandgap core on the pseudo-supply VPS.
VBG = V_BE(Q12) + 2 (R4/R3) V_T ln 6, the base node of Q11/Q12, driven by the follower MNO.
Q11 = 72 unit npn13G2, Q12 = 12 units: emitter ratio n = 6, separate instances (one IS draw each).
I = V_T ln 6 / R3 = 2 uA a branch at 27 C (R3 = 5 units of 4.58 kOhm).
The buffer scales VBG by k = 1 + R5/R6 = 1 + 2/13 = 1.154 to VOUT (R5, R6 are here, matched units).
Trim: R4 = fixed part + five binary segments + HALF at its ground end; bit = 1 opens the switch
MSWk and puts its segment in (VOUT up, LSB about 2.8 mV at VOUT). Each segment sits in series
with an always-on switch MONk equal to MSWk, so that its weight is its resistance alone.
The loop is broken for the return-ratio probe between LX (loop node) and LG (follower gate);
the top ties them.} -1200 -1200 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -900 0 0 {name=p1 lab=VPS}
C {iopin.sym} -1200 -870 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1200 -840 0 0 {name=p3 lab=VBG}
C {iopin.sym} -1200 -810 0 0 {name=p4 lab=FBT}
C {iopin.sym} -1200 -780 0 0 {name=p5 lab=FB}
C {iopin.sym} -1200 -750 0 0 {name=p6 lab=G4}
C {iopin.sym} -1200 -720 0 0 {name=p7 lab=G3}
C {iopin.sym} -1200 -690 0 0 {name=p8 lab=G2}
C {iopin.sym} -1200 -660 0 0 {name=p9 lab=G1}
C {iopin.sym} -1200 -630 0 0 {name=p10 lab=G0}
C {iopin.sym} -1200 -600 0 0 {name=p11 lab=GH}
C {iopin.sym} -1200 -570 0 0 {name=p12 lab=LX}
C {iopin.sym} -1200 -540 0 0 {name=p13 lab=LG}
T {PMOS mirror, diode on the Q11 side, output LX on the Q12 side (VBG up: I12 > I11, LX down).
20u/10u: W*L = 200 um2, 0.3 mV sigma a device; V_SG 0.92 V at tt leaves LX room at VPS = 2.15 V} -800 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -900 0 0 {name=MP11 l=10u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -930 0 1 {name=l1 lab=VPS}
C {lab_pin.sym} -720 -900 0 0 {name=l2 lab=d11}
C {lab_pin.sym} -680 -870 0 1 {name=l3 lab=d11}
C {lab_pin.sym} -680 -900 0 1 {name=l4 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -900 0 0 {name=MP12 l=10u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -930 0 1 {name=l5 lab=VPS}
C {lab_pin.sym} -420 -900 0 0 {name=l6 lab=d11}
C {lab_pin.sym} -380 -870 0 1 {name=l7 lab=LX}
C {lab_pin.sym} -380 -900 0 1 {name=l8 lab=VPS}
T {Cascodes: gates on LX, so collectors sit at LX - V_GS = VBG + (V_GS(MNO) - V_GS(MN1)), about
VBG, and V_CE = V_BE (0.45-0.75 V); with the core off LX and the collectors are low (no float-up).
40u/0.5u at 2 uA matches MNO's current density. MN2 is diode-connected: its drain is LX.} -800 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -700 0 0 {name=MN1 l=0.5u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -730 0 1 {name=l9 lab=d11}
C {lab_pin.sym} -720 -700 0 0 {name=l10 lab=LX}
C {lab_pin.sym} -680 -670 0 1 {name=l11 lab=c11}
C {lab_pin.sym} -680 -700 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -700 0 0 {name=MN2 l=0.5u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -730 0 1 {name=l13 lab=LX}
C {lab_pin.sym} -420 -700 0 0 {name=l14 lab=LX}
C {lab_pin.sym} -380 -670 0 1 {name=l15 lab=c12}
C {lab_pin.sym} -380 -700 0 1 {name=l16 lab=VSS}
T {Q11: 72 units (n = 6 against Q12), one instance each: IS sigma 10 % / sqrt(72)} -800 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -700 -500 0 0 {name=Q11[71:0] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} -680 -530 0 1 {name=l17 lab=c11}
C {lab_pin.sym} -720 -500 0 0 {name=l18 lab=VBG}
C {lab_pin.sym} -680 -470 0 1 {name=l19 lab=e11}
C {lab_pin.sym} -680 -500 0 1 {name=l20 lab=VSS}
T {Q12: 12 units} -400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -400 -500 0 0 {name=Q12[11:0] model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} -380 -530 0 1 {name=l21 lab=c12}
C {lab_pin.sym} -420 -500 0 0 {name=l22 lab=VBG}
C {lab_pin.sym} -380 -470 0 1 {name=l23 lab=e12}
C {lab_pin.sym} -380 -500 0 1 {name=l24 lab=VSS}
T {R3, R4 and the trim segments: one rppd unit, w 2u l 35.1u (4.58 kOhm).
R3 = 5 units = 22.9 kOhm: I = V_T ln 6 / R3 = 2 uA} -800 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -300 0 0 {name=R3[4:0] w=2e-6 l=35.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -330 0 0 {name=l25 lab=e11,r3[3:0]}
C {lab_pin.sym} -700 -270 0 0 {name=l26 lab=r3[3:0],e12}
T {R4 fixed part: 20 units = 91.7 kOhm; with code 10000 R4 = 100.9 kOhm,
near the zero-TC ratio R4/R3 = 4.45 found at tt with VBG = 1.04 V} -400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -300 0 0 {name=R4F[19:0] w=2e-6 l=35.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -330 0 0 {name=l27 lab=e12,r4f[18:0]}
C {lab_pin.sym} -400 -270 0 0 {name=l28 lab=r4f[18:0],t4}
T {Trim segments: LSB = 8 units in parallel (573 Ohm, 2.8 mV at VOUT); segment k = 2^k LSB as
units in series or in parallel, then its always-on MONk (gate VPS); MSWk shorts segment and MONk together.
Switches 20u/0.5u hv NMOS: Ron about 60 Ohm at V_GS 2 V, matched pairs cancel. Bit 4 first.} -100 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -200 0 0 {name=RS4[1:0] w=2e-6 l=35.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -230 0 0 {name=l31 lab=t4,s4}
C {lab_pin.sym} -100 -170 0 0 {name=l32 lab=s4,m4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MON4 l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l33 lab=m4}
C {lab_pin.sym} -20 -200 0 0 {name=l34 lab=VPS}
C {lab_pin.sym} 20 -170 0 1 {name=l35 lab=t3}
C {lab_pin.sym} 20 -200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -200 0 0 {name=MSW4 l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -230 0 1 {name=l37 lab=t4}
C {lab_pin.sym} 130 -200 0 0 {name=l38 lab=G4}
C {lab_pin.sym} 170 -170 0 1 {name=l39 lab=t3}
C {lab_pin.sym} 170 -200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/rppd.sym} -100 -50 0 0 {name=RS3 w=2e-6 l=35.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -80 0 0 {name=l41 lab=t3}
C {lab_pin.sym} -100 -20 0 0 {name=l42 lab=m3}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -50 0 0 {name=MON3 l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l43 lab=m3}
C {lab_pin.sym} -20 -50 0 0 {name=l44 lab=VPS}
C {lab_pin.sym} 20 -20 0 1 {name=l45 lab=t2}
C {lab_pin.sym} 20 -50 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -50 0 0 {name=MSW3 l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -80 0 1 {name=l47 lab=t3}
C {lab_pin.sym} 130 -50 0 0 {name=l48 lab=G3}
C {lab_pin.sym} 170 -20 0 1 {name=l49 lab=t2}
C {lab_pin.sym} 170 -50 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/rppd.sym} -100 100 0 0 {name=RS2[1:0] w=2e-6 l=35.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 70 0 0 {name=l51 lab=t2}
C {lab_pin.sym} -100 130 0 0 {name=l52 lab=m2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MON2 l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l53 lab=m2}
C {lab_pin.sym} -20 100 0 0 {name=l54 lab=VPS}
C {lab_pin.sym} 20 130 0 1 {name=l55 lab=t1}
C {lab_pin.sym} 20 100 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 100 0 0 {name=MSW2 l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=l57 lab=t2}
C {lab_pin.sym} 130 100 0 0 {name=l58 lab=G2}
C {lab_pin.sym} 170 130 0 1 {name=l59 lab=t1}
C {lab_pin.sym} 170 100 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/rppd.sym} -100 250 0 0 {name=RS1[3:0] w=2e-6 l=35.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 220 0 0 {name=l61 lab=t1}
C {lab_pin.sym} -100 280 0 0 {name=l62 lab=m1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MON1 l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l63 lab=m1}
C {lab_pin.sym} -20 250 0 0 {name=l64 lab=VPS}
C {lab_pin.sym} 20 280 0 1 {name=l65 lab=t0}
C {lab_pin.sym} 20 250 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 250 0 0 {name=MSW1 l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 220 0 1 {name=l67 lab=t1}
C {lab_pin.sym} 130 250 0 0 {name=l68 lab=G1}
C {lab_pin.sym} 170 280 0 1 {name=l69 lab=t0}
C {lab_pin.sym} 170 250 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/rppd.sym} -100 400 0 0 {name=RS0[7:0] w=2e-6 l=35.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 370 0 0 {name=l71 lab=t0}
C {lab_pin.sym} -100 430 0 0 {name=l72 lab=m0}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MON0 l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l73 lab=m0}
C {lab_pin.sym} -20 400 0 0 {name=l74 lab=VPS}
C {lab_pin.sym} 20 430 0 1 {name=l75 lab=th}
C {lab_pin.sym} 20 400 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 400 0 0 {name=MSW0 l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 370 0 1 {name=l77 lab=t0}
C {lab_pin.sym} 130 400 0 0 {name=l78 lab=G0}
C {lab_pin.sym} 170 430 0 1 {name=l79 lab=th}
C {lab_pin.sym} 170 400 0 1 {name=l80 lab=VSS}
T {HALF: 16 units in parallel (half an LSB), in only outside the search (GH low)} -100 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 550 0 0 {name=RSH[15:0] w=2e-6 l=35.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 520 0 0 {name=l81 lab=th}
C {lab_pin.sym} -100 580 0 0 {name=l82 lab=mh}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 550 0 0 {name=MONH l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l83 lab=mh}
C {lab_pin.sym} -20 550 0 0 {name=l84 lab=VPS}
C {lab_pin.sym} 20 580 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 20 550 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 550 0 0 {name=MSWH l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 520 0 1 {name=l87 lab=th}
C {lab_pin.sym} 130 550 0 0 {name=l88 lab=GH}
C {lab_pin.sym} 170 580 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 170 550 0 1 {name=l90 lab=VSS}
T {Dominant pole of the core loop on LX: 5.4 pF cap_cmim (60 x 60 um) to VSS also shunts
VPS ripple that the mirror's output resistance lets onto LX. Unity gain near 100 kHz, PM 93 deg} 300 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -900 0 0 {name=CLX model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -930 0 0 {name=l91 lab=LX}
C {lab_pin.sym} 400 -870 0 0 {name=l92 lab=VSS}
T {Follower drives the bases: VBG can't exceed VPS - V_SD(MP12) - V_GS(MNO), about 1.4 V, so the
collectors (tied to LX) never saturate and no high latch state exists. 40u/0.5u keeps V_GS
with body effect near 0.75 V so that LX <= 1.95 V at slow_cold with VPS = 2.15 V} 300 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -700 0 0 {name=MNO l=0.5u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l93 lab=VPS}
C {lab_pin.sym} 380 -700 0 0 {name=l94 lab=LG}
C {lab_pin.sym} 420 -670 0 1 {name=l95 lab=VBG}
C {lab_pin.sym} 420 -700 0 1 {name=l96 lab=VSS}
T {Follower load: 8 divider units (320 kOhm, 3.2 uA) to VSS} 300 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -500 0 0 {name=RL[7:0] w=1e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -530 0 0 {name=l97 lab=VBG,rl[6:0]}
C {lab_pin.sym} 400 -470 0 0 {name=l98 lab=rl[6:0],VSS}
T {Output scaling k = 1 + R5/R6, divider unit rppd w 1u l 154u (40 kOhm): R5 = 2 units, R6 = 13
units, k = 1.154 = 1.2 V / VBG0 with VBG0 = 1.040 V, the zero-TC base voltage simulated at tt.
600 kOhm in all: 2 uA from the buffer} 300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R5[1:0] w=1e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l99 lab=FBT,r5}
C {lab_pin.sym} 400 -270 0 0 {name=l100 lab=r5,FB}
C {sg13g2_pr/rppd.sym} 550 -300 0 0 {name=R6[12:0] w=1e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 -330 0 0 {name=l101 lab=FB,r6[11:0]}
C {lab_pin.sym} 550 -270 0 0 {name=l102 lab=r6[11:0],VSS}
T {Start-up (hv MOS only). Inverter MPSUP/MNSDN on VBG: with VBG under about 0.6 V su is high,
sub low, and MPSU pulls LX up: the follower lifts VBG until the npns conduct, after which
I11 > I12 keeps LX rising to the operating point. Released, MPSU has V_GS = 0 (pA leakage).
MPSUP 0.5u/40u limits the inverter's static current to tens of nA} 300 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -50 0 0 {name=MPSUP l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l103 lab=VPS}
C {lab_pin.sym} 380 -50 0 0 {name=l104 lab=VBG}
C {lab_pin.sym} 420 -20 0 1 {name=l105 lab=su}
C {lab_pin.sym} 420 -50 0 1 {name=l106 lab=VPS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MNSDN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l107 lab=su}
C {lab_pin.sym} 380 100 0 0 {name=l108 lab=VBG}
C {lab_pin.sym} 420 130 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -50 0 0 {name=MPSI l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l111 lab=VPS}
C {lab_pin.sym} 580 -50 0 0 {name=l112 lab=su}
C {lab_pin.sym} 620 -20 0 1 {name=l113 lab=sub}
C {lab_pin.sym} 620 -50 0 1 {name=l114 lab=VPS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MNSI l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l115 lab=sub}
C {lab_pin.sym} 580 100 0 0 {name=l116 lab=su}
C {lab_pin.sym} 620 130 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -50 0 0 {name=MPSU l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l119 lab=VPS}
C {lab_pin.sym} 780 -50 0 0 {name=l120 lab=sub}
C {lab_pin.sym} 820 -20 0 1 {name=l121 lab=LX}
C {lab_pin.sym} 820 -50 0 1 {name=l122 lab=VPS}
