#!/usr/bin/env python3
"""Types out cells/gembar_preamp.sch from the device table below (make schematics-check)."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import write

RL = sys.argv[1] if len(sys.argv) > 1 else "330e-6"
PW, PL, PNG = "200e-6", "1e-6", 20

ports = ["VDD", "VDDD", "VSS", "INP", "INN", "OUTP", "OUTN", "EN", "IBIAS"]
notes = [
    "gembar_preamp: resistively loaded hv PMOS pair ahead of the StrongARM latch of the trim comparator",
    "INP = VOUT behind the RC filter, INN = VREFT. OUTP rises when INP > INN. Gain = (gm/ID)(ID R) = 21 x 0.43 V, 9.0 simulated at tt.",
    "Tail = 5 x IBIAS (about 10 uA); tail x load resistance is below 1.0 V at every corner, so a fully",
    "steered pair cannot lift an output above 1.0 V and the thin-oxide latch never sees more than VDDD.",
    "EN = 0 (VDDD logic level): both supply switches open, tail and outputs held at VSS, no static current.",
    "Pair offset by Pelgrom, hv PMOS delvto 4.5 mV um: 200 um2 a device gives 0.45 mV sigma for the pair.",
    "Pair bulk on the tail: off, the well sits at VSS with the tail and VOUT sees no VDD (-92 dB at 10 MHz, on: -81 dB);",
    "input capacitance 0.40 pF on. The cost is the EN kick: the gate charge swings by about 0.8 pC, VOUT moves 27 mV",
    "on 30 pF and recovers with the filter (1.1 mV after 5 us, 0.04 mV after 10 us): wait 10 us after EN before deciding.",
]
devs = [
    # EN logic and level shifter: no static current in either state
    ("lvp", "MI1", ("1e-6", "0.13e-6", 1), dict(S="VDDD", G="EN", D="ENB", B="VDDD"), "EN inverter on VDDD, minimum-size logic"),
    ("lvn", "MI2", ("0.5e-6", "0.13e-6", 1), dict(D="ENB", G="EN", S="VSS", B="VSS"), "EN inverter pull-down"),
    ("hvn", "ML1", ("4e-6", "0.5e-6", 1), dict(D="ENBH", G="EN", S="VSS", B="VSS"), "level-shift pull-down, wide: wins over ML3 with only 1.08 V of gate drive at -40 C"),
    ("hvn", "ML2", ("4e-6", "0.5e-6", 1), dict(D="ENH", G="ENB", S="VSS", B="VSS"), "matches ML1"),
    ("hvp", "ML3", ("0.5e-6", "2e-6", 1), dict(S="VDD", G="ENH", D="ENBH", B="VDD"), "cross-coupled pull-up, long and narrow so that ML1 overpowers it"),
    ("hvp", "ML4", ("0.5e-6", "2e-6", 1), dict(S="VDD", G="ENBH", D="ENH", B="VDD"), "matches ML3; ENBH = VDD when EN = 0, 0 V when EN = 1"),
    # bias: IBIAS pin is the diode of the tail mirror, switched at its source
    ("hvp", "MSB", ("2e-6", "0.5e-6", 1), dict(S="VDD", G="ENBH", D="SB", B="VDD"), "EN switch in series with the IBIAS diode: no current when EN = 0"),
    ("hvp", "MB", ("4e-6", "8e-6", 1), dict(S="SB", G="IBIAS", D="IBIAS", B="VDD"), "IBIAS diode, 2 uA; long L for a strong-inversion mirror, about 0.35 V overdrive"),
    ("hvp", "MST", ("10e-6", "0.5e-6", 1), dict(S="VDD", G="ENBH", D="ST", B="VDD"), "tail switch, 5 x MSB so that both switches drop the same few mV"),
    ("hvp", "MT[4:0]", ("4e-6", "8e-6", 1), dict(S="ST", G="IBIAS", D="TAIL", B="VDD"), "tail, five units of MB: 10 uA"),
    ("hvn", "MTC", ("1e-6", "0.5e-6", 1), dict(D="TAIL", G="ENBH", S="VSS", B="VSS"), "holds the tail at VSS when off: VDD cannot couple into INP through the pair"),
    # input pair and loads
    ("hvp", "MP", (PW, PL, PNG), dict(S="TAIL", G="INP", D="OUTN", B="TAIL"), "input pair, bulk on the tail (own well); 200 um2 for 0.45 mV pair sigma, weak inversion at 5 uA, gm/ID about 21"),
    ("hvp", "MN", (PW, PL, PNG), dict(S="TAIL", G="INN", D="OUTP", B="TAIL"), "matches MP, separate instance"),
    ("rppd", "RLP", ("1e-6", RL), dict(P="OUTP", M="VSS"), "load, about 85 kOhm: 10 uA x R = 0.85 V at tt; steered output with kickback 0.94 V at tt, 0.99 V at slow_cold; w = 1 um for 0.16 % ratio sigma"),
    ("rppd", "RLN", ("1e-6", RL), dict(P="OUTN", M="VSS"), "matches RLP"),
    ("cmim", "CFP", ("25.8e-6", "25.8e-6"), dict(P="OUTP", M="VSS"), "1.0 pF: holds the latch's clock kickback at OUTP to about 20 mV; RC = 85 ns, settled long before the next decision"),
    ("cmim", "CFN", ("25.8e-6", "25.8e-6"), dict(P="OUTN", M="VSS"), "matches CFP"),
    ("hvn", "MCP", ("1e-6", "0.5e-6", 1), dict(D="OUTP", G="ENBH", S="VSS", B="VSS"), "holds OUTP at VSS when off"),
    ("hvn", "MCN", ("1e-6", "0.5e-6", 1), dict(D="OUTN", G="ENBH", S="VSS", B="VSS"), "holds OUTN at VSS when off"),
]
write(sys.argv[2] if len(sys.argv) > 2 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "gembar_preamp.sch"), ports, devs, notes)
