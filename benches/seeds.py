#!/usr/bin/env python3

import os
import sys

import gembar_meas as gm
import gembar_run as gr


def main():
    nodes = gr.power_up("seed_up", gm.RESET_CODE, hs=0, temp=27)
    gr.write_seed(nodes, os.path.join(gr.env("SIGNOFF_DIR"), "seed.txt"))
    print(f"vout_v = {nodes['vout']:.6f}")
    print(f"nets = {len(nodes)}")


if __name__ == "__main__":
    try:
        main()
    except (gm.MeasureError, gr.RunError) as err:
        print(f"seeds: {err}", file=sys.stderr)
        sys.exit(1)
