"""Runs one ngspice deck of the whole GEMBAR macro for the command benches.

signoff hands a command bench the corner's model lines ($SIGNOFF_HEADER), the listed
cells' netlists ($SIGNOFF_NETLIST) and a run folder ($SIGNOFF_DIR). This module writes a
deck there around the top level cells/gembar.spice, runs ngspice on one thread with the
kit's start-up file, and returns what it printed. Any ngspice error, or a missing
environment variable or file, raises RunError: the bench then exits non-zero.
"""

import math
import os
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
STDCELL = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

# The macro at its pins, as the benches use it: VDD and VDDD from the corner, VREFT
# through 1 kOhm, 10 pF at VOUT. The logic's outputs (L_*), at VDDD levels, hold code
# 10000 (the sources vl4..vl0, which code_alters() sets), HALF shorted while hs = 1, the
# comparator on while en = 1; lclk is the comparator's clock, still until a bench alters
# its pulse; VREFT holds 1.2 V until a bench alters its PWL.
MACRO = """
.param hs=0 en=0
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vreft vrefts 0 pwl(0 1.2 1 1.2)
rreft vrefts vreft 1k
vl4 lc4 0 {vddd}
vl3 lc3 0 0
vl2 lc2 0 0
vl1 lc1 0 0
vl0 lc0 0 0
vlh lhs 0 {hs*vddd}
vle len 0 {en*vddd}
vlc lclk 0 pulse(0 0 1u 1n 1n 499n 1u)
vld ldone 0 0
xg vdd vddd 0 vout vreft cmp_out done co4 co3 co2 co1 co0 lc4 lc3 lc2 lc1 lc0 lhs ldone lclk len gembar
cload vout 0 10p
.nodeset v(xg.vps)=2.3 v(xg.pxa)=1.25 v(xg.xpre.k)=0
.nodeset v(xg.vbg)=1.04 v(xg.lx)=1.8 v(xg.vbuf)=1.2 v(vout)=1.2 v(xg.fb)=1.04
"""


def code_alters(code, vddd):
    """Control lines that set the logic's code outputs to CODE at VDDD levels (after any
    reset, which restores the sources' values of the deck)."""
    return [f"alter vl{k} dc={vddd if (code >> k) & 1 else 0}" for k in range(5)]


class RunError(RuntimeError):
    """A simulation that did not run cleanly."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set: run this bench through signoff")
    return value


OPTIONS = "method=gear reltol=1e-4 noopiter itl1=1000 itl2=1000 rshunt=1e14"
# A second path for operating points that the first misses: a direct Newton step first,
# then ngspice's own gmin and source stepping. (A larger shunt, 1e-12 S, was tried and
# dropped: it can settle the preregulator in its zero-current state.)
RETRY_OPTIONS = "method=gear reltol=1e-4 itl1=1000 itl2=1000 rshunt=1e14"
# ngspice's last resort for an operating point, a transient from the supplies' values at
# time zero, can end on an unsettled state with no error: a run that fell back on it is
# not trusted.
FALLBACK = "transient op started"


def run_deck(name, body, control, options=OPTIONS, tolerate_op_misses=False, macro=True):
    """Write NAME.sp in $SIGNOFF_DIR with the macro (or, with macro=False, only the
    corner's models and the cells' netlists), BODY lines and a .control section, run
    ngspice and return its output. Any error line fails the run, unless
    tolerate_op_misses: then only a crash or a non-zero exit does (run_points checks that
    every point it needs was printed)."""
    folder = env("SIGNOFF_DIR")
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    top = os.path.join(ROOT, "cells", "gembar.spice")
    for path in (header, netlist) + ((STDCELL, top) if macro else ()):
        if not os.path.isfile(path):
            raise RunError(f"missing file {path}")
    init = os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit")
    with open(init) as f:
        spiceinit = f.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(spiceinit + "\nset num_threads=1\n")
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as f:
        what = "macro" if macro else "block"
        f.write(f"* {name}: GEMBAR {what}, corner {os.environ.get('SIGNOFF_CORNER', '?')}\n")
        f.write(f".include {header}\n.include {netlist}\n")
        if macro:
            f.write(f".include {top}\n.include {STDCELL}\n")
        f.write(f".options {options}\n")
        f.write((MACRO if macro else "") + body + "\n.control\n" + control + "\n.endc\n.end\n")
    envs = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=envs,
                          capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(out)
    errors = [l for l in out.splitlines()
              if l.lower().startswith("error") or "simulation interrupted" in l.lower()
              or "timestep too small" in l.lower() or FALLBACK in l.lower()]
    if proc.returncode != 0 or (errors and not tolerate_op_misses):
        raise RunError(f"{name}: ngspice failed ({proc.returncode}): " +
                       "; ".join(errors[:3]))
    return out


def run_points(name, body, control, names):
    """Run a deck whose control prints one "name = value" line an operating point; where
    some points did not converge, or fell back on a transient, run it once more with
    RETRY_OPTIONS and take those points from the second run. Returns {name: value};
    RunError if any is still missing."""
    out = run_deck(name, body, control, tolerate_op_misses=True)
    found = read_points(out, names)
    missing = [n for n in names if n not in found]
    if missing:
        out = run_deck(name + "_retry", body, control, RETRY_OPTIONS,
                       tolerate_op_misses=True)
        found.update(read_points(out, missing))
        missing = [n for n in names if n not in found]
    if missing:
        raise RunError(f"{name}: no operating point for " + ", ".join(missing))
    return found


def read_points(text, names):
    """The finite "name = number" values of NAMES printed in TEXT, leaving out any value
    printed after ngspice fell back on a transient operating point (since the previous
    value printed)."""
    wanted = set(names)
    found = {}
    fell_back = False
    for line in text.splitlines():
        if FALLBACK in line.lower():
            fell_back = True
            continue
        parts = line.split("=")
        if len(parts) != 2:
            continue
        key, value = parts[0].strip(), parts[1].strip()
        if key not in wanted:
            continue
        trusted, fell_back = not fell_back, False
        try:
            v = float(value)
        except ValueError:
            continue
        if trusted and math.isfinite(v):
            found[key] = v
    return found
