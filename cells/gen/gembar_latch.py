#!/usr/bin/env python3
"""Types out cells/gembar_latch.sch from the device table below (make schematics-check)."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import write

IW, IL = "16e-6", "1e-6"
PW, PL = "8e-6", "1e-6"
NW, NL = "8e-6", "2e-6"
TW = "8e-6"
ports = ["VDDD", "VSS", "INP", "INN", "CLK", "Q"]
notes = [
    "gembar_latch: PMOS-input StrongARM latch and NAND set-reset latch, all sg13_lv on VDDD, no static current",
    "CLK = 0: reset, both regenerative outputs OA, OB and the internal nodes XA, XB held at VSS.",
    "CLK rising: evaluate; the input at the lower voltage steers more current, so OB wins when INP > INN.",
    "OB sets and OA resets a NAND latch through equal inverters; both inactive in reset, so Q holds until the next decision.",
    "PMOS inputs suit the 0.45 V input common mode at VDDD = 1.08 V, -40 C. Inputs stay below 1.0 V.",
]
devs = [
    ("lvp", "MC1", ("1e-6", "0.13e-6", 1), dict(S="VDDD", G="CLK", D="CLKB", B="VDDD"), "clock inverter, minimum-size logic"),
    ("lvn", "MC2", ("0.5e-6", "0.13e-6", 1), dict(D="CLKB", G="CLK", S="VSS", B="VSS"), "clock inverter pull-down"),
    ("lvp", "MT", (TW, "0.13e-6", 1), dict(S="VDDD", G="CLKB", D="T", B="VDDD"), "clocked tail, on while CLK = 1; wide for a fast integration phase"),
    ("lvp", "M1", (IW, IL, 8), dict(S="T", G="INP", D="XA", B="VDDD"), "input pair, 16 um2 a device: 0.8 mV pair sigma from lv PMOS delvto 2.2 mV um; about 1.3 mV with its beta mismatch"),
    ("lvp", "M2", (IW, IL, 8), dict(S="T", G="INN", D="XB", B="VDDD"), "matches M1, separate instance"),
    ("lvp", "M3", (PW, PL, 1), dict(S="XA", G="OB", D="OA", B="VDDD"), "cross-coupled PMOS, 8 um2"),
    ("lvp", "M4", (PW, PL, 1), dict(S="XB", G="OA", D="OB", B="VDDD"), "matches M3"),
    ("lvn", "M5", (NW, NL, 1), dict(D="OA", G="OB", S="VSS", B="VSS"), "cross-coupled NMOS, 16 um2: these decide once OA, OB pass the NMOS threshold, so their mismatch is divided by little input gain; at 0.5 um2 they alone gave 7 mV sigma"),
    ("lvn", "M6", (NW, NL, 1), dict(D="OB", G="OA", S="VSS", B="VSS"), "matches M5"),
    ("lvn", "MR1", ("0.5e-6", "0.13e-6", 1), dict(D="OA", G="CLKB", S="VSS", B="VSS"), "reset of OA"),
    ("lvn", "MR2", ("0.5e-6", "0.13e-6", 1), dict(D="OB", G="CLKB", S="VSS", B="VSS"), "reset of OB"),
    ("lvn", "MR3", ("0.5e-6", "0.13e-6", 1), dict(D="XA", G="CLKB", S="VSS", B="VSS"), "reset of XA: no memory of the last decision"),
    ("lvn", "MR4", ("0.5e-6", "0.13e-6", 1), dict(D="XB", G="CLKB", S="VSS", B="VSS"), "reset of XB"),
    # OA, OB through equal inverters: the set-reset latch's state never changes the load on OA, OB
    ("lvp", "MA1", ("1e-6", "0.13e-6", 1), dict(S="VDDD", G="OA", D="OAB", B="VDDD"), "OA inverter: same load on OA whatever the stored state"),
    ("lvn", "MA2", ("0.5e-6", "0.13e-6", 1), dict(D="OAB", G="OA", S="VSS", B="VSS"), "OA inverter"),
    ("lvp", "MA3", ("1e-6", "0.13e-6", 1), dict(S="VDDD", G="OB", D="OBB", B="VDDD"), "OB inverter, matches MA1"),
    ("lvn", "MA4", ("0.5e-6", "0.13e-6", 1), dict(D="OBB", G="OB", S="VSS", B="VSS"), "OB inverter"),
    # NAND set-reset latch, active-low set OBB and reset OAB: QI = NAND(OBB, QBI), QBI = NAND(OAB, QI)
    ("lvp", "MS1", ("1e-6", "0.13e-6", 1), dict(S="VDDD", G="OBB", D="QI", B="VDDD"), "NAND (OBB, QBI)"),
    ("lvp", "MS2", ("1e-6", "0.13e-6", 1), dict(S="VDDD", G="QBI", D="QI", B="VDDD"), "NAND (OBB, QBI)"),
    ("lvn", "MS3", ("1e-6", "0.13e-6", 1), dict(D="QI", G="OBB", S="NA", B="VSS"), "NAND (OBB, QBI), series NMOS"),
    ("lvn", "MS4", ("1e-6", "0.13e-6", 1), dict(D="NA", G="QBI", S="VSS", B="VSS"), "NAND (OBB, QBI), series NMOS"),
    ("lvp", "MS5", ("1e-6", "0.13e-6", 1), dict(S="VDDD", G="OAB", D="QBI", B="VDDD"), "NAND (OAB, QI)"),
    ("lvp", "MS6", ("2e-6", "0.13e-6", 1), dict(S="VDDD", G="QI", D="QBI", B="VDDD"), "NAND (OAB, QI); twice MS2's width so that the latch powers up with QBI high (Q = 0) rather than resting at its balance point with both NANDs conducting"),
    ("lvn", "MS7", ("1e-6", "0.13e-6", 1), dict(D="QBI", G="OAB", S="NB", B="VSS"), "NAND (OAB, QI), series NMOS"),
    ("lvn", "MS8", ("1e-6", "0.13e-6", 1), dict(D="NB", G="QI", S="VSS", B="VSS"), "NAND (OAB, QI), series NMOS"),
    # output buffer: Q = QI through two inverters, so the logic's load stays off the latch
    ("lvp", "MB1", ("1e-6", "0.13e-6", 1), dict(S="VDDD", G="QI", D="QN", B="VDDD"), "output buffer"),
    ("lvn", "MB2", ("0.5e-6", "0.13e-6", 1), dict(D="QN", G="QI", S="VSS", B="VSS"), "output buffer"),
    ("lvp", "MB3", ("2e-6", "0.13e-6", 1), dict(S="VDDD", G="QN", D="Q", B="VDDD"), "output driver"),
    ("lvn", "MB4", ("1e-6", "0.13e-6", 1), dict(D="Q", G="QN", S="VSS", B="VSS"), "output driver"),
]
write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "gembar_latch.sch"), ports, devs, notes)
