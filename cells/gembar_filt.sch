v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gembar_filt: output RC low-pass of the reference, IN (buffer output) to OUT (VOUT).} 0 -300 0 0 0.3 0.3 {}
T {R_F = 4 x 13.0 kOhm rppd = 52 kOhm; C_F = 4 x 5.05 pF cap_cmim = 20.2 pF.} 0 -270 0 0 0.3 0.3 {}
T {With the 10 pF load: pole 1/(2 pi 52k 30.7p) = 100 kHz, tau = 1.6 us; 40 dB down at 10 MHz (38 dB at fast_hot, low R and C).} 0 -240 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=IN}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=OUT}
C {iopin.sym} 0 -140 0 0 {name=p3 lab=VSS}
T {why: rppd 260 Ohm/sq, w=1u l=50u: 49.7 sq + 2 x 35 Ohm heads = 13.0 kOhm each;} 0 -60 0 0 0.2 0.2 {}
T {w=1u keeps the edge error small; four equal straight segments lay out side by side; body on VSS} 0 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 50 0 0 {name=R1 w=1e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 20 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 100 80 0 0 {name=l2 lab=NR1}
C {sg13g2_pr/rppd.sym} 200 50 0 0 {name=R2 w=1e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 20 0 0 {name=l3 lab=NR1}
C {lab_pin.sym} 200 80 0 0 {name=l4 lab=NR2}
C {sg13g2_pr/rppd.sym} 300 50 0 0 {name=R3 w=1e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 20 0 0 {name=l5 lab=NR2}
C {lab_pin.sym} 300 80 0 0 {name=l6 lab=NR3}
C {sg13g2_pr/rppd.sym} 400 50 0 0 {name=R4 w=1e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 20 0 0 {name=l7 lab=NR3}
C {lab_pin.sym} 400 80 0 0 {name=l8 lab=OUT}
T {why: cap_cmim 58u x 58u = 3364 um2 x 1.5 fF/um2 = 5.05 pF each; four equal plates, top plate (PLUS) on OUT} 0 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 230 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 200 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 100 260 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 230 0 0 {name=C2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 200 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 200 260 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 230 0 0 {name=C3 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 200 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 300 260 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 230 0 0 {name=C4 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 200 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} 400 260 0 0 {name=l16 lab=VSS}
