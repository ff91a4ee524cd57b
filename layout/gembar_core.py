import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "TopMetal1": (126, 0),
          "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0),
          "V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0)}
METAL = ["M1", "M2", "M3", "M4", "M5"]
VIA = ["V1", "V2", "V3", "V4"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("gembar_core")
stubs = []


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, False, um(x), um(y))))
    return cell


def stack(x, y, low, high, pad=0.5):
    for level in range(METAL.index(low), METAL.index(high) + 1):
        box(METAL[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for level in range(METAL.index(low), METAL.index(high)):
        box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# blocks above the channel reach it on Metal4, blocks below on Metal2
def terminal(net, x, y, low="M1", below=False):
    if below:
        stack(x, y, *sorted((low, "M2"), key=METAL.index))
    else:
        stack(x, y, low, "M4")
    stubs.append((net, x, y, "M2" if below else "M4"))


def gate_contact(x, y):
    place("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}, x, y)


def ptap(x, y, width, height, at=None, below=False):
    place("ptap1", {"w": f"{width}u", "l": f"{height}u"}, x, y)
    if at is not None:
        terminal("VSS", at, y + height / 2, below=below)


# npn array: 12 x 7 units in a ring of dummies, Q12 point-symmetric about the centre
NPN_PITCH = (7.3, 7.7)
Q12_UNITS = {(1, 1), (1, 4), (1, 7), (1, 10), (3, 2), (3, 5), (3, 6), (3, 9), (5, 1), (5, 4), (5, 7), (5, 10)}


def npn_array(x0, y0):
    px, py = NPN_PITCH
    columns, rows = 14, 9
    left = x0 - 3.35
    straps = {net: left - 1.0 - k for k, net in enumerate(["VBG", "c11", "c12", "e11", "e12"])}
    ring = (left - 6.5, y0 - 3.33 - 2.5, x0 + (columns - 1) * px + 3.35 + 1.5, y0 + (rows - 1) * py + 3.78 + 1.5)
    for r in range(rows):
        for c in range(columns):
            x, y = x0 + c * px, y0 + r * py
            place("npn13G2", {"Nx": 1, "le": "0.9u", "we": "0.07u"}, x, y)
            if r in (0, rows - 1) or c in (0, columns - 1):
                box("M1", x - 0.35, y - 1.26, x + 0.35, y + 1.25)
                if c == 0:
                    box("M1", ring[0] + 0.5, y - 0.3, x, y + 0.3)
                elif c == columns - 1:
                    box("M1", x, y - 0.3, ring[2] - 0.5, y + 0.3)
                elif r == 0:
                    box("M1", x - 0.3, ring[1] + 0.5, x + 0.3, y)
                else:
                    box("M1", x - 0.3, y, x + 0.3, ring[3] - 0.5)
                continue
            q12 = (r - 1, c - 1) in Q12_UNITS
            y_collector = y + (2.8 if q12 else 1.8)
            y_emitter = y + (-0.45 if q12 else 0.35)
            box("M1", x - 0.3, y + 1.01, x + 0.3, y_collector + 0.25)
            box("V1", x - 0.095, y_collector - 0.095, x + 0.095, y_collector + 0.095)
            box("V2", x - 0.095, y_emitter - 0.095, x + 0.095, y_emitter + 0.095)
            box("M1", x - 0.3, y - 2.0, x + 0.3, y - 1.02)
            box("V1", x - 0.095, y - 1.845, x + 0.095, y - 1.655)
        if r in (0, rows - 1):
            continue
        y = y0 + r * py
        x_end = x0 + (columns - 2) * px + 1.0
        for net, dy, layer in [("VBG", -1.75, "M2"), ("c11", 1.8, "M2"), ("c12", 2.8, "M2"),
                               ("e11", 0.35, "M3"), ("e12", -0.45, "M3")]:
            box(layer, straps[net] - 0.25, y + dy - 0.25, x_end, y + dy + 0.25)
            stack(straps[net], y + dy, layer, "M4")

    # substrate ties: the units' p+ rings carry no contact, so a contacted strip runs
    # between every two columns, within 4 um of each collector's n+
    for c in range(columns - 1):
        x = x0 + c * px + px / 2
        box("Activ", x - 0.28, ring[1] + 0.5, x + 0.28, ring[3] - 0.5)
        box("pSD", x - 0.31, ring[1] + 0.5, x + 0.31, ring[3] - 0.5)
        box("M1", x - 0.18, ring[1] + 0.5, x + 0.18, ring[3] - 0.5)
        for k in range(int((ring[3] - ring[1] - 2.6) / 0.36)):
            y = ring[1] + 1.3 + k * 0.36
            box("Cont", x - 0.08, y, x + 0.08, y + 0.16)
    ptap(ring[0], ring[1], 1, ring[3] - ring[1])
    ptap(ring[2] - 1, ring[1], 1, ring[3] - ring[1])
    ptap(ring[0] + 1.5, ring[1], ring[2] - ring[0] - 3, 1, at=x0 + 1.0)
    ptap(ring[0] + 1.5, ring[3] - 1, ring[2] - ring[0] - 3, 1)
    box("M1", ring[0] + 0.08, ring[1] + 0.08, ring[2] - 0.08, ring[1] + 0.92)
    box("M1", ring[0] + 0.08, ring[3] - 0.92, ring[2] - 0.08, ring[3] - 0.08)
    for net, x in straps.items():
        stubs.append((net, x, y0 + (rows - 2) * py + 3.0, "M4"))
    return ring[2]


# one array of equal rppd units: pads, tracks on both sides, terminals to the channel
def resistor_row(x0, y0, width, length, units, chains, terminals, pitch_gap=0.36):
    pitch = width + pitch_gap
    pad = {"bottom": y0 - 0.28, "top": y0 + length + 0.28}
    track_y = {"bottom": lambda k: y0 - 1.2 - k, "top": lambda k: y0 + length + 1.2 + k}
    used = {"bottom": [], "top": []}
    for i, kind in enumerate(units):
        place("rppd", {"w": f"{width}u", "l": f"{length}u", "b": 0}, x0 + i * pitch, y0)
        if kind == "D":
            box("M1", x0 + i * pitch + 0.3, pad["bottom"], x0 + i * pitch + width - 0.3, pad["top"])
    centre = lambda i, dx: x0 + i * pitch + dx * width  # noqa: E731

    for side, a, b in chains:
        x1, x2 = sorted((centre(a, 0.5), centre(b, 0.5)))
        if abs(a - b) == 1:
            box("M1", x1, pad[side] - 0.15, x2, pad[side] + 0.15)
            continue
        k = 0
        while any(not (x2 + 1.0 < lo or x1 - 1.0 > hi) for lo, hi, kk in used[side] if kk == k):
            k += 1
        used[side].append((x1, x2, k))
        y = track_y[side](k)
        for x in (x1, x2):
            box("M1", x - 0.3, pad[side], x + 0.3, y + (0.25 if side == "bottom" else -0.25))
            box("M1", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            box("V1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box("M2", x1 - 0.25, y - 0.25, x2 + 0.25, y + 0.25)

    for net, side, i in terminals:
        terminal(net, centre(i, 0.25 if side == "bottom" else 0.75), pad[side])
    depth = max([k for _, _, k in used["bottom"]], default=-1) + 1
    return x0 + len(units) * pitch, y0 - 1.2 - depth


def series(positions, first_side, nets):
    entry = first_side
    chains = []
    for j in range(len(positions) - 1):
        exit_side = "top" if entry == "bottom" else "bottom"
        chains.append((exit_side, positions[j], positions[j + 1]))
        entry = exit_side
    last_exit = "top" if entry == "bottom" else "bottom"
    sides = [(nets[0], first_side, positions[0]), (nets[1], last_exit, positions[-1])]
    return chains, sides


def parallel(positions, nets):
    chains = []
    for side in ("bottom", "top"):
        chains += [(side, a, b) for a, b in zip(positions, positions[1:])]
    return chains, [(nets[0], "bottom", positions[0]), (nets[1], "top", positions[-1])]


def core_resistors(x0, y0):
    trim = [("RS4", 2), ("RS3", 1), ("RS2", 2), ("RS1", 4), ("RS0", 8), ("RSH", 16)]
    units = ["D", "D"] + list("AABAA" * 5)
    trim_at = {}
    for name, count in trim:
        trim_at[name] = list(range(len(units), len(units) + count))
        units += [name] * count
    units += ["D", "D"]
    r3 = [i for i, u in enumerate(units) if u == "B"]
    r4 = [i for i, u in enumerate(units) if u == "A"][::-1]

    chains, terms = [], []
    c, t = series(r3, "top", ("e11", "e12"))
    chains += c
    terms += t
    e12_side = t[1][1]
    c, t = series(r4, e12_side, ("e12", "t4"))
    chains += c + [(e12_side, r3[-1], r4[0])]
    t4_side = t[1][1]
    c, t = series(trim_at["RS4"], t4_side, ("t4", "m4"))
    chains += c + [(t4_side, r4[-1], trim_at["RS4"][0])]
    terms += t
    terms += [("t3", "bottom", trim_at["RS3"][0]), ("m3", "top", trim_at["RS3"][0])]
    for name, nets in [("RS2", ("t2", "m2")), ("RS1", ("t1", "m1")), ("RS0", ("t0", "m0")),
                       ("RSH", ("th", "mh"))]:
        c, t = parallel(trim_at[name], nets)
        chains += c
        terms += t
    for i in (0, 1, len(units) - 2, len(units) - 1):
        chains.append(("bottom", i, i + 1 if i in (0, len(units) - 2) else i - 1))
    terms += [("VSS", "bottom", 0), ("VSS", "bottom", len(units) - 1)]
    chains = list({(s, min(a, b), max(a, b)) for s, a, b in chains})
    return resistor_row(x0, y0, 2.0, 35.1, units, sorted(chains), terms)


# hv MOS unit: strips a and b with terminals above the device, gate contact below and right
def mos(kind, x, y, w, l, nets, below=True):
    place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x, y)
    finger = w
    xa, xb = x + 0.15, x + 0.53 + l
    box("M1", xa - 0.08, y + finger, xa + 0.08, y + finger + 0.95)
    box("M1", xb - 0.08, y + finger, xb + 0.08, y + finger + 0.95)
    terminal(nets[0], xa, y + finger + 1.2, below=below)
    terminal(nets[2], xb, y + finger + 1.2, below=below)
    gate_x = x + 0.34 + l / 2
    box("GatPoly", gate_x - 0.15, y - 0.9, gate_x + 0.15, y - 0.18)
    gate_contact(gate_x, y - 0.75)
    box("M1", gate_x - 0.13, y - 0.9, xb + 1.12, y - 0.6)
    terminal(nets[1], xb + 0.87, y - 0.75, below=below)
    return xb + 1.8


def nmos_row(x0, y0):
    x = x0
    switches = [("MON4", "m4", "VPS", "t3"), ("MSW4", "t4", "G4", "t3"),
                ("MON3", "m3", "VPS", "t2"), ("MSW3", "t3", "G3", "t2"),
                ("MON2", "m2", "VPS", "t1"), ("MSW2", "t2", "G2", "t1"),
                ("MON1", "m1", "VPS", "t0"), ("MSW1", "t1", "G1", "t0"),
                ("MON0", "m0", "VPS", "th"), ("MSW0", "t0", "G0", "th"),
                ("MONH", "mh", "VPS", "VSS"), ("MSWH", "th", "GH", "VSS")]
    for _, a, g, b in switches:
        x = mos("nmosHV", x, y0, 20, 0.5, (a, g, b)) + 0.6
    x += 2
    for a, g, b in [("c11", "LX", "d11"), ("c12", "LX", "LX"), ("c12", "LX", "LX"), ("c11", "LX", "d11")]:
        x = mos("nmosHV", x, y0, 20, 0.5, (a, g, b)) + 0.6
    x += 2
    for half in range(2):
        x = mos("nmosHV", x, y0, 20, 0.5, ("VBG", "LG", "VPS")) + 0.6
    x = mos("nmosHV", x, y0, 1, 1, ("VSS", "VBG", "su")) + 0.6
    x = mos("nmosHV", x, y0, 0.5, 1, ("VSS", "su", "sub")) + 0.6
    ptap(x0 - 1.5, y0 - 3.0, x - x0 + 1.5, 1, at=x0 - 0.75, below=True)
    ptap(x0 - 1.5, y0 + 23.2, x - x0 + 1.5, 1)
    box("M1", x0 - 1.0, y0 - 2.9, x0 - 0.5, y0 + 24.1)
    return x


def pmos_row(x0, y0):
    x = x0
    for a, g, b in [("VPS", "d11", "d11"), ("VPS", "d11", "LX"), ("VPS", "d11", "LX"), ("VPS", "d11", "d11")]:
        x = mos("pmosHV", x, y0, 10, 10, (a, g, b)) + 1.0
    x = mos("pmosHV", x, y0, 0.5, 40, ("VPS", "VBG", "su")) + 1.0
    x = mos("pmosHV", x, y0, 0.5, 1, ("VPS", "su", "sub")) + 1.0
    x = mos("pmosHV", x, y0, 0.5, 2, ("VPS", "sub", "LX")) + 1.0
    place("ntap1", {"w": f"{x - x0}u", "l": "1u"}, x0, y0 + 13.0)
    terminal("VPS", x0 + 2.0, y0 + 13.5, below=True)
    box("NWell", x0 - 1.0, y0 - 1.5, x, y0 + 14.5)
    return x


def mim(x0, y0):
    place("cmim", {"w": "60u", "l": "60u"}, x0, y0)
    box("M5", x0 + 5, y0 + 60.5, x0 + 6, y0 + 62.6)
    terminal("VSS", x0 + 5.5, y0 + 62.1, low="M5", below=True)
    box("TopMetal1", x0 - 4.5, y0 + 29, x0 + 1.0, y0 + 31)
    place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2},
          x0 - 3.2, y0 + 30)
    stubs.append(("LX", x0 - 3.2, y0 + 30, "M2"))
    return x0 + 60.6


def dividers(x0, y0):
    load = ["D"] + ["L"] * 8 + ["D"]
    chains, terms = series(list(range(1, 9)), "bottom", ("VBG", "VSS"))
    right, _ = resistor_row(x0, y0, 1.0, 154.0, load, chains,
                            terms + [("VSS", "bottom", 0), ("VSS", "bottom", 9)])
    units = ["D"] + ["R6"] * 6 + ["R5"] * 2 + ["R6"] * 7 + ["D"]
    c5, t5 = series([7, 8], "bottom", ("FBT", "FB"))
    c6, t6 = series(list(range(9, 16)) + list(range(6, 0, -1)), "bottom", ("FB", "VSS"))
    right, _ = resistor_row(right + 2.0, y0, 1.0, 154.0, units, c5 + c6 + [("bottom", 8, 9)],
                            t5 + [t6[1], ("VSS", "bottom", 0), ("VSS", "bottom", 16)])
    return right


# placement: matched arrays above one channel of Metal3 tracks, transistors and the MIM below
BASE = 12.0
CHANNEL = 21
BELOW = BASE - 2.0 - CHANNEL - 2.0
x = npn_array(12.0, BASE + 3.33 + 2.5)
x, _ = core_resistors(x + 6.0, BASE + 8.0)
x = dividers(x + 6.0, BASE + 8.0)
x = nmos_row(12.0, BELOW - 24.2)
x = pmos_row(x + 6.0, BELOW - 14.5)
x = mim(x + 8.0, BELOW - 62.6)

# channel tracks and stubs
nets = {}
for net, x_stub, _, _ in stubs:
    nets.setdefault(net, []).append(x_stub)
tracks = []
assigned = {}
for net in sorted(nets, key=lambda n: min(nets[n])):
    lo, hi = min(nets[net]) - 1.0, max(nets[net]) + 1.0
    k = 0
    while any(kk == k and not (hi + 1.5 < l or lo - 1.5 > h) for l, h, kk in tracks):
        k += 1
    tracks.append((lo, hi, k))
    assigned[net] = (lo, hi, BASE - 2.5 - k * 1.0)
if max(k for _, _, k in tracks) >= CHANNEL:
    raise SystemExit(f"the channel needs {max(k for _, _, k in tracks) + 1} tracks, it has {CHANNEL}")
for net, (lo, hi, y) in assigned.items():
    box("M3", lo, y - 0.25, hi, y + 0.25)
drawn = {"M2": [], "M4": []}
for net, x_stub, y_end, layer in stubs:
    y = assigned[net][2]
    y1, y2 = min(y - 0.25, y_end), max(y + 0.25, y_end)
    box(layer, x_stub - 0.18, y1, x_stub + 0.18, y2)
    box("V2" if layer == "M2" else "V3", x_stub - 0.095, y - 0.095, x_stub + 0.095, y + 0.095)
    drawn[layer].append((net, x_stub - 0.18, x_stub + 0.18, y1, y2))

# crossing check on the two stub layers
for layer, shapes in drawn.items():
    shapes.sort(key=lambda shape: shape[1])
    for i, a in enumerate(shapes):
        for b in shapes[i + 1:]:
            if b[1] > a[2] + 0.4:
                break
            if a[0] != b[0] and not (b[3] > a[4] + 0.4 or a[3] > b[4] + 0.4):
                raise SystemExit(f"{layer} stubs of {a[0]} and {b[0]} meet near x = {a[1]:.2f} um")

# port labels
PORTS = ["VPS", "VSS", "VBG", "FBT", "FB", "G4", "G3", "G2", "G1", "G0", "GH", "LX", "LG"]
for net in PORTS:
    lo, hi, y = assigned[net]
    top.shapes(layout.layer(30, 25)).insert(pya.Text(net, pya.Trans(um(lo + 0.3), um(y))))

os.makedirs(os.path.dirname(sys.argv[1]) or ".", exist_ok=True)
layout.write(sys.argv[1])
bbox = top.dbbox()
print(f"gembar_core: {bbox.width():.1f} x {bbox.height():.1f} um, {len(stubs)} terminals, "
      f"{max(k for _, _, k in tracks) + 1} tracks")
