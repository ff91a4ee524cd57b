#!/usr/bin/env python3

import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
EXTRACTED = "* gembar_core, extracted by the project"
VIEW = "transistors, core extracted"
SIZE = (6, 3.5)
DPI = 100
TRACES = ["VOUT", "DONE", "CODE4", "CODE3", "CODE2", "CODE1", "CODE0"]


class PlotError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    with open(path) as f:
        return f.read()


def number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise PlotError(f"{where}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {token}")
    return value


def run_folder(root, part, bench, corner):
    """A run's folder, which must hold the cells of a run with the core extracted."""
    folder = os.path.join(root, part, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"no run folder {folder}")
    cells = os.path.join(folder, "cells.spice")
    if EXTRACTED not in read_text(cells).splitlines():
        raise PlotError(f"{cells}: gembar_core is not the extracted one")
    return folder


def figures(folder, names):
    """The bench's printed "name = number" figures from its command.log."""
    path = os.path.join(folder, "command.log")
    found = {}
    for line in read_text(path).splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if m and m.group(1) in names:
            found[m.group(1)] = number(m.group(2), path)
    missing = [n for n in names if n not in found]
    if missing:
        raise PlotError(f"{path}: not printed: {', '.join(missing)}")
    return found


def table(path, header):
    """Rows of a whitespace table whose first line is HEADER."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != header:
        raise PlotError(f"{path}: the header is not '{' '.join(header)}'")
    rows = []
    for i, line in enumerate(lines[1:], 2):
        parts = line.split()
        if len(parts) != len(header):
            raise PlotError(f"{path}:{i}: {len(parts)} columns, want {len(header)}")
        rows.append([number(p, f"{path}:{i}") for p in parts])
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} rows")
    return rows


def columns(path, count):
    """The COUNT columns of every line of a data file (wrdata, psrr_curve.txt)."""
    rows = []
    for i, line in enumerate(read_text(path).splitlines(), 1):
        parts = line.split()
        if len(parts) != count:
            raise PlotError(f"{path}:{i}: {len(parts)} columns, want {count}")
        rows.append([number(p, f"{path}:{i}") for p in parts])
    if len(rows) < 10:
        raise PlotError(f"{path}: {len(rows)} lines")
    return rows


def drift_curve(folder):
    """(temperature, VOUT) of drift's two sweeps, the temperatures read from the deck that
    ran and the values from its log."""
    deck = os.path.join(folder, "drift.sp")
    sweeps = re.findall(r"^dc temp (\S+) (\S+) (\S+)\s*$", read_text(deck), re.M)
    if len(sweeps) != 2:
        raise PlotError(f"{deck}: {len(sweeps)} dc temp sweeps, want 2")
    log = os.path.join(folder, "drift.log")
    text = read_text(log)
    points = []
    for tag, (start, stop, step) in zip(["up", "dn"], sweeps):
        start, stop, step = (number(x, deck) for x in (start, stop, step))
        count = int(round((stop - start) / step)) + 1
        values = {}
        # the sweeps print VOUT - 1.2 V in microvolts
        for m in re.finditer(rf"^{tag}_(\d+) = (\S+)\s*$", text, re.M):
            values[int(m.group(1))] = 1.2 + 1e-6 * number(m.group(2), log)
        if sorted(values) != list(range(count)):
            raise PlotError(f"{log}: {len(values)} values of {tag}, want {count}")
        points += [(start + i * step, values[i]) for i in range(count)]
    return sorted(points)


def load(root):
    data = {"drift": {}, "psrr": {}}
    for corner in CORNERS:
        folder = run_folder(root, "corners", "drift", corner)
        data["drift"][corner] = (drift_curve(folder), figures(folder, ["code", "ppm_c"]))
        folder = run_folder(root, "corners", "psrr", corner)
        data["psrr"][corner] = columns(os.path.join(folder, "psrr_curve.txt"), 2)

    folder = run_folder(root, "tt", "curves", "tt")
    data["code"] = table(os.path.join(folder, "vout_code.txt"), ["code", "vout_v"])
    if [int(r[0]) for r in data["code"]] != list(range(32)):
        raise PlotError(f"{folder}/vout_code.txt: the codes are not 0 to 31")
    header = read_text(os.path.join(folder, "vout_temperature.txt")).split("\n", 1)[0].split()
    if len(header) < 2 or header[0] != "temp_c":
        raise PlotError(f"{folder}/vout_temperature.txt: no temp_c column")
    data["codes"] = [int(re.fullmatch(r"code_(\d+)_v", h).group(1))
                     if re.fullmatch(r"code_(\d+)_v", h) else None for h in header[1:]]
    if None in data["codes"]:
        raise PlotError(f"{folder}/vout_temperature.txt: a column is not code_N_v")
    data["temperature"] = table(os.path.join(folder, "vout_temperature.txt"), header)

    folder = run_folder(root, "tt", "trim_wave", "tt")
    wave = columns(os.path.join(folder, "trim_wave.txt"), 2 * len(TRACES))
    if any(row[2 * k] != row[0] for row in wave for k in range(len(TRACES))):
        raise PlotError(f"{folder}/trim_wave.txt: the traces' time columns differ")
    data["wave"] = [[row[0]] + row[1::2] for row in wave]
    if not any(row[0] > 30e-6 for row in wave):
        raise PlotError(f"{folder}/trim_wave.txt ends before 30 us")
    data["trim"] = figures(folder, ["code", "err_mv", "done_us"])
    return data


def finish(fig, path):
    fig.text(0.995, 0.005, "doc/plots.py", ha="right", va="bottom", fontsize=6, color="0.5")
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def draw(data, out):
    # drift after trim
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points, fig_values = data["drift"][corner]
        ax.plot([p[0] for p in points], [1e3 * (p[1] - 1.2) for p in points],
                label=f"{corner}, code {int(fig_values['code'])}, {fig_values['ppm_c']:.1f} ppm/C")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VOUT - 1.2 V (mV)")
    ax.set_title(f"VOUT against temperature after trim at 27 C\n({VIEW})", fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    finish(fig, os.path.join(out, "vout_temperature.png"))

    # temperature at five codes
    fig, ax = plt.subplots(figsize=SIZE)
    rows = data["temperature"]
    for k, code in enumerate(data["codes"]):
        ax.plot([r[0] for r in rows], [r[k + 1] for r in rows], label=f"code {code}")
    ax.axhline(1.2, color="k", lw=0.5)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VOUT (V)")
    ax.set_title(f"VOUT against temperature before trim, HALF in, tt\n({VIEW})", fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.0, 0.5))
    finish(fig, os.path.join(out, "vout_temperature_codes.png"))

    # VOUT against code
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot([r[0] for r in data["code"]], [r[1] for r in data["code"]], "o-", ms=3)
    ax.axhline(1.2, color="k", lw=0.5)
    ax.set_xlabel("trim code")
    ax.set_ylabel("VOUT (V)")
    ax.set_title(f"VOUT against trim code before trim, HALF in, 27 C, tt\n({VIEW})", fontsize=10)
    ax.grid(True, alpha=0.3)
    finish(fig, os.path.join(out, "vout_code.png"))

    # supply rejection
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = data["psrr"][corner]
        ax.semilogx([r[0] for r in rows], [r[1] for r in rows], label=corner)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("rejection (dB)")
    ax.set_title("VDD to VOUT rejection before trim (code 10000), 10 pF, comparator off\n"
                 f"({VIEW})", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    finish(fig, os.path.join(out, "psrr.png"))

    # trim search
    wave = data["wave"]
    time_us = [1e6 * r[0] for r in wave]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                      gridspec_kw={"height_ratios": [3, 2]})
    top.plot(time_us, [r[1] for r in wave], lw=0.8)
    top.axhline(1.2, color="k", lw=0.5)
    settled = [r[1] for r, t in zip(wave, time_us) if t > 30]
    top.set_ylim(min(settled) - 0.01, max(settled) + 0.01)
    top.set_ylabel("VOUT (V)")
    top.grid(True, alpha=0.3)
    top.set_title(f"Trim search at tt, 27 C: code {int(data['trim']['code'])} found, "
                  f"{data['trim']['err_mv']:.2f} mV from 1.2 V after trim\n({VIEW}, "
                  "logic under d_cosim)", fontsize=10)
    full = max(max(r[2:]) for r in wave)
    for k, name in enumerate(TRACES[1:]):
        offset = len(TRACES) - 2 - k
        bottom.plot(time_us, [offset * 1.5 + r[k + 2] / full for r in wave], lw=0.8)
    bottom.set_yticks([1.5 * (len(TRACES) - 2 - k) + 0.5 for k in range(len(TRACES) - 1)])
    bottom.set_yticklabels(TRACES[1:], fontsize=7)
    bottom.axvline(data["trim"]["done_us"], color="k", lw=0.5, ls="--")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, axis="x", alpha=0.3)
    finish(fig, os.path.join(out, "trim_search.png"))


def main():
    root = sys.argv[1] if len(sys.argv) > 1 else "build/plots"
    try:
        data = load(root)
        draw(data, os.path.dirname(os.path.abspath(__file__)))
    except (PlotError, OSError) as err:
        sys.exit(f"plots: {err}")


if __name__ == "__main__":
    main()
