#!/usr/bin/env python3
"""Types out the xschem symbols cells/*.sym: pins in the port order of each cell's .subckt
(NETLIST_DIR/CELL.spice as `make netlists` writes it, or the hand-written cells/CELL.spice),
directions from the cell's .sch pins where it has a schematic.

usage: symbols.py NETLIST_DIR OUT_DIR
"""

import os
import re
import sys

CELLS_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CODES = "CODE4 CODE3 CODE2 CODE1 CODE0"
LOGIC = "L_CODE4 L_CODE3 L_CODE2 L_CODE1 L_CODE0 L_HALFS L_DONE L_CMPCLK L_CMPEN"

# pin sides: top, left, right, bottom
SIDES = {
    "gembar_prereg": ("VDD", "XA XAG", "VPS IBUF ICMP", "VSS"),
    "gembar_core": ("VPS", "FBT G4 G3 G2 G1 G0 GH LX LG", "VBG FB", "VSS"),
    "gembar_buf": ("VPS", "INP INN IBIAS", "OUT", "VSS"),
    "gembar_filt": ("", "IN", "OUT", "VSS"),
    "gembar_preamp": ("VDD VDDD", "INP INN EN IBIAS", "OUTP OUTN", "VSS"),
    "gembar_latch": ("VDDD", "INP INN CLK EN", "Q", "VSS"),
    "gembar_trimdrv": ("VDDD VPS", "D4 D3 D2 D1 D0 DH", "G4 G3 G2 G1 G0 GH", "VSS"),
    "gembar_logic_io": ("VDDD", LOGIC, CODES + " HALFS DONE CMPCLK CMPEN", "VSS"),
    "gembar": ("VDD VDDD", "VREFT " + LOGIC, "VOUT CMP_OUT DONE " + CODES, "VSS"),
}

# pin directions of the hand-written cells, whose other pins are outputs; with no schematic
# their symbols are primitives, and the deck includes their netlists
HAND_WRITTEN = {
    "gembar_logic_io": dict(VDDD="inout", VSS="inout", **{p: "in" for p in LOGIC.split()}),
    "gembar": dict(VDD="inout", VDDD="inout", VSS="inout", VREFT="in",
                   **{p: "in" for p in LOGIC.split()}),
}
PIN_SYMBOLS = {"ipin.sym": "in", "opin.sym": "out", "iopin.sym": "inout"}


def subckt_ports(path, cell):
    text = open(path).read()
    match = re.search(rf"^\.subckt {cell}\b(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not match:
        sys.exit(f"no .subckt {cell} in {path}")
    return [w for w in match.group(1).replace("\n+", " ").split() if "=" not in w]


def schematic_directions(path):
    found = {}
    for sym, label in re.findall(r"^C \{(\w+\.sym)\}.*?\blab=([^\s}]+)", open(path).read(), re.M):
        if sym in PIN_SYMBOLS:
            found[label] = PIN_SYMBOLS[sym]
    return found


def symbol(cell, ports, directions):
    top, left, right, bottom = (s.split() for s in SIDES[cell])
    placed = top + left + right + bottom
    if sorted(placed) != sorted(ports):
        sys.exit(f"{cell}: sides {sorted(placed)} against ports {sorted(ports)}")

    rows = max(len(left), len(right))
    longest = max((len(p) for p in left), default=0) + max((len(p) for p in right), default=0)
    width = max(140, 40 * (len(top) + 1), 40 * (len(bottom) + 1), 20 * (-(-(6 * longest + 60) // 20)))
    height = max(80, 40 * (-(-(20 * (rows + 2) + 20) // 40)))
    x0, y0 = width // 2, height // 2

    where = {}
    for i, p in enumerate(left):
        where[p] = (-x0 - 20, -y0 + 20 * (i + 1), -x0, "left")
    for i, p in enumerate(right):
        where[p] = (x0 + 20, -y0 + 20 * (i + 1), x0, "right")
    for side, pins, y in (("top", top, -y0 - 20), ("bottom", bottom, y0 + 20)):
        for i, p in enumerate(pins):
            x = -20 * (len(pins) - 1) + 40 * i
            where[p] = (x, y, -y0 if side == "top" else y0, side)

    kind = "subcircuit" if cell not in HAND_WRITTEN else "primitive"
    out = ["v {xschem version=3.4.7 file_version=1.2",
           "* typed out by cells/gen/symbols.py from the cell's netlist; edit the script, not this file",
           "}",
           "G {}",
           f'K {{type={kind}\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}',
           "V {}", "S {}", "E {}"]
    for a, b, c, d in ((-x0, -y0, x0, -y0), (-x0, y0, x0, y0), (-x0, -y0, -x0, y0), (x0, -y0, x0, y0)):
        out.append(f"L 4 {a} {b} {c} {d} {{}}")
    for p in ports:
        x, y, edge, side = where[p]
        if side in ("left", "right"):
            out.append(f"L 4 {x} {y} {edge} {y} {{}}")
        else:
            out.append(f"L 4 {x} {y} {x} {edge} {{}}")
    for p in ports:
        x, y = where[p][:2]
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={directions[p]}}}")
    for p in ports:
        x, y, edge, side = where[p]
        if side == "left":
            out.append(f"T {{{p}}} {edge + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        elif side == "right":
            out.append(f"T {{{p}}} {edge - 5} {y - 6} 0 1 0.2 0.2 {{}}")
        elif side == "top":
            out.append(f"T {{{p}}} {x} {edge + 4} 0 0 0.2 0.2 {{hcenter=true}}")
        else:
            out.append(f"T {{{p}}} {x} {edge - 16} 0 0 0.2 0.2 {{hcenter=true}}")
    out.append(f"T {{@symname}} 0 {-y0 + 20 * (rows + 1) - 8} 0 0 0.3 0.3 {{hcenter=true}}")
    out.append(f"T {{@name}} {x0} {-y0 - 16} 0 1 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    netlists, out_dir = sys.argv[1:]
    os.makedirs(out_dir, exist_ok=True)
    for cell in SIDES:
        if cell in HAND_WRITTEN:
            ports = subckt_ports(os.path.join(CELLS_DIR, cell + ".spice"), cell)
            directions = {p: HAND_WRITTEN[cell].get(p, "out") for p in ports}
        else:
            ports = subckt_ports(os.path.join(netlists, cell + ".spice"), cell)
            directions = schematic_directions(os.path.join(CELLS_DIR, cell + ".sch"))
            missing = [p for p in ports if p not in directions]
            if missing:
                sys.exit(f"{cell}: no pin in the schematic for {' '.join(missing)}")
        with open(os.path.join(out_dir, cell + ".sym"), "w") as f:
            f.write(symbol(cell, ports, directions))


if __name__ == "__main__":
    main()
