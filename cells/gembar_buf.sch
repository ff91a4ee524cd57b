v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gembar_buf: two-stage Miller buffer in unity gain (OUT tied to INN at the top level), powered from VPS (2.15-2.45 V).} 0 -420 0 0 0.3 0.3 {}
T {Stage 1: hv NMOS pair M1/M2, PMOS mirror M3/M4, tail MT (4 uA). Stage 2: PMOS M6, sink M7 (8 uA). VPS current 12 uA.} 0 -390 0 0 0.3 0.3 {}
T {Bias: 2 uA PTAT flows into IBIAS (diode MB); MT and M7 are 2 and 4 unit copies of MB. Compensation: CC 5 pF with RZ 35 kOhm.} 0 -360 0 0 0.3 0.3 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VPS}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=INP}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=INN}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=OUT}
C {iopin.sym} 0 -150 0 0 {name=p6 lab=IBIAS}
T {why: bias unit W=8u L=4u: 2 uA at Vgs 0.58-0.80 V, Vdsat 0.15-0.20 V, so the tail stays saturated with 0.34 V at slow_cold} 100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 0 0 0 {name=MB l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 100 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 140 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=VSS}
T {why: tail = 2 units of MB = 4 uA, 2 uA a side} 300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MT[1:0] l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {why: second-stage sink = 4 units of MB = 8 uA; sets gm of M6 and the slew into CC} 500 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M7[3:0] l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
T {why: input pair W=40u L=12u (480 um2): Pelgrom 7 mV um / sqrt(480) x sqrt(2) = 0.45 mV sigma;} 100 140 0 0 0.2 0.2 {}
T {moderate inversion at 2 uA (gm/Id about 13), Vgs 0.68-0.86 V, leaves 0.34 V on the tail at slow_cold; body on VSS (substrate)} 100 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 240 0 0 {name=M1 l=12u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 210 0 0 {name=l13 lab=ND}
C {lab_pin.sym} 100 240 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 140 270 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 140 240 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 240 0 0 {name=M2 l=12u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 0 {name=l17 lab=N1}
C {lab_pin.sym} 300 240 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 340 270 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 340 240 0 1 {name=l20 lab=VSS}
T {why: mirror W=12u L=12u (144 um2): strong inversion (gm3/gm1 about 0.38), so its 4.5 mV um card referred to the input} 100 380 0 0 0.2 0.2 {}
T {is 0.53 mV x gm3/gm1 = 0.2 mV sigma; total about 0.5 mV; Vsg 0.93-1.12 V leaves M1/M2 0.67 V of Vds at slow_cold} 100 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 480 0 0 {name=M3 l=12u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 140 450 0 0 {name=l21 lab=VPS}
C {lab_pin.sym} 100 480 0 0 {name=l22 lab=ND}
C {lab_pin.sym} 140 510 0 0 {name=l23 lab=ND}
C {lab_pin.sym} 140 480 0 1 {name=l24 lab=VPS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 480 0 0 {name=M4 l=12u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 450 0 0 {name=l25 lab=VPS}
C {lab_pin.sym} 300 480 0 0 {name=l26 lab=ND}
C {lab_pin.sym} 340 510 0 0 {name=l27 lab=N1}
C {lab_pin.sym} 340 480 0 1 {name=l28 lab=VPS}
T {why: W/L 20u/5u = 4 x the mirror's W/L for 4 x its current: equal Vsg, so N1 sits at ND and the systematic offset is a few uV;} 500 380 0 0 0.2 0.2 {}
T {L=5u keeps its gate load on N1 small (second pole); gm6 34-46 uS; the loop gain at 1 Hz stays above 100 dB} 500 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 480 0 0 {name=M6 l=5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l29 lab=VPS}
C {lab_pin.sym} 500 480 0 0 {name=l30 lab=N1}
C {lab_pin.sym} 540 510 0 0 {name=l31 lab=OUT}
C {lab_pin.sym} 540 480 0 1 {name=l32 lab=VPS}
T {why: CC 58u x 58u cap_cmim = 5.05 pF: gm1/CC puts the loop's unity gain near 0.5 MHz, below the filter-loaded output pole;} 100 620 0 0 0.2 0.2 {}
T {RZ = 2 x 17.5 kOhm rppd (w=1u l=67.5u) is about 1.4/gm6: it moves the right-half-plane zero gm6/CC into the left half plane at a few MHz, where its lead offsets the output pole} 100 640 0 0 0.2 0.2 {}
T {and gives 66-88 degrees over corners with and without the 10 pF load; bottom plate (MINUS) on the low-impedance OUT} 100 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 740 0 0 {name=RZ1 w=1e-6 l=67.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 710 0 0 {name=l33 lab=N1}
C {lab_pin.sym} 120 770 0 0 {name=l34 lab=NZ}
C {sg13g2_pr/rppd.sym} 220 740 0 0 {name=RZ2 w=1e-6 l=67.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 710 0 0 {name=l35 lab=NZ}
C {lab_pin.sym} 220 770 0 0 {name=l36 lab=NC}
C {sg13g2_pr/cap_cmim.sym} 340 740 0 0 {name=CC model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 710 0 0 {name=l37 lab=NC}
C {lab_pin.sym} 340 770 0 0 {name=l38 lab=OUT}
