#!/usr/bin/env python3

import sys

import gembar_meas as gm
import gembar_run as gr

# HALF in raises VOUT by half an LSB (1.4 mV at tt); outside these bounds the trimmed point
# is not the search's state
HALF_V = (0.5e-3, 2.5e-3)


class Missed(Exception):
    """An operating point of the search that Newton did not find."""


def search(nodes, vddd):
    """The code found with HALF shorted and VOUT there, one operating point a deck for each
    trial; where one does not converge, the search runs in a transient."""
    solved = {}

    def vout_at(trial):
        vout = gr.op_at_code(f"drift_vsearch_{trial}", nodes, trial, 1, (gm.RESET_CODE, 1), vddd)
        if vout is None:
            raise Missed
        if trial == gm.RESET_CODE:
            gr.check_agrees("drift_search", vout, nodes)
        solved[trial] = vout
        return vout

    try:
        code = gm.sar_search(vout_at, 1.2)
    except Missed:
        code, solved = search_transient(nodes, vddd), {}
    if code not in solved:
        solved[code] = gr.op_at_code("drift_vfound", nodes, code, 1, (gm.RESET_CODE, 1), vddd)
        if solved[code] is None:
            raise gr.RunError(f"drift: no operating point at code {code} with HALF shorted")
    return code, solved[code]


def search_transient(nodes, vddd):
    """The search in one transient from the power-up's state: a 5-bit successive
    approximation under d_cosim drives the code lines, and an ideal comparator keeps a bit
    while VOUT is under 1.2 V, one decision every STEP_US after a first 2 STEP_US."""
    image = gr.sar_image("drift_sar", gm.NBITS)
    bits = " ".join(f"b{k}" for k in reversed(range(gm.NBITS)))
    levels = " ".join(f"a{k}" for k in reversed(range(gm.NBITS)))
    first, step = 2 * gr.STEP_US, gr.STEP_US
    # the code lines hold the reset code at the operating point, where the digital outputs
    # are not yet known, and follow the search from 1 us on
    lines = "".join(f"blc{k} lc{k} 0 v={vddd}*(time < 1u ? {(gm.RESET_CODE >> k) & 1} : v(a{k}))\n"
                    for k in range(gm.NBITS))
    drivers = (f".model adc_search adc_bridge in_low={vddd / 2} in_high={vddd / 2}\n"
               ".model dac_search dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n\n"
               f'.model sar_search d_cosim simulation="ivlng" sim_args=["{image}"]\n'
               f"bkeep keep 0 v={vddd}*0.5*(1 - tanh((v(vout) - 1.2)/10u))\n"
               f"vsample sample 0 pulse(0 {vddd} {first}u 1n 1n {step / 2}u {step}u)\n"
               "asearch_in [keep sample] [dkeep dsample] adc_search\n"
               f"asearch [dkeep dsample] [{bits}] sar_search\n"
               f"asearch_out [{bits}] [{levels}] dac_search\n" + lines)
    pins = gr.SUPPLIES + gr.replace_lines(gr.PINS, {gr.code_line(k): "" for k in range(gm.NBITS)})
    pins += drivers
    end = first + (gm.NBITS - 1) * step + 1
    tail = ["let n = length(time) - 1",
            "let found = " + " + ".join(f"{1 << k}*(v(a{k})[n] gt 0.5)"
                                        for k in reversed(range(gm.NBITS))),
            'echo "code = $&found"']
    _, out = gr.run_retried(
        "drift_sar", ".save v(vout) " + " ".join(f"v(a{k})" for k in range(gm.NBITS)),
        lambda name, integration: "\n".join(
            ["alterparam hs=1", "reset", "option temp=27"] + integration +
            [f"tran 10n {end}u 0 1u"] + tail),
        pins=pins, nodesets=gr.nodesets(nodes, same_state=True))
    return int(round(gr.read_figures(out, ["code"])["code"]))


def sweep(code, nodesets, tag):
    """VOUT at 27 C and {temperature: VOUT} at CODE with HALF in."""
    control = (["option temp=27", "op", "let x = 1e6*(v(vout) - 1.2)", 'echo "v27 = $&x"'] +
               gr.sweep_lines("up", gr.T_UP) + gr.sweep_lines("dn", gr.T_DOWN))
    out = gr.run_deck(tag, "", "\n".join(control), nodesets=nodesets, dc_only=True,
                      pins=gr.code_pins(code))
    v27 = 1.2 + 1e-6 * gr.read_figures(out, ["v27"])["v27"]
    return v27, gr.temperature_sweeps(out, v27, tag)


def main():
    vddd = float(gr.env("SIGNOFF_VDDD"))
    nodes = gr.settled("drift_up", gm.RESET_CODE, hs=1)
    code, v_shorted = search(nodes, vddd)

    # the trimmed state seeded from the search's power-up, each changed bit from a bit
    # already in that state; where Newton misses, a power-up at the code found
    try:
        v27, curve = sweep(code, gr.code_nodesets(nodes, code, 0, gm.RESET_CODE, 1), "drift")
        half = v27 - v_shorted
        if not HALF_V[0] < half < HALF_V[1]:
            raise gr.RunError(f"drift: HALF in moves VOUT by {half * 1e3:.3f} mV at code {code}")
    except gr.RunError:
        trimmed = gr.power_up("drift_trimmed", code, hs=0, temp=27)
        v27, curve = sweep(code, gr.nodesets(trimmed, same_state=True), "drift_again")
        gr.check_agrees("drift", v27, trimmed)

    temps = gr.T_UP + gr.T_DOWN
    vout = [curve[t] for t in temps]
    print(f"ppm_c = {gm.box_drift_ppm(temps, vout):.4f}")
    print(f"code = {code}")
    print(f"v27_v = {v27:.6f}")
    print(f"vmin_v = {min(vout):.6f}")
    print(f"vmax_v = {max(vout):.6f}")


if __name__ == "__main__":
    try:
        main()
    except (gm.MeasureError, gr.RunError) as err:
        print(f"drift: {err}", file=sys.stderr)
        sys.exit(1)
