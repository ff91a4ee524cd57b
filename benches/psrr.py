#!/usr/bin/env python3

import sys

import gembar_meas as gm
import gembar_run as gr

SUPPLIES = "vvdd vdds 0 dc {vdd} ac 1\nrvdd vdds vdd 10\nvvddd vddd 0 {vddd}\n"

CONTROL = gr.op_lines("vout_op_v") + [
    "ac dec 40 10 100meg",
    "let rej = -db(v(vout)/v(vdd))",
    "meas ac db_100 find rej at=100",
    "meas ac db_1k find rej at=1k",
    "meas ac db_100k find rej at=100k",
    "meas ac db_10m find rej at=10meg",
    "wrdata psrr_curve.txt rej",

    "* lowest rejection from 10 Hz to 10 MHz",
    "let freq = real(frequency)",
    "let band = (freq ge 10) * (freq le 10e6)",
    "let db_min = vecmin(rej + 1000 * (1 - band))",
    "let fmin = vecmax(freq * band * (rej le db_min))",
    'echo "db_min = $&db_min"',
    'echo "fmin_hz = $&fmin"']

NAMES = ["db_100", "db_1k", "db_100k", "db_10m", "db_min", "fmin_hz"]


def main():
    nodes = gr.power_up("psrr_up", gm.RESET_CODE, hs=0)
    out = gr.run_deck("psrr", ".save v(vout) v(vdd)", "\n".join(CONTROL),
                      pins=SUPPLIES + gr.PINS, nodesets=gr.nodesets(nodes, same_state=True))
    fig = gr.read_figures(out, ["vout_op_v"] + NAMES)
    gr.check_agrees("psrr", fig["vout_op_v"], nodes)
    print(f"vout_op_v = {fig['vout_op_v']:.6f}")
    for name in NAMES:
        print(f"{name} = {fig[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (gm.MeasureError, gr.RunError) as err:
        print(f"psrr: {err}", file=sys.stderr)
        sys.exit(1)
