#!/usr/bin/env python3
import sys

PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "two":  {"P": (0, -30), "M": (0, 30)},
}
SYM = {
    "hvn": ("sg13g2_pr/sg13_hv_nmos.sym", "nmos", "sg13_hv_nmos"),
    "hvp": ("sg13g2_pr/sg13_hv_pmos.sym", "pmos", "sg13_hv_pmos"),
    "lvn": ("sg13g2_pr/sg13_lv_nmos.sym", "nmos", "sg13_lv_nmos"),
    "lvp": ("sg13g2_pr/sg13_lv_pmos.sym", "pmos", "sg13_lv_pmos"),
    "rppd": ("sg13g2_pr/rppd.sym", "two", "rppd"),
    "cmim": ("sg13g2_pr/cap_cmim.sym", "two", "cap_cmim"),
    "wire": ("sg13g2_pr/cap_cpara.sym", "two", "cparasitic"),
}

def write(path, ports, devices, notes=(), cols=4, dx=520, dy=260):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lab = [0]
    def label(x, y, net, right):
        lab[0] += 1
        out.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{lab[0]} lab={net}}}")
    for i, p in enumerate(ports):
        out.append(f"C {{iopin.sym}} -700 {100 + i*40} 0 0 {{name=p{i+1} lab={p}}}")
    for j, line in enumerate(notes):
        out.append(f"T {{{line}}} -700 {-60 - 30 * (len(notes) - j)} 0 0 0.25 0.25 {{}}")
    for k, d in enumerate(devices):
        kind, name, params, nets, why = d
        sym, pinset, model = SYM[kind]
        x, y = (k % cols) * dx, (k // cols) * dy + 100
        if kind == "rppd":
            w, l = params
            props = f"name={name} w={w} l={l} model=rppd body=VSS spiceprefix=X b=0 m=1"
        elif kind == "cmim":
            w, l = params
            props = f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X"
        elif kind == "wire":
            props = f"name={name} model=cparasitic C={params} spiceprefix=X"
        else:
            w, l, ng = params
            props = f"name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X"
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{{props}}}")
        for pin, (ox, oy) in PINS[pinset].items():
            label(x + ox, y + oy, nets[pin], ox > 0 or (ox == 0 and False))
        out.append(f"T {{{name}: {why}}} {x + 110} {y - 40} 0 0 0.2 0.2 {{}}")
    open(path, "w").write("\n".join(out) + "\n")
