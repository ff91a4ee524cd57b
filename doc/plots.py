#!/usr/bin/env python3
"""Draws the datasheet's plots (doc/*.png) from the logs of a signoff run.

Reads, under the run folder given (default build/signoff/gembar/spec):
  drift/<corner>/drift.log         VOUT against temperature at the trimmed code
  trim_mc/tt/trim_mc_codes.log     VOUT against the trim code at 27 C, HALF shorted, from
                                   the second folder given (a nominal run of trim_mc at tt;
                                   default the first)
  psrr/<corner>/psrr_curve.txt     VDD to VOUT rejection against frequency
Each plot is after trim or before it as its title says, from the schematic (transistors).
A missing log stops the script: it draws nothing from a run that isn't there.
"""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
T_UP = list(range(27, 126))
T_DOWN = list(range(27, -41, -1))


def last_log(pattern):
    logs = sorted(glob.glob(pattern))
    if not logs:
        sys.exit(f"plots: no log matches {pattern}")
    return logs[-1]


def figures(path, prefix):
    got = {}
    for line in open(path):
        m = re.match(rf"^\s*({prefix}_\d+)\s*=\s*(\S+)\s*$", line)
        if m:
            got[m.group(1)] = float(m.group(2))
    return got


def main(run, codes_run):
    out = os.path.dirname(os.path.abspath(__file__))
    plt.figure(figsize=(6, 3.6))
    for corner in CORNERS:
        log = last_log(os.path.join(run, "drift", corner, "drift.log"))
        up, dn = figures(log, "up"), figures(log, "dn")
        pts = sorted([(t, up[f"up_{i}"]) for i, t in enumerate(T_UP)] +
                     [(t, dn[f"dn_{i}"]) for i, t in enumerate(T_DOWN)])
        plt.plot([p[0] for p in pts], [1e3 * (p[1] - 1.2) for p in pts], label=corner)
    plt.xlabel("temperature (C)")
    plt.ylabel("VOUT - 1.2 V (mV)")
    plt.title("VOUT against temperature, after trim (schematic)")
    plt.grid(True, alpha=0.3)
    plt.legend()
    plt.tight_layout()
    plt.savefig(os.path.join(out, "vout_temperature.png"), dpi=90)
    plt.close()

    log = last_log(os.path.join(codes_run, "trim_mc", "tt", "trim_mc_codes.log"))
    vc = figures(log, "vs")
    if len(vc) < 32:
        sys.exit(f"plots: {log} holds {len(vc)} of the 32 codes")
    plt.figure(figsize=(6, 3.6))
    plt.plot(range(32), [vc[f"vs_{c}"] for c in range(32)], "o-", ms=3)
    plt.axhline(1.2, color="k", lw=0.5)
    plt.xlabel("trim code")
    plt.ylabel("VOUT (V)")
    plt.title("VOUT against trim code at 27 C, tt, HALF shorted (schematic)")
    plt.grid(True, alpha=0.3)
    plt.tight_layout()
    plt.savefig(os.path.join(out, "vout_code.png"), dpi=90)
    plt.close()

    plt.figure(figsize=(6, 3.6))
    for corner in CORNERS:
        path = os.path.join(run, "psrr", corner, "psrr_curve.txt")
        if not os.path.isfile(path):
            sys.exit(f"plots: missing {path}")
        f, r = [], []
        for line in open(path):
            parts = line.split()
            if len(parts) >= 2:
                f.append(float(parts[0]))
                r.append(float(parts[1]))
        plt.semilogx(f, r, label=corner)
    plt.xlabel("frequency (Hz)")
    plt.ylabel("PSRR (dB)")
    plt.title("VDD to VOUT rejection, 10 pF, comparator off (schematic)")
    plt.grid(True, which="both", alpha=0.3)
    plt.legend()
    plt.tight_layout()
    plt.savefig(os.path.join(out, "psrr.png"), dpi=90)
    plt.close()


if __name__ == "__main__":
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gembar/spec"
    main(run, sys.argv[2] if len(sys.argv) > 2 else run)
