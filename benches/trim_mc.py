#!/usr/bin/env python3

import sys

import gembar_meas as gm
import gembar_run as gr

SPAN_V = 4e-3
BITS = 7
CLOCK_US = 2
SAMPLE_US = 0.7
# the comparator is powered as the search powers it; its kick on VOUT reaches VREFT too,
# since the tester's VREFT is VOUT less the search's offset code
SETTLE_US = 20
# the latch's decisions take nine tenths of the run's time steps; at reltol 1e-3 the trip
# code agreed with 1e-4 within one step of 31 uV in 60 samples, in 16 s instead of 37 s
OFFSET_RELTOL = "option reltol=1e-3"


def tester(vddd, start_us, image):
    """VREFT = VOUT - SPAN_V / 2 + code * SPAN_V / 2**BITS from the tester's search,
    which samples the comparator's output 0.7 us after each clock edge."""
    bits = " ".join(f"b{k}" for k in reversed(range(BITS)))
    levels = " ".join(f"a{k}" for k in reversed(range(BITS)))
    weights = " + ".join(f"{1 << k}*v(a{k})" for k in reversed(range(BITS)))
    lsb = SPAN_V / (1 << BITS)
    changes = {
        "vreft vrefts 0 pwl(0 1.2 1 1.2)":
            f"bvreft vrefts 0 v=v(vout) - {SPAN_V / 2} + {lsb}*({weights})",
        "vlc lclk 0 pulse(0 0 1u 1n 1n 499n 1u)":
            f"vlc lclk 0 pulse(0 {vddd} {start_us}u 0.5n 0.5n 499.5n {CLOCK_US}u)\n"
            f".model adc_tester adc_bridge in_low={vddd / 2} in_high={vddd / 2}\n"
            f".model dac_tester dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n\n"
            f'.model sar_tester d_cosim simulation="ivlng" sim_args=["{image}"]\n'
            f"vsample sample 0 pulse(0 {vddd} {start_us + SAMPLE_US}u 1n 1n {CLOCK_US / 2}u {CLOCK_US}u)\n"
            f"atester_in [cmp_out sample] [dq dsample] adc_tester\n"
            f"atester [dq dsample] [{bits}] sar_tester\n"
            f"atester_out [{bits}] [{levels}] dac_tester"}
    control = ["let n = length(time) - 1",
               "let found = " + " + ".join(f"{1 << k}*v(a{k})[n]" for k in reversed(range(BITS))),
               'echo "offset_code = $&found"']
    saves = [f"v(a{k})" for k in range(BITS)]
    return changes, control, saves, lsb


# VOUT at code 0, at each bit alone and at code 31 with HALF shorted; every other code is
# their superposition, checked at code 31 and at each code that the search visits
BASIS = [0] + [1 << k for k in range(gm.NBITS)]
SUPERPOSE_V = 0.2e-3


def shorted(nodes, vddd, code):
    """VOUT at CODE with HALF shorted, in a deck of its own from the power-up's nets set to
    the code; None where it does not converge."""
    return gr.op_at_code(f"trim_mc_vs_{code}", nodes, code, 1, (gm.RESET_CODE, 1), vddd)


def basis_points(nodes, vddd):
    """{code: VOUT} with HALF shorted at the BASIS codes and code 31, and VOUT at the reset
    code with HALF in: one operating point a deck, each from the power-up's nets set to
    its code; None where one does not converge."""
    reset = gm.RESET_CODE
    found = {}
    for code in BASIS + [gm.NCODES - 1]:
        found[code] = shorted(nodes, vddd, code)
        if found[code] is None:
            return None, None
    half_in = gr.op_at_code("trim_mc_vi_16", nodes, reset, 0, (reset, 1), vddd)
    return (found, half_in) if half_in is not None else (None, None)


