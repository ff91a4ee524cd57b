#!/usr/bin/env python3
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import write

RL = sys.argv[1] if len(sys.argv) > 1 else "330e-6"
PW, PL, PNG = "400e-6", "1e-6", 40

ports = ["VDD", "VDDD", "VSS", "INP", "INN", "OUTP", "OUTN", "EN", "IBIAS"]
notes = [
    "gembar_preamp: hv PMOS pair with rppd loads ahead of the StrongARM latch; OUTP rises when INP > INN",
    "The tail is PTAT (5 x ICMP), so tail x RL, 0.86 V at 27 C, passes 1.1 V at 125 C.",
    "The clamp MCLP/MCLN limits a steered output to (tail x RL + clamp drop) / 2, under 1.0 V, and draws nothing near balance.",
    "EN = 0: both supply switches open, tail and outputs held at VSS, so VDD cannot reach VOUT through the pair.",
]
devs = [
    # EN inverter and level shifter
    ("lvp", "MI1", ("1e-6", "0.13e-6", 1), dict(S="VDDD", G="EN", D="ENB", B="VDDD"), "EN inverter"),
    ("lvn", "MI2", ("0.5e-6", "0.13e-6", 1), dict(D="ENB", G="EN", S="VSS", B="VSS"), "EN inverter"),
    ("hvn", "ML1", ("4e-6", "0.5e-6", 1), dict(D="ENBH", G="EN", S="VSS", B="VSS"), "wide: overpowers ML3 with 1.08 V of gate drive at -40 C"),
    ("hvn", "ML2", ("4e-6", "0.5e-6", 1), dict(D="ENH", G="ENB", S="VSS", B="VSS"), "level shifter"),
    ("hvp", "ML3", ("0.5e-6", "2e-6", 1), dict(S="VDD", G="ENH", D="ENBH", B="VDD"), "level shifter, weak"),
    ("hvp", "ML4", ("0.5e-6", "2e-6", 1), dict(S="VDD", G="ENBH", D="ENH", B="VDD"), "level shifter, weak"),
    ("hvp", "MLU", ("0.3e-6", "50e-6", 1), dict(S="VDD", G="VSS", D="ENBH", B="VDD"), "0.6 uA while on; without VDDD nothing else holds ENBH, and the level shifter used to settle with the comparator on"),
    # bias
    ("hvp", "MSB", ("2e-6", "0.5e-6", 1), dict(S="VDD", G="ENBH", D="SB", B="VDD"), "bias switch"),
    ("hvp", "MB", ("4e-6", "8e-6", 1), dict(S="SB", G="IBIAS", D="IBIAS", B="VDD"), "IBIAS diode"),
    ("hvp", "MST", ("10e-6", "0.5e-6", 1), dict(S="VDD", G="ENBH", D="ST", B="VDD"), "tail switch, 5 x MSB"),
    ("hvp", "MT[4:0]", ("4e-6", "8e-6", 1), dict(S="ST", G="IBIAS", D="TAIL", B="VDD"), "tail, 5 x MB"),
    ("hvn", "MTC", ("1e-6", "0.5e-6", 1), dict(D="TAIL", G="ENBH", S="VSS", B="VSS"), "tail to VSS when off"),
    # input pair and loads
    ("hvp", "MP", (PW, PL, PNG), dict(S="TAIL", G="INP", D="OUTN", B="TAIL"), "input pair, own well on the tail; 400 um2 for the pair's offset"),
    ("hvp", "MN", (PW, PL, PNG), dict(S="TAIL", G="INN", D="OUTP", B="TAIL"), "input pair"),
    ("rppd", "RLP", ("1e-6", RL), dict(P="OUTP", M="VSS"), "load"),
    ("rppd", "RLN", ("1e-6", RL), dict(P="OUTN", M="VSS"), "load"),
    ("cmim", "CFP", ("36.5e-6", "36.5e-6"), dict(P="OUTP", M="VSS"), "2.0 pF: absorbs the latch's kickback and the tail's charge when INN steps"),
    ("cmim", "CFN", ("36.5e-6", "36.5e-6"), dict(P="OUTN", M="VSS"), "2.0 pF"),
    ("lvn", "MCLP", ("4e-6", "0.5e-6", 1), dict(D="OUTP", G="OUTP", S="OUTN", B="VSS"), "clamp; lv is safe, no terminal pair sees more than 1.0 V"),
    ("lvn", "MCLN", ("4e-6", "0.5e-6", 1), dict(D="OUTN", G="OUTN", S="OUTP", B="VSS"), "clamp"),
    ("hvn", "MCP", ("1e-6", "0.5e-6", 1), dict(D="OUTP", G="ENBH", S="VSS", B="VSS"), "OUTP to VSS when off"),
    ("hvn", "MCN", ("1e-6", "0.5e-6", 1), dict(D="OUTN", G="ENBH", S="VSS", B="VSS"), "OUTN to VSS when off"),
    # wire loads
    ("wire", "CW_TAIL", "20f", dict(P="TAIL", M="VSS"), "wire"),
    ("wire", "CW_OUTP", "30f", dict(P="OUTP", M="VSS"), "wire to the latch"),
    ("wire", "CW_OUTN", "30f", dict(P="OUTN", M="VSS"), "wire to the latch"),
]
write(sys.argv[2] if len(sys.argv) > 2 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "gembar_preamp.sch"), ports, devs, notes)
