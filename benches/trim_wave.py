#!/usr/bin/env python3

import os
import sys

import gembar_run as gr

DECK = os.path.join(gr.ROOT, "benches", "trim.sp")
IMAGE = os.path.join(gr.ROOT, "build", "cosim", "gembar_sar.vvp")
IMAGE_PATH = '"$ROOT/build/cosim/gembar_sar.vvp"'
INCLUDES = [".include $ROOT/cells/gembar.spice",
            ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
TRACES = "v(vout) v(done) v(co4) v(co3) v(co2) v(co1) v(co0)"
FIGURES = ["code", "err_mv", "done_us", "vout_v"]


def split_deck(text):
    """trim.sp's circuit and control lines, without its title, its includes (run_deck
    writes the same two) and .end."""
    lines = text.splitlines()[1:]
    for line in INCLUDES:
        if line not in lines:
            raise gr.RunError(f"trim_wave: trim.sp no longer holds '{line}'")
        lines.remove(line)
    if lines.count(".control") != 1 or lines.count(".endc") != 1:
        raise gr.RunError("trim_wave: trim.sp has not one .control section")
    start, end = lines.index(".control"), lines.index(".endc")
    circuit = lines[:start]
    control = lines[start + 1:end]
    if [l for l in lines[end + 1:] if l.strip()] != [".end"]:
        raise gr.RunError("trim_wave: trim.sp holds more than .end after its .control section")
    return circuit, control


def main():
    folder = gr.env("SIGNOFF_DIR")
    with open(DECK) as f:
        circuit, control = split_deck(f.read())

    # the image goes in under a lower-case name in the run folder, as ngspice lower-cases
    # the .model line
    if not os.path.isfile(IMAGE):
        raise gr.RunError(f"missing {IMAGE}: run make cosim")
    link = os.path.join(folder, "trim_wave_sar.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(IMAGE, link)
    text = "\n".join(circuit)
    if text.count(IMAGE_PATH) != 1:
        raise gr.RunError("trim_wave: trim.sp does not name the d_cosim image once")
    text = text.replace(IMAGE_PATH, '"trim_wave_sar.vvp"')
    if "$" in text:
        raise gr.RunError("trim_wave: a path in trim.sp is left unresolved")

    runs = [i for i, line in enumerate(control) if line.startswith("tran ")]
    if len(runs) != 1:
        raise gr.RunError("trim_wave: trim.sp has not one tran line")
    control.insert(runs[0] + 1, f"wrdata trim_wave.txt {TRACES}")

    out = gr.run_deck("trim_wave", "", "\n".join(control), pins=text + "\n")
    fig = gr.read_figures(out, FIGURES)
    for name in FIGURES:
        print(f"{name} = {fig[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except gr.RunError as err:
        print(f"trim_wave: {err}", file=sys.stderr)
        sys.exit(1)
