import math
import os
import re
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
STDCELL = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
RESET_CODE = 16

# pins at the reset code; benches alter the clock and VREFT
PINS = """
.param hs=0 en=0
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
"""
SUPPLIES = "vvdd vdd 0 {vdd}\nvvddd vddd 0 {vddd}\n"


def pins_at(hs=0, en=0):
    """SUPPLIES and PINS with HALF and the comparator enable set in the deck itself: an
    alterparam would need a reset, which reloads the circuit (0.6 s of a 1.6 s deck)."""
    if ".param hs=0 en=0\n" not in PINS:
        raise RunError("pins_at: the parameter line of PINS is not the one expected")
    return SUPPLIES + PINS.replace(".param hs=0 en=0\n", f".param hs={hs} en={en}\n")

# power-up: 35 us after the 10 us ramp VOUT lay within 10 uV of its value at 50 us (20
# samples at slow_cold); the last 2 us must move it under 20 uV
RAMP = "vvdd vdd 0 pwl(0 0 10u {vdd})\nvvddd vddd 0 pwl(0 0 10u {vddd})\n"
POWER_UP_US = 50
SETTLED_V = 20e-6
AGREE_V = 0.2e-3

# run a stopped power-up again with the next method: "timestep too small" stopped one now
# and then in the preregulator's npn13G2 (QD, QA) as VPS rose at about 1 V/us (gear: 2 of
# 20 at tt, trap: 3 of 20 at slow_cold), and none stopped twice
POWER_UP_STEP = "100n"
INTEGRATIONS = [["option method=trap", "option trtol=1"], ["option method=gear"],
                ["option method=gear", "option trtol=1"]]
TOO_SMALL = "timestep too small"

# no nodeset on nets that the code, HALF or the comparator enable set, nor on the logic's
# standard cells and the resistor chains' inner nets
NO_NODESET = re.compile(
    r"(\[|_\d+$|\.dt$|\.1$|^xg\.(xio|xla|xpa)\.|^xg\.xtd\.(x[12]|db)|^xg\.g[0-4h]$|^xg\.(halfs|cmpen|cmpclk|pap|pan)$"
    r"|^(vdd|vddd|vrefts|lc\d|lhs|len|lclk|ldone|done|co\d|cmp_out)$|\.x\w+\.\w+\.)")

SAME_STATE_SKIP = re.compile(r"(\[|_\d+$|\.dt$|\.1$|^xg\.xio\.|\.x\w+\.\w+\.|^(vdd|vddd|vrefts)$)")

OPTIONS = "method=gear reltol=1e-4 itl1=200 itl2=1000 rshunt=1e14"
# Newton first, then gmin and source stepping; no transient operating point, so that a
# point that does not converge is an error and never a half-settled transient state
NO_FALLBACK = "optran 1 1 1 0 10u 0\noption gminfactor=3"
FALLBACK = "transient op started"
# Newton from the nodesets alone: on the whole macro a point that Newton misses took gmin
# stepping minutes at some codes, where a transient through the codes takes about one
NEWTON_ONLY = "optran 1 0 0 0 10u 0"


