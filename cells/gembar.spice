.subckt gembar VDD VDDD VSS VOUT VREFT CMP_OUT DONE CODE4 CODE3 CODE2 CODE1 CODE0
+ L_CODE4 L_CODE3 L_CODE2 L_CODE1 L_CODE0 L_HALFS L_DONE L_CMPCLK L_CMPEN

* preregulator, loop-probe pins XA and XAG tied
xpre  VDD VSS VPS IBUF ICMP PXA PXA gembar_prereg

* bandgap core, loop-probe pins LX and LG tied
xcore VPS VSS VBG VBUF FB G4 G3 G2 G1 G0 GH LX LX gembar_core

* buffer in gain k = 1 + R5/R6, the divider inside the core
xbuf  VPS VSS VBG FB VBUF IBUF gembar_buf

* output filter, 52 kOhm and 20 pF
xfilt VBUF VOUT VSS gembar_filt

* trim comparator: preamplifier and StrongARM latch
xpa   VDD VDDD VSS VOUT VREFT PAP PAN CMPEN ICMP gembar_preamp
xla   VDDD VSS PAP PAN CMPCLK CMPEN CMP_OUT gembar_latch

* trim drivers, reset code 10000 with VDDD absent
xtd   VDDD VPS VSS CODE4 CODE3 CODE2 CODE1 CODE0 HALFS G4 G3 G2 G1 G0 GH gembar_trimdrv

* logic outputs through kit standard cells, whose netlist the deck includes
xio   VDDD VSS CODE4 CODE3 CODE2 CODE1 CODE0 HALFS DONE CMPCLK CMPEN
+     L_CODE4 L_CODE3 L_CODE2 L_CODE1 L_CODE0 L_HALFS L_DONE L_CMPCLK L_CMPEN gembar_logic_io

* estimated top-level wire loads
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
