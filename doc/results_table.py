#!/usr/bin/env python3
"""Usage: python3 doc/results_table.py RUN_FOLDER "RUN NAME"

Types out the README's tables of results from RUN_FOLDER/spec/table.md, the table of one
`signoff run` of signoff/gembar.toml; a row that the table lacks stops the script.
"""

import os
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
LIMITS = os.path.join(HERE, "..", "signoff", "gembar.limits.toml")
PROJECT = os.path.join(HERE, "..", "signoff", "gembar.toml")

# before or after trim, for each row's figure
TRIM = {
    "trim_tt": "after", "trim": "after", "trim_mc": "after", "drift": "after",
    "drift_mc": "after", "drift_tt_stretch": "after",
    "psrr_1k": "before (code 10000)", "psrr_10m": "before (code 10000)",
    "psrr_1k_stretch": "before (code 10000)", "buffer_pm": "before (code 10000)",
    "prereg_pm": "before (code 10000)", "core_pm": "before (code 10000)",
    "startup": "before (code 10000)", "startup_state": "before (code 10000)",
    "idd": "before (code 10000)", "npn_vce": "before (code 10000)",
    "cmp_offset": "no trim", "model": "before (code 10000)",
    "logic_bench": "no trim", "logic_reset": "no trim", "flow_violations": "no trim",
    "flow_slack_slow": "no trim", "flow_slack_fast": "no trim",
}


def core_benches(project):
    """The benches that simulate the core: a command bench that lists it, or a deck that
    instantiates it or the macro. Their figures come from the core's extracted layout."""
    out = set()
    for bench in project.get("bench", []):
        if "command" in bench:
            if "gembar_core" in bench.get("cell", []):
                out.add(bench["name"])
            continue
        with open(os.path.join(HERE, "..", bench["deck"])) as f:
            text = f.read()
        if "gembar_core" in text or "cells/gembar.spice" in text:
            out.add(bench["name"])
    return out


def view(status, figure, core):
    """signoff's status, with the core's extraction named where the row's bench holds it."""
    if figure.split(".")[0] in core and status.startswith("met on the schematic"):
        return status.replace("on the schematic", "on the schematic with the core extracted")
    return status


def table_rows(path):
    rows = {}
    with open(path) as f:
        for line in f:
            cells = [c.strip() for c in line.strip().strip("|").split(" | ")]
            if len(cells) == 8 and cells[0] not in ("Row", "---"):
                rows[cells[0].replace("\\|", "|")] = cells
    return rows


def main(run, name):
    with open(LIMITS, "rb") as f:
        limits = tomllib.load(f)
    rows = table_rows(os.path.join(run, "spec", "table.md"))
    with open(PROJECT, "rb") as f:
        project = tomllib.load(f)
    core = core_benches(project)
    out = ["| Row | Limit | Worst | Where | Trim | View, status | Run |",
           "|---|---|---|---|---|---|---|"]
    for spec in limits["spec"]:
        about = spec["about"]
        if about not in rows:
            sys.exit(f"results_table: no row '{spec['name']}' in the run's table")
        _, limit, worst, unit, where, _, _, status = rows[about]
        if spec["name"] == "model":
            shown = status.replace("on the schematic", "").strip() + " (model against transistors)"
        elif spec["name"].startswith("logic"):
            shown = status + " (RTL in Icarus)"
        elif spec["name"].startswith("flow"):
            shown = status + " (routed netlist)"
        else:
            shown = view(status, spec["figure"], core)
        out.append(f"| {spec['name']} | {limit} {unit} | {worst or '-'} {unit if worst else ''} "
                   f"| {where or '-'} | {TRIM[spec['name']]} | {shown} | {name} |")
    out += ["", "| Project row | Limit | Worst | Where | Status | Run |", "|---|---|---|---|---|---|"]
    for spec in project.get("spec", []):
        about = spec.get("about", "")
        if about not in rows:
            sys.exit(f"results_table: no row '{spec['name']}' in the run's table")
        _, limit, worst, unit, where, _, _, status = rows[about]
        out.append(f"| {spec['name']} | {limit} {unit} | {worst or '-'} {unit if worst else ''} "
                   f"| {where or '-'} | {view(status, spec['figure'], core)} | {name} |")
    print("\n".join(out))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
