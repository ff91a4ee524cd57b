* gembar_logic_io: the drivers that carry gembar_sar's nine outputs into the analog.
* Each output of the logic (an XSPICE dac_bridge in a d_cosim deck, the synthesised
* logic's own output in the macro) drives one kit standard cell on VDDD/VSS, and only
* the cell's output reaches the analog: real output impedance, real edges, real VDDD
* levels and the cell's own supply current. Non-inverting buffers keep the logic's polarity.
* The stdcell netlist (sg13g2_stdcell.spice) is included by the deck or the top, not here.
*
* Ports:
*   VDDD VSS                       logic rail 1.08-1.32 V and ground
*   CODE4..CODE0                   to gembar_trimdrv D4..D0 (trim code, 1 = segment in)
*   HALFS                          to gembar_trimdrv DH (1 = HALF segment shorted, search running)
*   DONE                           to the macro's DONE pin
*   CMPCLK                         to gembar_latch CLK (one 1 us pulse a decision)
*   CMPEN                          to gembar_preamp EN (comparator powered while 1)
*   L_CODE4..L_CODE0 L_HALFS L_DONE L_CMPCLK L_CMPEN   the same signals from the logic
.subckt gembar_logic_io VDDD VSS CODE4 CODE3 CODE2 CODE1 CODE0 HALFS DONE CMPCLK CMPEN
+ L_CODE4 L_CODE3 L_CODE2 L_CODE1 L_CODE0 L_HALFS L_DONE L_CMPCLK L_CMPEN
* buf_1: each load is one or two minimum gates (a level shifter's input pair, the latch's
* clock inverter, the preamplifier's enable), a few fF, so the weakest buffer has ns edges.
XB4  CODE4  L_CODE4  VDDD VSS sg13g2_buf_1
XB3  CODE3  L_CODE3  VDDD VSS sg13g2_buf_1
XB2  CODE2  L_CODE2  VDDD VSS sg13g2_buf_1
XB1  CODE1  L_CODE1  VDDD VSS sg13g2_buf_1
XB0  CODE0  L_CODE0  VDDD VSS sg13g2_buf_1
XBH  HALFS  L_HALFS  VDDD VSS sg13g2_buf_1
XBD  DONE   L_DONE   VDDD VSS sg13g2_buf_1
XBC  CMPCLK L_CMPCLK VDDD VSS sg13g2_buf_1
XBE  CMPEN  L_CMPEN  VDDD VSS sg13g2_buf_1
.ends gembar_logic_io