def stepped_sweep(nodes):
    """VOUT at every code with HALF shorted and at the reset code with HALF in, from one
    transient through the codes."""
    reset = gm.RESET_CODE
    order = list(range(reset + 1)) + [reset] + list(range(reset + 1, gm.NCODES))
    steps = [(c, 0 if k == reset + 1 else 1, 2 * gr.STEP_US if k == 0 else gr.STEP_US)
             for k, c in enumerate(order)]
    vout = gr.step_through("trim_mc_steps", nodes, (reset, 1), steps, temp=27)
    vs = [None] * gm.NCODES
    for (c, hs, _), v in zip(steps, vout):
        if hs:
            vs[c] = v
        else:
            half_in = v
    return dict(enumerate(vs)), half_in


def offset_control(vddd, end_us, integration):
    return "\n".join(["alterparam hs=1", "reset", "option temp=27", OFFSET_RELTOL] +
                     gr.code_alters(gm.RESET_CODE, vddd) + integration +
                     [f"tran 10n {end_us}u 0 50n"])


def main():
    vddd = float(gr.env("SIGNOFF_VDDD"))
    reset = gm.RESET_CODE
    nodes = gr.settled("trim_mc_up", reset, hs=1)
    measured, half_in = basis_points(nodes, vddd)
    if measured is None:
        measured, half_in = stepped_sweep(nodes)
        sweep = [measured[c] for c in range(gm.NCODES)]
    else:
        sweep = gm.superposed([measured[c] for c in BASIS])
    gr.check_agrees("trim_mc_codes", measured[reset], nodes)

    start_us = 1 + SETTLE_US
    changes, tail, saves, lsb = tester(vddd, start_us, gr.sar_image("offset_sar", BITS))
    changes["vle len 0 {en*vddd}"] = f"vle len 0 pwl(0 0 1u 0 1.01u {vddd})"
    pins = gr.SUPPLIES + gr.replace_lines(gr.PINS, changes)
    end_us = start_us + (BITS + 0.5) * CLOCK_US
    # "timestep too small" in the preregulator's QD as the comparator powers up (tt sample
    # 16): the next integration method runs it again
    _, out = gr.run_retried(
        "trim_mc_offset", ".save v(vout) " + " ".join(saves),
        lambda name, integration: "\n".join([offset_control(vddd, end_us, integration)] + tail),
        nodesets=gr.nodesets(nodes, same_state=True), pins=pins)
    found = gr.read_figures(out, ["offset_code"])["offset_code"]
    if not 0.5 < found < (1 << BITS) - 1.5:
        raise gr.RunError(f"trim_mc: the comparator's trip lies outside VOUT +- {SPAN_V / 2 * 1e3} mV")
    vos = SPAN_V / 2 - (round(found) + 0.5) * lsb

    def vout_at(code):
        if code not in measured:
            measured[code] = shorted(nodes, vddd, code)
            if measured[code] is None:
                raise gr.RunError(f"trim_mc: no operating point at code {code} with HALF shorted")
        return measured[code]

    code = gm.sar_search(vout_at, 1.2, vos)
    off = max(abs(v - sweep[c]) for c, v in measured.items())
    if off > SUPERPOSE_V:
        raise gr.RunError(f"trim_mc: a solved code lies {off * 1e3:.3f} mV off the bits' sum")

    # HALF's step is the same at every code: the core's current is V_T ln 6 / R3 whatever
    # R4 is
    half = half_in - measured[reset]
    lo, hi = gm.steps_lsb(sweep)
    step = (sweep[-1] - sweep[0]) / (gm.NCODES - 1)
    print(f"err_mv = {abs(measured[code] + half - 1.2) * 1e3:.4f}")
    print(f"code = {code}")
    print(f"vos_mv = {vos * 1e3:.4f}")
    print(f"untrimmed_mv = {(half_in - 1.2) * 1e3:.3f}")
    print(f"at_end = {1 if code in (0, gm.NCODES - 1) else 0}")
    print(f"step_min_lsb = {lo:.3f}")
    print(f"step_max_lsb = {hi:.3f}")
    print(f"half_lsb = {half / step:.3f}")
    print(f"superposed_uv = {off * 1e6:.1f}")
    print(f"solved_codes = {len(measured)}")


if __name__ == "__main__":
    try:
        main()
    except (gm.MeasureError, gr.RunError) as err:
        print(f"trim_mc: {err}", file=sys.stderr)
        sys.exit(1)
