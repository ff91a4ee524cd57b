.subckt gembar_logic_io VDDD VSS CODE4 CODE3 CODE2 CODE1 CODE0 HALFS DONE CMPCLK CMPEN
+ L_CODE4 L_CODE3 L_CODE2 L_CODE1 L_CODE0 L_HALFS L_DONE L_CMPCLK L_CMPEN
* buf_1: each load is one or two minimum gates of a few fF, so the weakest buffer gives
* ns edges; the deck includes the kit's stdcell netlist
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
