* gembar: the GEMBAR macro's analog top level (hand-written SPICE).
*
* The preregulator makes the quiet pseudo-supply VPS from VDD; the bandgap core, the
* output buffer and the trim drivers run from VPS, never from VDD. The buffer scales the
* core's base voltage VBG by k = 1 + R5/R6 (the divider sits in the core, beside R3/R4)
* and the RC filter hands VOUT out. The comparator (preamplifier on VDD, latch on VDDD)
* compares VOUT with the tester's VREFT while trimming and is powered down otherwise.
*
* The trim logic gembar_sar (SystemVerilog) sits outside this netlist: in a deck it runs
* under ngspice's d_cosim, and its outputs enter here on the L_* pins, each through one
* kit standard cell (gembar_logic_io), as the synthesised logic's own cells would drive
* them. CMP_OUT is the latch's output for the logic to read.
*
* Ports:
*   VDD VDDD VSS          3.0-3.6 V analog rail, 1.08-1.32 V logic rail (may be absent), ground
*   VOUT                  the reference, up to 10 pF, no DC load
*   VREFT                 the tester's 1.2 V reference, read only while trimming
*   CMP_OUT               latch output to the logic (1: VOUT > VREFT)
*   DONE CODE4..CODE0     the logic's outputs after their drivers, for the die
*   L_CODE4..L_CODE0 L_HALFS L_DONE L_CMPCLK L_CMPEN   the logic's outputs (VDDD levels)
*
* The loop-probe pin pairs of the preregulator (XA, XAG) and the core (LX, LG) are tied here; loop benches instantiate
* the leaf cells themselves to break them.
* Needs the kit's standard-cell netlist for gembar_logic_io (the deck includes it).

.subckt gembar VDD VDDD VSS VOUT VREFT CMP_OUT DONE CODE4 CODE3 CODE2 CODE1 CODE0
+ L_CODE4 L_CODE3 L_CODE2 L_CODE1 L_CODE0 L_HALFS L_DONE L_CMPCLK L_CMPEN

* preregulator: VPS about 2.3 V, PTAT bias currents for the buffer and the preamplifier;
* its loop-probe pins XA and XAG tied (the VPS loop closed)
xpre  VDD VSS VPS IBUF ICMP PXA PXA gembar_prereg

* bandgap core: VBG = V_BE + 2 (R4/R3) V_T ln 6; LX and LG tied (the core loop closed)
xcore VPS VSS VBG VBUF FB G4 G3 G2 G1 G0 GH LX LX gembar_core

* buffer in gain k = 1 + R5/R6: non-inverting input VBG, feedback tap FB from the core
xbuf  VPS VSS VBG FB VBUF IBUF gembar_buf

* output filter: R_F 52 kOhm, C_F 20 pF
xfilt VBUF VOUT VSS gembar_filt

* trim comparator: preamplifier (off unless CMPEN) and StrongARM latch
xpa   VDD VDDD VSS VOUT VREFT PAP PAN CMPEN ICMP gembar_preamp
xla   VDDD VSS PAP PAN CMPCLK CMPEN CMP_OUT gembar_latch

* trim drivers: VDDD code bits to VPS gate levels; reset code 10000 with VDDD absent
xtd   VDDD VPS VSS CODE4 CODE3 CODE2 CODE1 CODE0 HALFS G4 G3 G2 G1 G0 GH gembar_trimdrv

* the logic's outputs through kit standard cells
xio   VDDD VSS CODE4 CODE3 CODE2 CODE1 CODE0 HALFS DONE CMPCLK CMPEN
+     L_CODE4 L_CODE3 L_CODE2 L_CODE1 L_CODE0 L_HALFS L_DONE L_CMPCLK L_CMPEN gembar_logic_io

* estimated wire loads of the top-level nets (block to block, a few hundred um each)
xw1 VPS  VSS cparasitic C=100f
xw2 VBG  VSS cparasitic C=30f
xw3 VBUF VSS cparasitic C=30f
xw4 FB   VSS cparasitic C=20f
xw5 VOUT VSS cparasitic C=50f
xw6 IBUF VSS cparasitic C=20f
xw7 ICMP VSS cparasitic C=30f
xw8 G4   VSS cparasitic C=20f
xw9 G3   VSS cparasitic C=20f
xw10 G2  VSS cparasitic C=20f
xw11 G1  VSS cparasitic C=20f
xw12 G0  VSS cparasitic C=20f
xw13 GH  VSS cparasitic C=20f
.ends gembar
