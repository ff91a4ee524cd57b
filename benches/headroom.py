#!/usr/bin/env python3

import sys

import gembar_meas as gm
import gembar_run as gr

COLD, HOT = -40, 125


# 3 C steps from 26 C carry the solution to both ends, three times as fast as 1 C steps
START, STEP = 26, 3


def sweep(tag, stop):
    step = STEP if stop > START else -STEP
    n = abs(stop - START) // STEP
    if abs(stop - START) % STEP:
        raise gr.RunError(f"headroom: {stop} C is not on the sweep's grid")
    return [f"dc temp {START} {stop} {step}",
            f"let v = v(vout)[{n}]", f'echo "{tag}_vout = $&v"',
            f"let v = v(xg.vps)[{n}]", f'echo "{tag}_vps = $&v"',
            f"let v = v(xg.lx)[{n}]", f'echo "{tag}_lx = $&v"',
            f"let v = v(vdd)[{n}]", f'echo "{tag}_vdd = $&v"']


def main():
    nodes = gr.settled("headroom_up")
    control = ["option temp=27"] + gr.op_lines("v27") + sweep("cold", COLD) + sweep("hot", HOT)
    out = gr.run_deck("headroom", "", "\n".join(control),
                      nodesets=gr.nodesets(nodes, same_state=True), dc_only=True)
    names = [f"{t}_{q}" for t in ("cold", "hot") for q in ("vout", "vps", "lx", "vdd")]
    fig = gr.read_figures(out, names + ["v27"])
    gr.check_agrees("headroom", fig["v27"], nodes)
    print(f"dvout_cold_mv = {(fig['cold_vout'] - fig['v27']) * 1e3:.4f}")
    # across the core's mirror output MP12
    print(f"mirror_vsd_cold_v = {fig['cold_vps'] - fig['cold_lx']:.4f}")
    print(f"vps_cold_v = {fig['cold_vps']:.4f}")
    print(f"vps_hot_v = {fig['hot_vps']:.4f}")
    # across the preregulator's pass device
    print(f"pass_vsd_hot_v = {fig['hot_vdd'] - fig['hot_vps']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (gm.MeasureError, gr.RunError) as err:
        print(f"headroom: {err}", file=sys.stderr)
        sys.exit(1)
