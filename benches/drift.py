#!/usr/bin/env python3
"""drift: the trimmed reference's drift by the box method.

At 27 C the macro is powered up at the reset code with HALF shorted; the search then runs
on DC operating points with an ideal comparator against 1.2 V, and at the code found, HALF
in, VOUT is solved from 27 C up to 125 C and down to -40 C in 1 C steps.
Prints: ppm_c, code, v27_v, vmin_v, vmax_v.
"""

import sys

import gembar_meas as gm
import gembar_run as gr

T_UP = list(range(27, 126))
T_DOWN = list(range(27, -41, -1))

# A sweep's 27 C point must agree with the operating point at the code found, and
# neighbouring 1 C points must not jump: either would mean that a point left the working
# state.
AGREE_V = 0.5e-3
JUMP_V = 2e-3


def search_lines(vddd):
    """The search on operating points, HALF shorted: bit 4 down to 0, set, solve, clear if
    VOUT > 1.2 V. Leaves the code in the vector code."""
    lines = ["alterparam hs=1", "reset", "option temp=27", "let code = 0"]
    for bit in reversed(range(gm.NBITS)):
        lines += [f"let code = code + {1 << bit}"]
        for k in range(gm.NBITS):
            lines += [f"let b = floor(code / {1 << k}) - 2 * floor(code / {1 << (k + 1)})",
                      f"let lv = b * {vddd}",
                      f"alter vl{k} dc=$&lv"]
        lines += ["op", f'echo "vsearch_{bit} = $&v(vout)"',
                  "if v(vout) gt 1.2", f"  let code = code - {1 << bit}", "end"]
    return lines


def sweep_lines(tag, temps):
    step = temps[1] - temps[0]
    return [f"dc temp {temps[0]} {temps[-1]} {step}",
            "let i = 0",
            f"while i < {len(temps)}",
            "let x = v(vout)[i]",
            f'echo "{tag}_$&i = $&x"',
            "let i = i + 1",
            "end"]


def control(vddd):
    lines = search_lines(vddd) + ['echo "code = $&code"', "alterparam hs=0", "reset",
                                  "option temp=27"]
    for k in range(gm.NBITS):
        lines += [f"let b = floor(code / {1 << k}) - 2 * floor(code / {1 << (k + 1)})",
                  f"let lv = b * {vddd}", f"alter vl{k} dc=$&lv"]
    lines += ["op", 'echo "v27 = $&v(vout)"']
    return "\n".join(lines + sweep_lines("up", T_UP) + sweep_lines("dn", T_DOWN))


def main():
    vddd = float(gr.env("SIGNOFF_VDDD"))
    nodes = gr.power_up("drift_up", gm.RESET_CODE, hs=1, temp=27)
    up = [f"up_{i}" for i in range(len(T_UP))]
    dn = [f"dn_{i}" for i in range(len(T_DOWN))]
    out = gr.run_deck("drift", "", control(vddd), nodesets=gr.nodesets(nodes))
    fig = gr.read_figures(out, up + dn + ["code", "v27", "vsearch_4"])
    gr.check_agrees("drift", fig["vsearch_4"], nodes)
    for part in (up, dn):
        if abs(fig[part[0]] - fig["v27"]) > AGREE_V:
            raise gr.RunError(f"drift: the sweep starts at {fig[part[0]]:.6f} V, the operating "
                              f"point at the code found is {fig['v27']:.6f} V")
        values = [fig[n] for n in part]
        jump = max(abs(b - a) for a, b in zip(values, values[1:]))
        if jump > JUMP_V:
            raise gr.RunError(f"drift: VOUT jumps {jump * 1e3:.2f} mV between 1 C points")
    vout = [fig[n] for n in up + dn]
    temps = T_UP + T_DOWN
    print(f"ppm_c = {gm.box_drift_ppm(temps, vout):.4f}")
    print(f"code = {int(fig['code'])}")
    print(f"v27_v = {fig['v27']:.6f}")
    print(f"vmin_v = {min(vout):.6f}")
    print(f"vmax_v = {max(vout):.6f}")


if __name__ == "__main__":
    try:
        main()
    except (gm.MeasureError, gr.RunError) as err:
        print(f"drift: {err}", file=sys.stderr)
        sys.exit(1)
