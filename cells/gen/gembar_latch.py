#!/usr/bin/env python3
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import write

IW, IL = "16e-6", "1e-6"
PW, PL = "8e-6", "1e-6"
NW, NL = "8e-6", "2e-6"
TW = "8e-6"
ports = ["VDDD", "VSS", "INP", "INN", "CLK", "EN", "Q"]
notes = [
    "gembar_latch: PMOS-input StrongARM latch and NAND set-reset latch, all sg13_lv on VDDD, no static current",
    "CLK = 0 resets OA, OB, XA, XB to VSS; CLK = 1 evaluates, OB wins when INP > INN; Q holds until the next decision.",
    "Power-up with VDDD arriving late gives Q = 0 from the sizes of MS3, MS4, MS6 together with CQB and CQI.",
    "EN = 0 (comparator off, the logic in reset) holds QBI high, so Q = 0 between clocks, also after VDDD was lost.",
]
devs = [
    ("lvp", "MC1", ("1e-6", "0.13e-6", 1), dict(S="VDDD", G="CLK", D="CLKB", B="VDDD"), "clock inverter"),
    ("lvn", "MC2", ("0.5e-6", "0.13e-6", 1), dict(D="CLKB", G="CLK", S="VSS", B="VSS"), "clock inverter"),
    ("lvp", "MT", (TW, "0.13e-6", 1), dict(S="VDDD", G="CLKB", D="T", B="VDDD"), "clocked tail"),
    ("lvp", "M1", (IW, IL, 8), dict(S="T", G="INP", D="XA", B="VDDD"), "input pair, 16 um2"),
    ("lvp", "M2", (IW, IL, 8), dict(S="T", G="INN", D="XB", B="VDDD"), "input pair"),
    ("lvp", "M3", (PW, PL, 1), dict(S="XA", G="OB", D="OA", B="VDDD"), "cross-coupled PMOS"),
    ("lvp", "M4", (PW, PL, 1), dict(S="XB", G="OA", D="OB", B="VDDD"), "cross-coupled PMOS"),
    ("lvn", "M5", (NW, NL, 1), dict(D="OA", G="OB", S="VSS", B="VSS"), "cross-coupled NMOS, 16 um2: at 0.5 um2 they alone gave 7 mV of offset"),
    ("lvn", "M6", (NW, NL, 1), dict(D="OB", G="OA", S="VSS", B="VSS"), "cross-coupled NMOS"),
    ("lvn", "MR1", ("0.5e-6", "0.13e-6", 1), dict(D="OA", G="CLKB", S="VSS", B="VSS"), "reset"),
    ("lvn", "MR2", ("0.5e-6", "0.13e-6", 1), dict(D="OB", G="CLKB", S="VSS", B="VSS"), "reset"),
    ("lvn", "MR3", ("0.5e-6", "0.13e-6", 1), dict(D="XA", G="CLKB", S="VSS", B="VSS"), "reset"),
    ("lvn", "MR4", ("0.5e-6", "0.13e-6", 1), dict(D="XB", G="CLKB", S="VSS", B="VSS"), "reset"),
    # equal inverters, so that the stored state never loads OA and OB unequally
    ("lvp", "MA1", ("1e-6", "0.13e-6", 1), dict(S="VDDD", G="OA", D="OAB", B="VDDD"), "OA inverter"),
    ("lvn", "MA2", ("0.5e-6", "0.13e-6", 1), dict(D="OAB", G="OA", S="VSS", B="VSS"), "OA inverter"),
    ("lvp", "MA3", ("1e-6", "0.13e-6", 1), dict(S="VDDD", G="OB", D="OBB", B="VDDD"), "OB inverter"),
    ("lvn", "MA4", ("0.5e-6", "0.13e-6", 1), dict(D="OBB", G="OB", S="VSS", B="VSS"), "OB inverter"),
    # set-reset latch: QI = NAND(OBB, QBI), QBI = NAND(OAB, QI, EN)
    ("lvp", "MS1", ("1e-6", "0.13e-6", 1), dict(S="VDDD", G="OBB", D="QI", B="VDDD"), "NAND (OBB, QBI)"),
    ("lvp", "MS2", ("1e-6", "0.13e-6", 1), dict(S="VDDD", G="QBI", D="QI", B="VDDD"), "NAND (OBB, QBI)"),
    ("lvn", "MS3", ("2e-6", "0.13e-6", 1), dict(D="QI", G="OBB", S="NA", B="VSS"), "NAND (OBB, QBI), twice MS7 for the power-up state"),
    ("lvn", "MS4", ("2e-6", "0.13e-6", 1), dict(D="NA", G="QBI", S="VSS", B="VSS"), "NAND (OBB, QBI), twice MS8 for the power-up state"),
    ("lvp", "MS5", ("1e-6", "0.13e-6", 1), dict(S="VDDD", G="OAB", D="QBI", B="VDDD"), "NAND (OAB, QI, EN)"),
    ("lvp", "MS6", ("4e-6", "0.13e-6", 1), dict(S="VDDD", G="QI", D="QBI", B="VDDD"), "NAND (OAB, QI, EN), four times MS2 for the power-up state"),
    ("lvn", "MS7", ("1e-6", "0.13e-6", 1), dict(D="QBI", G="OAB", S="NB", B="VSS"), "NAND (OAB, QI, EN)"),
    ("lvn", "MS8", ("1e-6", "0.13e-6", 1), dict(D="NB", G="QI", S="NC", B="VSS"), "NAND (OAB, QI, EN)"),
    ("lvn", "MS9", ("2e-6", "0.13e-6", 1), dict(D="NC", G="EN", S="VSS", B="VSS"), "NAND (OAB, QI, EN), wide so as not to slow QBI's fall"),
    ("lvp", "MS10", ("1e-6", "0.13e-6", 1), dict(S="VDDD", G="EN", D="QBI", B="VDDD"), "EN = 0 sets QBI"),
    ("cmim", "CQB", ("5.2e-6", "5.2e-6"), dict(P="QBI", M="VDDD"), "40 fF; MS6's gate couples QI to VDDD while VDDD rises, and at -40 C that alone set Q = 1"),
    ("cmim", "CQI", ("5.2e-6", "5.2e-6"), dict(P="QI", M="VSS"), "40 fF, holds QI down while VDDD rises"),
    # output buffer
    ("lvp", "MB1", ("1e-6", "0.13e-6", 1), dict(S="VDDD", G="QI", D="QN", B="VDDD"), "output buffer"),
    ("lvn", "MB2", ("0.5e-6", "0.13e-6", 1), dict(D="QN", G="QI", S="VSS", B="VSS"), "output buffer"),
    ("lvp", "MB3", ("2e-6", "0.13e-6", 1), dict(S="VDDD", G="QN", D="Q", B="VDDD"), "output driver"),
    ("lvn", "MB4", ("1e-6", "0.13e-6", 1), dict(D="Q", G="QN", S="VSS", B="VSS"), "output driver"),
    # wire loads
    ("wire", "CW_T", "10f", dict(P="T", M="VSS"), "wire"),
    ("wire", "CW_OA", "5f", dict(P="OA", M="VSS"), "wire"),
    ("wire", "CW_OB", "5f", dict(P="OB", M="VSS"), "wire"),
    ("wire", "CW_XA", "5f", dict(P="XA", M="VSS"), "wire"),
    ("wire", "CW_XB", "5f", dict(P="XB", M="VSS"), "wire"),
]
write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "gembar_latch.sch"), ports, devs, notes)
