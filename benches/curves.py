#!/usr/bin/env python3

import os
import sys

import gembar_meas as gm
import gembar_run as gr

SWEPT = [0, 8, 16, 24, 31]
AGREE_V = gr.SWEEP_AGREE_V


def vout_at_code(nodes, code, vddd):
    vout = gr.op_at_code(f"curves_op_{code}", nodes, code, 0, (gm.RESET_CODE, 0), vddd)
    if vout is None:
        own = gr.power_up(f"curves_up_{code}", code, hs=0, temp=27)
        vout = gr.op_at_code(f"curves_op_{code}_own", own, code, 0, (code, 0), vddd)
    if vout is None:
        raise gr.RunError(f"curves: no operating point at code {code}")
    return vout


def sweep(name, code, seeds):
    """VOUT at 27 C and {temperature: VOUT}, or None where Newton misses the point at
    27 C. The sweeps may step gmin, as drift's do; the point at 27 C may not."""
    control = (["option temp=27", gr.NEWTON_ONLY] + gr.op_lines("v27") + [gr.NO_FALLBACK] +
               gr.sweep_lines("up", gr.T_UP) + gr.sweep_lines("dn", gr.T_DOWN))
    out = gr.run_deck(name, "", "\n".join(control), nodesets=seeds, pins=gr.code_pins(code),
                      op_misses=True, dc_only=True)
    if "op_missed = 1" in out:
        return None
    v27 = gr.read_figures(out, ["v27"])["v27"]
    return v27, gr.temperature_sweeps(out, v27, name)


def curve_at_code(nodes, code):
    got = sweep(f"curves_t_{code}", code, gr.code_nodesets(nodes, code, 0, gm.RESET_CODE, 0))
    if got is None:
        own = gr.power_up(f"curves_up_t_{code}", code, hs=0, temp=27)
        got = sweep(f"curves_t_{code}_own", code, gr.nodesets(own, same_state=True))
    if got is None:
        raise gr.RunError(f"curves: no operating point at code {code} for its sweep")
    return got


def main():
    folder = gr.env("SIGNOFF_DIR")
    vddd = float(gr.env("SIGNOFF_VDDD"))
    nodes = gr.settled("curves_up")

    by_code = [vout_at_code(nodes, code, vddd) for code in range(gm.NCODES)]
    gr.check_agrees("curves", by_code[gm.RESET_CODE], nodes)
    smallest, largest = gm.steps_lsb(by_code)

    curves = {}
    for code in SWEPT:
        v27, curves[code] = curve_at_code(nodes, code)
        if abs(v27 - by_code[code]) > AGREE_V:
            raise gr.RunError(f"curves: code {code} gives {v27:.6f} V before its sweep and "
                              f"{by_code[code]:.6f} V alone")

    with open(os.path.join(folder, "vout_code.txt"), "w") as f:
        f.write("code vout_v\n")
        f.writelines(f"{code} {v:.7f}\n" for code, v in enumerate(by_code))
    temps = sorted(set(gr.T_UP + gr.T_DOWN))
    with open(os.path.join(folder, "vout_temperature.txt"), "w") as f:
        f.write("temp_c " + " ".join(f"code_{code}_v" for code in SWEPT) + "\n")
        for t in temps:
            f.write(f"{t} " + " ".join(f"{curves[code][t]:.7f}" for code in SWEPT) + "\n")

    print(f"vout_code0_v = {by_code[0]:.6f}")
    print(f"vout_code31_v = {by_code[-1]:.6f}")
    print(f"lsb_mv = {(by_code[-1] - by_code[0]) / (gm.NCODES - 1) * 1e3:.4f}")
    print(f"step_min_lsb = {smallest:.4f}")
    print(f"step_max_lsb = {largest:.4f}")
    for code in SWEPT:
        ppm = gm.box_drift_ppm(temps, [curves[code][t] for t in temps])
        print(f"ppm_c_code{code} = {ppm:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (gm.MeasureError, gr.RunError) as err:
        print(f"curves: {err}", file=sys.stderr)
        sys.exit(1)
