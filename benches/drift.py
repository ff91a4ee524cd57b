#!/usr/bin/env python3
"""drift: the trimmed reference's drift by the box method (command bench).

At 27 C the macro's VOUT is simulated at DC for every trim code with HALF shorted, and
the code is chosen as the search would choose it (gembar_meas.sar_code, an ideal
comparator against 1.2 V). At that code with HALF in, VOUT is simulated at DC from 27 C
up to 125 C and down to -40 C in 1 C steps, and the box drift is printed. The whole
macro is transistors (comparator off, VDDD present).
Prints: ppm_c, code, v27_v, vmin_v, vmax_v.
"""

import sys

import gembar_meas as gm
import gembar_run as gr

T_UP = list(range(27, 126))          # 27 C up to 125 C in 1 C steps
T_DOWN = list(range(27, -41, -1))     # 27 C down to -40 C


def vddd():
    return float(gr.env("SIGNOFF_VDDD"))


def code_sweep_control():
    """VOUT at 27 C, HALF shorted, for codes 0..31, one operating point each."""
    lines = ["alterparam hs=1", "reset", "option temp=27"]
    for code in range(gm.NCODES):
        lines += gr.code_alters(code, vddd()) + ["op", f'echo "vc_{code} = $&v(vout)"']
    lines += ["alterparam hs=0", "reset", "option temp=27"] + gr.code_alters(
        gm.RESET_CODE, vddd()) + ["op", 'echo "vi_16 = $&v(vout)"']
    return "\n".join(lines)


def sweep_lines(tag, temps):
    step = temps[1] - temps[0]
    return [f"dc temp {temps[0]} {temps[-1]} {step}",
            "let i = 0",
            f"while i < {len(temps)}",
            "let x = v(vout)[i]",
            f'echo "{tag}_$&i = $&x"',
            "let i = i + 1",
            "end"]


def temp_sweep_control(code):
    """VOUT from 27 C up to 125 C and from 27 C down to -40 C at one code, HALF in: two DC
    sweeps that start at 27 C and go on in 1 C steps, each point from the last."""
    # reset re-reads the sources' values: the code is set after it
    lines = ["alterparam hs=0", "reset"] + gr.code_alters(code, vddd())
    return "\n".join(lines + sweep_lines("up", T_UP) + sweep_lines("dn", T_DOWN))


# A sweep's 27 C point must agree with the code sweep's operating point, and neighbouring
# 1 C points must not jump: either would mean that an operating point left the working
# state (see the design notes on whole-circuit operating points).
AGREE_V = 0.5e-3
JUMP_V = 2e-3


def temp_sweep(code, expect):
    up = [f"up_{i}" for i in range(len(T_UP))]
    dn = [f"dn_{i}" for i in range(len(T_DOWN))]
    problem = ""
    for tag, options in (("drift_temps", gr.OPTIONS), ("drift_temps_retry", gr.RETRY_OPTIONS)):
        try:
            out = gr.run_deck(tag, "", temp_sweep_control(code), options)
            fig = gm.read_figures(out, up + dn)
        except (gr.RunError, gm.MeasureError) as err:
            problem = str(err)
            continue
        vout = [fig[n] for n in up + dn]
        jumps = [abs(b - a) for part in (up, dn)
                 for a, b in zip([fig[n] for n in part], [fig[n] for n in part][1:])]
        if abs(fig["up_0"] - expect) > AGREE_V or abs(fig["dn_0"] - expect) > AGREE_V:
            problem = (f"{tag}: VOUT at 27 C is {fig['up_0']:.5f} / {fig['dn_0']:.5f} V, "
                       f"the code sweep's {expect:.5f} V")
        elif max(jumps) > JUMP_V:
            problem = f"{tag}: VOUT jumps {max(jumps) * 1e3:.2f} mV between 1 C points"
        else:
            return vout
    raise gr.RunError(problem)


def main():
    names = [f"vc_{c}" for c in range(gm.NCODES)]
    fig = gr.run_points("drift_codes", "", code_sweep_control(), names + ["vi_16"])
    vs = [fig[n] for n in names]
    code = gm.sar_code(vs, 1.2)
    expect = vs[code] + fig["vi_16"] - vs[gm.RESET_CODE]
    vout = temp_sweep(code, expect)
    temps = T_UP + T_DOWN
    print(f"ppm_c = {gm.box_drift_ppm(temps, vout):.4f}")
    print(f"code = {code}")
    print(f"v27_v = {vout[0]:.6f}")
    print(f"vmin_v = {min(vout):.6f}")
    print(f"vmax_v = {max(vout):.6f}")


if __name__ == "__main__":
    try:
        main()
    except (gm.MeasureError, gr.RunError) as err:
        print(f"drift: {err}", file=sys.stderr)
        sys.exit(1)