class RunError(RuntimeError):
    """A simulation that did not run cleanly."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set: run this bench through signoff")
    return value


def code_alters(code, vddd):
    """Control lines that set the code lines to CODE (after any reset, which restores the
    sources' values of the deck)."""
    return [f"alter vl{k} dc={vddd if (code >> k) & 1 else 0}" for k in range(5)]


OP_FAILED = "The operating point could not be simulated successfully"
# d_cosim only warns where Icarus can't load its image, and its outputs then stay at 0
COSIM_FAILED = ("unable to open input file", "mismatched xspice/co-simulator")


def log_errors(out, op_misses=False):
    """The lines of an ngspice log that make a run fail: errors (with op_misses, not an
    operating point that did not converge), interruptions, a time step too small, a
    transient fall-back for an operating point and a co-simulation that did not load."""
    return [l for l in out.splitlines()
            if (l.lower().startswith("error") and not (op_misses and OP_FAILED in l))
            or "simulation interrupted" in l.lower()
            or "timestep too small" in l.lower() or FALLBACK in l.lower()
            or any(c in l.lower() for c in COSIM_FAILED)]


_DC_COPIES = {}


def without_capacitors(netlist, folder):
    """A copy of NETLIST in FOLDER without its capacitor elements (the extraction's wiring
    capacitance), for decks that solve only at DC, where a capacitor is an open circuit.
    Written once a run: trim_mc runs 33 such decks."""
    path = os.path.join(folder, "cells_dc.spice")
    if _DC_COPIES.get(path) == netlist:
        return path
    kept, skipping = [], False
    with open(netlist) as f:
        for line in f:
            if line[:1] in "Cc":
                skipping = True
                continue
            if skipping and line.startswith("+"):
                continue
            skipping = False
            kept.append(line)
    with open(path, "w") as f:
        f.writelines(kept)
    _DC_COPIES[path] = netlist
    return path


def run_deck(name, body, control, macro=True, nodesets=None, pins=None, op_misses=False,
             dc_only=False):
    """Write NAME.sp in $SIGNOFF_DIR, run ngspice and return its output; any error line or
    transient fall-back raises RunError, except with op_misses a point that does not
    converge. A dc_only deck leaves out the cells' capacitors and solves with KLU: the
    extraction's 950 capacitors made the operating points twice as slow, and KLU is four
    times as fast there, with the same figures."""
    folder = env("SIGNOFF_DIR")
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    top = os.path.join(ROOT, "cells", "gembar.spice")
    for path in (header, netlist) + ((STDCELL, top) if macro else ()):
        if not os.path.isfile(path):
            raise RunError(f"missing file {path}")
    if dc_only:
        netlist = without_capacitors(netlist, folder)
    with open(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit")) as f:
        spiceinit = f.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(spiceinit + "\nset num_threads=1\n")
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as f:
        f.write(f"* {name}: GEMBAR, corner {os.environ.get('SIGNOFF_CORNER', '?')}\n")
        f.write(f".include {header}\n.include {netlist}\n")
        if macro:
            f.write(f".include {top}\n.include {STDCELL}\n")
        f.write(f".options {OPTIONS}{' klu' if dc_only else ''}\n")
        if nodesets:
            f.write("".join(f".nodeset v({n})={v:.7g}\n" for n, v in sorted(nodesets.items())))
        f.write(((pins or SUPPLIES + PINS) if macro else "") + body + "\n.control\n" + NO_FALLBACK + "\n" +
                control + "\n.endc\n.end\n")
    envs = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=envs,
                          capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(out)
    errors = log_errors(out, op_misses)
    if proc.returncode != 0 or errors:
        raise RunError(f"{name}: ngspice failed ({proc.returncode}): " + "; ".join(errors[:3]))
    return out


def run_retried(tag, body, control_of, **kw):
    """run_deck as TAG, TAG_1, TAG_2 with each of INTEGRATIONS while a run stops with its
    time step too small; control_of(name, integration) gives the control lines. Returns the
    name of the run that passed and its output."""
    for attempt, integration in enumerate(INTEGRATIONS):
        name = tag if attempt == 0 else f"{tag}_{attempt}"
        try:
            return name, run_deck(name, body, control_of(name, integration), **kw)
        except RunError as err:
            if TOO_SMALL not in str(err).lower() or attempt == len(INTEGRATIONS) - 1:
                raise


def code_pins(code):
    """SUPPLIES and PINS with the code lines held at CODE."""
    return SUPPLIES + replace_lines(PINS, {
        code_line(k): f"vl{k} lc{k} 0 {{{(code >> k) & 1}*vddd}}" for k in range(5)})


def code_line(k):
    """The line of PINS that holds code line K at the reset code."""
    return f"vl{k} lc{k} 0 {{vddd}}" if (RESET_CODE >> k) & 1 else f"vl{k} lc{k} 0 0"


def read_last_point(path):
    """Node voltages {net: volts} at the last point of an ascii raw file."""
    if not os.path.isfile(path):
        raise RunError(f"missing raw file {path}")
    with open(path) as f:
        text = f.read()
    head, sep, values = text.partition("Values:")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", head, re.M)
    if not sep or not names:
        raise RunError(f"{path}: not an ascii raw file")
    tokens = values.split()
    width = len(names) + 1
    if len(tokens) < width or len(tokens) % width:
        raise RunError(f"{path}: {len(tokens)} values for {len(names)} vectors")
    out = {}
    for name, token in zip(names, tokens[-len(names):]):
        match = re.match(r"v\((.+)\)$", name)
        if match:
            value = float(token)
            if not math.isfinite(value):
                raise RunError(f"{path}: {name} = {token}")
            out[match.group(1)] = value
    return out


def power_up(tag, code=RESET_CODE, hs=0, temp=None):
    """Power the macro up at CODE and HALF setting HS (at TEMP, or at the corner's
    temperature) and return its settled node voltages, for nodesets."""
    follow = "".join(f"el{k} lc{k} 0 vddd 0 {1 if (code >> k) & 1 else 0}\n" for k in range(5))
    pins = PINS.replace("vl4 lc4 0 {vddd}\nvl3 lc3 0 0\nvl2 lc2 0 0\nvl1 lc1 0 0\nvl0 lc0 0 0\n",
                        follow).replace("vlh lhs 0 {hs*vddd}", f"elh lhs 0 vddd 0 {hs}")
    if "vl4 lc4" in pins or "{hs*vddd}" in pins:
        raise RunError("power_up: the code lines of PINS are not the ones expected")
    end = POWER_UP_US * 1e-6

    def control(name, integration):
        return "\n".join(
            ([f"option temp={temp}"] if temp is not None else []) + integration +
            ["set filetype=ascii",
             f"tran {POWER_UP_STEP} {end} {end - 2e-6} {POWER_UP_STEP} uic",
             f"write {name}.raw",
             "let n = length(time) - 1",
             "meas tran vlate find v(vout) at=" + repr(end - 2e-6),
             "let vend = v(vout)[n]",
             'echo "power_up_vout = $&vend"',
             'echo "power_up_drift = $&vlate"'])

    name, out = run_retried(tag, "", control, pins=RAMP + pins)
    nodes = read_last_point(os.path.join(env("SIGNOFF_DIR"), name + ".raw"))
    late = read_figures(out, ["power_up_drift"])["power_up_drift"]
    if "vout" not in nodes or abs(nodes["vout"] - late) > SETTLED_V:
        raise RunError(f"{tag}: VOUT still moves at the end of the power-up "
                       f"({late:.6f} V 2 us before the end, {nodes.get('vout')} V at it)")
    return nodes


# The corner's nominal power-up at 27 C (reset code, HALF in), written by make seeds, seeds
# a Newton solve of each run's working point in a second instead of a 20 s power-up; a
# point outside WORKING_V is not the working state, and the run powers up after all.
SEEDS = os.path.join(ROOT, "build", "seeds")
WORKING_V = (1.1, 1.3)


def write_seed(nodes, path):
    with open(path, "w") as f:
        f.writelines(f"{net} {v:.9g}\n" for net, v in sorted(nodes.items()))


def read_seed(path):
    if not os.path.isfile(path):
        raise RunError(f"missing {path}: make seeds writes it")
    nodes = {}
    with open(path) as f:
        for line in f:
            parts = line.split()
            try:
                net, volts = parts[0], float(parts[1])
            except (IndexError, ValueError):
                volts = math.nan
            if len(parts) != 2 or not math.isfinite(volts):
                raise RunError(f"{path}: not a 'net volts' line: {line.strip()}")
            nodes[net] = volts
    if "vout" not in nodes:
        raise RunError(f"{path}: no vout")
    return nodes


def settled(tag, code=RESET_CODE, hs=0):
    """The macro's node voltages at 27 C, CODE and HALF setting HS: solved by Newton from
    the corner's seed, or from the macro's own power-up where Newton misses or lands
    outside the working state."""
    seed = read_seed(os.path.join(SEEDS, env("SIGNOFF_CORNER") + ".txt"))
    vout = op_at_code(tag, seed, code, hs, (RESET_CODE, 0), float(env("SIGNOFF_VDDD")),
                      raw=tag + ".raw")
    if vout is not None and WORKING_V[0] < vout < WORKING_V[1]:
        return read_last_point(os.path.join(env("SIGNOFF_DIR"), tag + ".raw"))
    return power_up(tag + "_up", code, hs, temp=27)


STEP_US = 12
EDGE_NS = 1


def replace_lines(pins, changes):
    """PINS with whole lines replaced ({old line: new text}); RunError if one is missing."""
    lines = pins.split("\n")
    for old, new in changes.items():
        if old not in lines:
            raise RunError(f"pin line not found: {old}")
        lines[lines.index(old)] = new
    return "\n".join(lines)


def step_through(tag, nodes, start, steps, temp=None, step_limit="3u"):
    """VOUT at the end of each of STEPS (code, hs, microseconds) in a transient from the
    point at START (code, hs), seeded by the power-up NODES taken in that state. The code
    lines switch in 1 ns, as the logic's drivers do."""
    edge = EDGE_NS * 1e-9
    states = [start] + [st[:2] for st in steps]
    times = [0.0]
    for st in steps:
        times.append(times[-1] + st[2] * 1e-6)

    def level(state, line):
        code, hs = state
        return hs if line == "hs" else (code >> line) & 1

    sources = ""
    for line in list(range(5)) + ["hs"]:
        points = [f"0 {level(states[0], line)}"]
        for t, old, new in zip(times[1:], states[1:], states[2:]):
            points += [f"{t:.9g} {level(old, line)}", f"{t + edge:.9g} {level(new, line)}"]
        name = "ph" if line == "hs" else f"p{line}"
        sources += f"v{name} {name} 0 pwl({' '.join(points)})\n"
    changes = {code_line(k): f"bl{k} lc{k} 0 v=v(vddd)*v(p{k})" for k in range(5)}
    changes["vlh lhs 0 {hs*vddd}"] = "blh lhs 0 v=v(vddd)*v(ph)"
    pins = SUPPLIES + replace_lines(PINS, changes) + sources
    # "timestep too small" in an npn13G2 after a code step, as in the power-ups: the next
    # integration method runs the same steps again
    measures = [f"meas tran vstep_{i} find v(vout) at={t - 10e-9:.9g}"
                for i, t in enumerate(times[1:])]
    _, out = run_retried(
        tag, ".save v(vout)",
        lambda name, integration: "\n".join(
            ([f"option temp={temp}"] if temp is not None else []) + integration +
            [f"tran 10n {times[-1]:.9g} 0 {step_limit}"] + measures),
        pins=pins, nodesets=nodesets(nodes, same_state=True))
    fig = read_figures(out, [f"vstep_{i}" for i in range(len(steps))])
    return [fig[f"vstep_{i}"] for i in range(len(steps))]


def sar_image(name, bits):
    """benches/offset_sar.v with BITS bits compiled for d_cosim into the run folder; returns
    its file name, which a deck there names as it is. ngspice lower-cases a .model line, so
    a full path with a capital letter would name a file that is not there."""
    if name != name.lower():
        raise RunError(f"sar_image: {name} must be in lower case")
    image = name + ".vvp"
    source = os.path.join(ROOT, "benches", "offset_sar.v")
    proc = subprocess.run(["iverilog", "-g2012", "-Wall", f"-Poffset_sar.BITS={bits}",
                           "-o", os.path.join(env("SIGNOFF_DIR"), image), source],
                          capture_output=True, text=True)
    if proc.returncode != 0 or proc.stderr.strip():
        raise RunError("iverilog: " + (proc.stderr.strip() or f"exit {proc.returncode}"))
    return image


def bit_nets(bit):
    """The nets that hold trim bit BIT's state (0 to 4, or h for HALF): on the input side
    its code line, its logic buffer's inner net and the level shifter's inverted input,
    which follow the logic level; on the output side the level shifter's two nodes and the
    switch gate, which follow the gate's level."""
    line = "xg.halfs" if bit == "h" else f"co{bit}"
    return ([line, f"xg.xio.xb{bit}.net1", f"xg.xtd.db{bit}"],
            [f"xg.g{bit}", f"xg.xtd.x1{bit}", f"xg.xtd.x2{bit}"])


def gate_level(bit, level):
    """A code bit at 1 opens its switch (gate low); HALF at 1 closes it (gate high)."""
    return level if bit == "h" else 1 - level


def code_nodesets(nodes, code, hs, up_code, up_hs):
    """Nodesets for a point at CODE and HS from a power-up at UP_CODE and UP_HS, each
    changed bit taking the nets of a bit already in the wanted state (the six drivers are
    alike). With the drivers left to Newton, a point at another code than the power-up's
    missed in 8 of 20 samples at tt."""
    have = {k: (up_code >> k) & 1 for k in range(5)}
    have["h"] = up_hs
    want = {k: (code >> k) & 1 for k in range(5)}
    want["h"] = hs
    out = nodesets(nodes, same_state=True)
    for bit, level in want.items():
        if have[bit] == level:
            continue
        by_input = next((b for b, v in have.items() if v == level), None)
        by_gate = next((b for b, v in have.items()
                        if gate_level(b, v) == gate_level(bit, level)), None)
        if by_input is None or by_gate is None:
            raise RunError(f"code_nodesets: no bit of the power-up has the state of bit {bit}")
        for nets, like in zip(bit_nets(bit), (bit_nets(by_input)[0], bit_nets(by_gate)[1])):
            for net, source in zip(nets, like):
                if source in nodes:
                    out[net] = nodes[source]
                else:
                    out.pop(net, None)
    return out


def op_at_code(name, nodes, code, hs, up, vddd, temp=27, raw=None):
    """VOUT at an operating point at CODE and HALF setting HS, solved by Newton in a deck of
    its own (NAME) from the power-up NODES taken at UP = (code, hs), with RAW its node
    voltages; None where it does not converge."""
    control = [f"option temp={temp}", NEWTON_ONLY]
    out = run_deck(name, "", "\n".join(control + code_alters(code, vddd) + op_lines("vop", raw)),
                   nodesets=code_nodesets(nodes, code, hs, *up), pins=pins_at(hs),
                   op_misses=True, dc_only=True)
    if "op_missed = 1" in out:
        return None
    return read_figures(out, ["vop"])["vop"]


def nodesets(nodes, same_state=False):
    """The power-up's nets that seed an operating point; with same_state (the deck's code,
    HALF and enable are the power-up's) the logic's and the trim drivers' nets too."""
    if same_state:
        return {n: v for n, v in nodes.items() if not SAME_STATE_SKIP.search(n)}
    return {n: v for n, v in nodes.items() if not NO_NODESET.search(n)}


def op_lines(tag, raw=None):
    """An operating point that prints VOUT as TAG (and with RAW writes its node voltages
    there), or op_missed = 1 and stops the deck."""
    write = ["  set filetype=ascii", f"  write {raw}"] if raw else []
    return (["op", "if $sim_status eq 0"] + write + [f'  echo "{tag} = $&v(vout)"', "else",
            '  echo "op_missed = 1"', "  quit", "end"])


def read_figures(text, names):
    """The finite "name = number" values of NAMES printed in TEXT; RunError if one is
    missing."""
    found = {}
    for line in text.splitlines():
        key, sep, value = line.partition("=")
        key = key.strip()
        if sep and key in names:
            try:
                v = float(value.strip())
            except ValueError:
                continue
            if math.isfinite(v):
                found[key] = v
    missing = [n for n in names if n not in found]
    if missing:
        raise RunError("not printed: " + ", ".join(missing[:5]))
    return found


def check_agrees(tag, value, nodes):
    """The operating point's VOUT against the power-up's, at the same code."""
    if abs(value - nodes["vout"]) > AGREE_V:
        raise RunError(f"{tag}: the operating point gives VOUT = {value:.6f} V, the power-up "
                       f"{nodes['vout']:.6f} V")


# temperature sweeps from 26 C in 3 C steps reach both ends in a third of the points of
# 1 C steps (drift at tt: 5.30 ppm/C against 5.25)
T_UP = list(range(26, 126, 3))
T_DOWN = list(range(26, -41, -3))
SWEEP_NAMES = [f"up_{i}" for i in range(len(T_UP))] + [f"dn_{i}" for i in range(len(T_DOWN))]
SWEEP_AGREE_V = 0.5e-3
SWEEP_JUMP_V = 2e-3


def sweep_lines(tag, temps):
    """A DC sweep of temperature that prints VOUT - 1.2 V in uV as TAG_i: echo prints six
    digits, 10 uV at 1.2 V."""
    step = temps[1] - temps[0]
    return [f"dc temp {temps[0]} {temps[-1]} {step}",
            "let i = 0",
            f"while i < {len(temps)}",
            "let x = 1e6*(v(vout)[i] - 1.2)",
            f'echo "{tag}_$&i = $&x"',
            "let i = i + 1",
            "end"]


def temperature_sweeps(out, v27, tag):
    """{temperature: VOUT} from the up and down sweeps printed in OUT; RunError where a
    sweep starts away from V27, the point at 27 C, or jumps between neighbours, either of
    which would mean that a point left the working state."""
    fig = {n: 1.2 + 1e-6 * v for n, v in read_figures(out, SWEEP_NAMES).items()}
    up, down = SWEEP_NAMES[:len(T_UP)], SWEEP_NAMES[len(T_UP):]
    for part in (up, down):
        if abs(fig[part[0]] - v27) > SWEEP_AGREE_V:
            raise RunError(f"{tag}: the sweep starts at {fig[part[0]]:.6f} V, the point at "
                           f"27 C is {v27:.6f} V")
        values = [fig[n] for n in part]
        jump = max(abs(b - a) for a, b in zip(values, values[1:]))
        if jump > SWEEP_JUMP_V:
            raise RunError(f"{tag}: VOUT jumps {jump * 1e3:.2f} mV between neighbouring points")
    return {t: fig[n] for t, n in zip(T_UP + T_DOWN, up + down)}
