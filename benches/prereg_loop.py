#!/usr/bin/env python3

import os
import re
import sys

import gembar_meas as gm
import gembar_run as gr

# the macro as cells/gembar.spice draws it, but for the preregulator's loop pins: PXA and
# PXAG apart and brought out, so that the probe sees VPS loaded by the blocks on it
TIED = re.compile(r"^(xpre\s.*\s)PXA(\s+)PXA(\s+gembar_prereg\s*)$", re.M)
PREREG = re.compile(r"\sgembar_prereg\s*$", re.M)
HEADER = re.compile(r"^\.subckt gembar (?:.*\n)(?:\+.*\n)*", re.M)
INSTANCE = "xg vdd vddd 0 vout vreft cmp_out done co4 co3 co2 co1 co0 lc4 lc3 lc2 lc1 lc0 lhs ldone lclk len gembar"

CONTROL = gr.op_lines("vout_op_v") + [
    "let vps_op = v(xg.vps)",
    'echo "vps_op_v = $&vps_op"',

    "* voltage injection",
    "alter vi acmag=1",
    "ac dec 20 0.01 1g",
    "let tv = -v(pxa)/v(pxag)",
    "set tvplot = $curplot",

    "* current injection into PXAG",
    "alter vi acmag=0",
    "alter ii acmag=1",
    "ac dec 20 0.01 1g",
    "let tvv = {$tvplot}.tv",
    "let ti = -i(vi)/(1 + i(vi))",
    "* one crossing only: the PTAT pair closes no loop of its own, only through VPS",
    "let t = (tvv*ti - 1)/(tvv + ti + 2)",
    "let tdb = db(t)",
    "let tph = 180/pi*cph(t)",
    "meas ac ugf when tdb=0 fall=1",
    "meas ac ph_ugf find tph when tdb=0 fall=1",
    "meas ac ph_dc find tph at=0.01",
    "meas ac g_dc find tdb at=0.01",
    "meas ac g_1k find tdb at=1e3",
    "let pm = 180 + ph_ugf - ph_dc",
    'echo "pm_deg = $&pm"',
    'echo "ugf_hz = $&ugf"',
    'echo "gain_db = $&g_dc"',
    'echo "gain_1k_db = $&g_1k"']

SUPPLIES = "vvdd vdds 0 {vdd}\nrvdd vdds vdd 10\nvvddd vddd 0 {vddd}\n"
NAMES = ["vout_op_v", "vps_op_v", "pm_deg", "ugf_hz", "gain_db", "gain_1k_db"]
VPS_AGREE_V = 1e-3


def probe_macro(text):
    """The subcircuit gembar_probe: TEXT (cells/gembar.spice) with the preregulator's loop
    pins PXA and PXAG apart and appended to the ports."""
    if (len(TIED.findall(text)) != 1 or len(PREREG.findall(text)) != 1 or len(HEADER.findall(text)) != 1
            or text.count(".ends gembar\n") != 1):
        raise gr.RunError("cells/gembar.spice: no single preregulator line with PXA tied, "
                          ".subckt gembar header or .ends gembar")
    text = TIED.sub(r"\1PXA\2PXAG\3", text)
    text = HEADER.sub(lambda m: m.group(0).replace(".subckt gembar ", ".subckt gembar_probe ", 1)
                      + "+ PXA PXAG\n", text)
    return text.replace(".ends gembar\n", ".ends gembar_probe\n")


def main():
    with open(os.path.join(gr.ROOT, "cells", "gembar.spice")) as f:
        body = probe_macro(f.read())
    nodes = gr.power_up("prereg_loop_up", gm.RESET_CODE, hs=0)
    nodesets = gr.nodesets(nodes, same_state=True)
    nodesets["pxa"] = nodesets["pxag"] = nodesets.pop("xg.pxa")
    pins = SUPPLIES + gr.replace_lines(gr.PINS, {INSTANCE: INSTANCE[:-len("gembar")] + "pxa pxag gembar_probe"})
    probe = "vi pxa pxag dc 0 ac 0\nii 0 pxag dc 0 ac 0\n"
    out = gr.run_deck("prereg_loop", body + probe + ".save v(vout) v(xg.vps) v(pxa) v(pxag) i(vi)",
                      "\n".join(CONTROL), pins=pins, nodesets=nodesets)
    fig = gr.read_figures(out, NAMES)
    gr.check_agrees("prereg_loop", fig["vout_op_v"], nodes)
    if abs(fig["vps_op_v"] - nodes["xg.vps"]) > VPS_AGREE_V:
        raise gr.RunError(f"prereg_loop: the operating point gives VPS = {fig['vps_op_v']:.4f} V, "
                          f"the power-up {nodes['xg.vps']:.4f} V")
    for name in NAMES:
        print(f"{name} = {fig[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (gm.MeasureError, gr.RunError) as err:
        print(f"prereg_loop: {err}", file=sys.stderr)
        sys.exit(1)
