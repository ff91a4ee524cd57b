#!/usr/bin/env python3
"""Checks of the xschem views for `make views-check`.

usage: views_check.py leaves OUT.sch    a schematic that places every symbol of cells/
       views_check.py netlist NETLIST   that schematic's netlist against the cells' ports
       views_check.py op NETLIST        tests/cases/gembar_op.sch's netlist run in ngspice
"""

import glob
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CELLS = os.path.join(ROOT, "cells")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
VOUT_V, VOUT_TOL_V = 1.2, 0.030
NGSPICE_TIMEOUT_S = 120


class CheckError(Exception):
    pass


def symbols():
    found = sorted(glob.glob(os.path.join(CELLS, "*.sym")))
    if not found:
        raise CheckError(f"no symbols in {CELLS}")
    return found


def symbol_pins(path):
    pins = []
    for line in open(path):
        m = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{.*?\bname=(\S+?)[\s}]", line)
        if m:
            x1, y1, x2, y2 = map(float, m.groups()[:4])
            pins.append((m.group(5), round((x1 + x2) / 2), round((y1 + y2) / 2)))
    if not pins:
        raise CheckError(f"{path}: no pins")
    return pins


def cell_ports(cell):
    """The .subckt ports of CELL as signoff and the benches instantiate it: the netlist of
    its schematic from `make netlists`, or the hand-written netlist."""
    if os.path.isfile(os.path.join(CELLS, cell + ".sch")):
        path = os.path.join(ROOT, "build", "cells", cell + ".spice")
    else:
        path = os.path.join(CELLS, cell + ".spice")
    if not os.path.isfile(path):
        raise CheckError(f"missing netlist {path}")
    ports = subckt_headers(open(path).read()).get(cell)
    if ports is None:
        raise CheckError(f"no .subckt {cell} in {path}")
    return ports


def joined_lines(text):
    return text.replace("\n+", " ").splitlines()


def subckt_headers(text):
    out = {}
    for line in joined_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            out[words[1]] = [w for w in words[2:] if "=" not in w]
    return out


def subckt_body(text, cell):
    match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        return None
    return [l for l in joined_lines(match.group(0)) if l.strip() and not l.startswith("*")]


def write_leaves(out):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for k, path in enumerate(symbols()):
        cell = os.path.basename(path)[:-4]
        x0 = 600 * k
        lines.append(f"C {{{path}}} {x0} 0 0 0 {{name=x_{cell}}}")
        for i, (pin, x, y) in enumerate(symbol_pins(path)):
            lines.append(f"C {{iopin.sym}} {x0 + x} {y} 0 {int(x > 0)} "
                         f"{{name=p{k}_{i} lab={cell}__{pin}}}")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")


def check_leaves(netlist):
    text = open(netlist).read()
    if "IS MISSING" in text:
        raise CheckError(f"{netlist}: a symbol is missing")
    top = joined_lines(text.split("\n.subckt", 1)[0])
    instances = {}
    for line in top:
        words = line.split()
        if words and words[0].startswith("x_"):
            cell = words[-1]
            instances[cell] = [w.removeprefix(cell + "__") for w in words[1:-1]]
    headers = subckt_headers(text)
    for path in symbols():
        cell = os.path.basename(path)[:-4]
        ports = cell_ports(cell)
        if instances.get(cell) != ports:
            raise CheckError(f"{cell}: the symbol netlists as {instances.get(cell)}, "
                             f"the .subckt has {ports}")
        if not os.path.isfile(os.path.join(CELLS, cell + ".sch")):
            if cell in headers:
                raise CheckError(f"{cell}: xschem writes a .subckt for a cell with no schematic")
            print(f"{cell}: {len(ports)} pins in port order")
            continue
        if headers.get(cell) != ports:
            raise CheckError(f"{cell}: xschem writes .subckt {cell} {headers.get(cell)}, "
                             f"make netlists writes {ports}")
        netlist_path = os.path.join(ROOT, "build", "cells", cell + ".spice")
        if subckt_body(text, cell) != subckt_body(open(netlist_path).read(), cell):
            raise CheckError(f"{cell}: xschem's subcircuit differs from {netlist_path}")
        print(f"{cell}: {len(ports)} pins in port order, subcircuit as make netlists writes it")


def run_op(netlist):
    text = open(netlist).read()
    if "IS MISSING" in text or not re.search(r"^xg .* gembar$", text, re.M):
        raise CheckError(f"{netlist}: no instance of gembar")
    folder = os.path.dirname(os.path.abspath(netlist))
    with open(SPICEINIT) as f:
        spiceinit = f.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(spiceinit + "\nset num_threads=1\n")
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    try:
        proc = subprocess.run(["ngspice", "-b", os.path.basename(netlist)], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError:
        raise CheckError("ngspice not found")
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice ran over {NGSPICE_TIMEOUT_S} s")
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, "gembar_op.log"), "w") as f:
        f.write(log)

    bad = [l for l in log.splitlines()
           if "error" in l.lower() or "transient op started" in l.lower()
           or "non-existent node" in l.lower()]
    if proc.returncode != 0 or bad:
        raise CheckError(f"ngspice exit {proc.returncode}: " + "; ".join(bad[:3]))
    m = re.search(r"^v\(vout\) = (\S+)$", log, re.M)
    if not m:
        raise CheckError("no VOUT in the log")
    vout = float(m.group(1))
    steps = re.findall(r"Note: (\w+(?: \w+)? stepping) completed", log, re.I)
    path = steps[-1].lower() if steps else "Newton from the nodesets"
    print(f"gembar_op: VOUT = {vout:.6f} V, operating point by {path}")
    if abs(vout - VOUT_V) > VOUT_TOL_V:
        raise CheckError(f"VOUT {vout:.6f} V is more than {VOUT_TOL_V * 1e3:.0f} mV from {VOUT_V} V")


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("leaves", "netlist", "op"):
        sys.exit(__doc__.strip())
    step, path = sys.argv[1:]
    try:
        if step == "leaves":
            write_leaves(path)
        elif step == "netlist":
            check_leaves(path)
        else:
            run_op(path)
    except (CheckError, OSError, ValueError) as err:
        sys.exit(f"views_check {step}: {err}")


if __name__ == "__main__":
    main()
