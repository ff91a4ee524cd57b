import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
SIGNOFF = "signoff/gembar.toml"
COMMAND = "signoff sim benches/crossings.toml {bench} --corner {corner} --samples 0 --out build/crossings/{bench}/{corner}"

# log lines that void a run or its operating point
LOG_TROUBLE = re.compile(
    r"error|timestep too small|transient op started|simulation interrupted|no convergence"
    r"|gmin stepping failed|source stepping failed|not at its working point|could not be simulated"
    r"|singular matrix|aborted|failed",
    re.IGNORECASE)

# figures end in a unit, intermediate values do not
UNIT_SUFFIX = re.compile(r"_(v|mv|uv|ua|na|db|hz|deg|pct|us|ns|c|ohm|kohm)$")

BENCH_NOTES = {
    "core": "The bench sweeps the temperature from 26 to 28 C at each code, so its figures are "
            "those near 27 C at every corner; the corner sets the process, supplies and passives.",
}


def load(path):
    data = tomllib.loads((ROOT / path).read_text())
    merged = {"corner": [], "bench": [], "spec": []}
    if "include" in data:
        for key, items in load(data["include"]).items():
            merged[key] += items
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def own_corners(path):
    return [c["name"] for c in tomllib.loads((ROOT / path).read_text()).get("corner", [])]


def parse_figures(body):
    figures = {}
    for piece in body.split(", "):
        name, sep, value = piece.partition("=")
        if not sep or not re.fullmatch(r"\w+", name):
            return None
        figures[name] = value
    return figures


def run_log(bench, corner, folder):
    """A deck's run.log, or a command bench's command.log."""
    runs = folder / bench / corner / "spec" / bench
    logs = sorted(runs.glob(f"{corner}*/run.log")) or sorted(runs.glob(f"{corner}*/command.log"))
    return logs[0] if logs else None


def log_figures(log, keep):
    """Figures as the deck prints them: echoed lines, and measurements whose names KEEP
    accepts. A name printed with different values is a loop variable and is dropped."""
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        echoed = re.fullmatch(r"(\w+) = (\S+)", line)
        measured = re.match(r"(\w+)\s+=\s+(\S+)", line)
        match = echoed or (measured if measured and keep(measured.group(1)) else None)
        if not match or number(match.group(2)) is None:
            continue
        values.setdefault(match.group(1), []).append(number(match.group(2)))
    figures = {}
    for name, found in values.items():
        if all(math.isclose(v, found[0], rel_tol=1e-4, abs_tol=1e-12) for v in found):
            figures[name] = f"{found[-1]:.5g}"
    return figures


def read_output(bench, corner, folder, keep):
    """The figures of one run, or the message of a run that failed; None if it never ran."""
    path = folder / bench / f"{corner}.out"
    if not path.exists():
        return None
    status_path = folder / bench / f"{corner}.status"
    status = status_path.read_text().strip() if status_path.exists() else "missing"
    run = {"at": "", "figures": None, "message": None, "status": status}
    text = path.read_text()
    for line in text.splitlines():
        head, sep, body = line.partition(": ")
        if not line.startswith(f"{bench} {corner}") or not sep:
            continue
        run["at"] = " ".join(head.split()[2:])
        if parse_figures(body.rsplit(" and ", 1)[0]) is None:
            run["message"] = body
        else:
            log = run_log(bench, corner, folder)
            run["figures"] = log_figures(log, keep) if log else {}
        return run
    lines = [l for l in text.splitlines() if l.strip()]
    run["message"] = lines[0] if lines else f"the run printed nothing (exit status {status})"
    return run


def log_trouble(bench, corner, folder):
    """Lines of the run's ngspice log that explain a failure, and the log's path."""
    log = run_log(bench, corner, folder)
    if not log:
        return [], None
    lines = []
    for line in log.read_text(errors="replace").splitlines():
        line = line.strip()
        if LOG_TROUBLE.search(line) and not line.startswith("OSDI") and line not in lines:
            lines.append(line)
    return lines, log.relative_to(ROOT) if log.is_relative_to(ROOT) else log


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    return " and ".join(parts) + unit


def row_label(spec):
    extra = []
    if spec.get("samples"):
        extra.append(f"{spec.get('statistic', 'every one')} of {spec['samples']} samples")
    if spec.get("corners"):
        extra.append("set at " + ", ".join(spec["corners"]))
    if spec.get("stretch"):
        extra.append("stretch")
    return f"{spec['name']} ({'; '.join([limit_text(spec)] + extra)})"


def row_caveats(spec):
    notes = []
    if spec.get("samples"):
        if spec.get("statistic"):
            notes.append(f"its limit is on the {spec['statistic']} of {spec['samples']} mismatch samples, "
                         "which one nominal run does not give")
        else:
            notes.append(f"it is judged on each of {spec['samples']} mismatch samples, and this is one nominal run")
    if spec.get("corners"):
        notes.append("it is set at " + ", ".join(spec["corners"]) + " only")
    if spec.get("stretch"):
        notes.append("it is a stretch goal")
    return notes


def judge(value, spec):
    if spec.get("statistic"):
        return None
    low = spec.get("min")
    high = spec.get("max")
    return (low is not None and value < low) or (high is not None and value > high)


def bench_section(bench, runs, corners, specs, folder):
    command = COMMAND.format(bench=bench, corner="CORNER")
    out = [f"## {bench}", "", f"Command, at each corner: `{command}`", ""]
    if bench in BENCH_NOTES:
        out += [BENCH_NOTES[bench], ""]
    ats = sorted({r["at"] for r in runs.values() if r and r["at"]})
    if ats:
        out += [f"The runs are at {', '.join(ats)}, as the bench's rows set it, so the cold and hot "
                "corners of a pair give one and the same run.", ""]

    names = []
    for run in runs.values():
        for name in (run or {}).get("figures") or {}:
            if name not in names:
                names.append(name)
    rows = {name: [s for s in specs if s["figure"] == f"{bench}.{name}"] for name in names}

    misses, unjudged = [], []
    if names:
        out.append("| Figure | Rows | " + " | ".join(corners) + " |")
        out.append("|---|---|" + "---|" * len(corners))
        for name in names:
            cells = []
            for corner in corners:
                run = runs[corner]
                text = ((run or {}).get("figures") or {}).get(name, "")
                value = number(text)
                missed = False
                for spec in rows[name]:
                    if value is not None and judge(value, spec):
                        missed = True
                        misses.append((name, corner, text, spec))
                cells.append(f"**{text}**" if missed else (text or "-"))
            row_names = ", ".join(row_label(s) for s in rows[name]) or "-"
            out.append(f"| {name} | {row_names} | " + " | ".join(cells) + " |")
            unjudged += [s for s in rows[name] if s.get("statistic")]
        out.append("")

    if misses:
        out += ["Figures that miss a row's limit (in bold above):", ""]
        for name, corner, text, spec in misses:
            caveats = row_caveats(spec)
            tail = f" Note that {' and '.join(caveats)}." if caveats else ""
            out.append(f"- {name} = {text} at {corner} misses row {spec['name']} ({limit_text(spec)}).{tail}")
        out.append("")
    elif names:
        out += ["No figure misses a row's limit.", ""]
    for spec in {s["name"]: s for s in unjudged}.values():
        out += [f"Row {spec['name']} is not judged, because {row_caveats(spec)[0]}.", ""]

    failures = []
    for corner in corners:
        run = runs[corner]
        trouble, log = log_trouble(bench, corner, folder)
        fallback = [l for l in trouble if "transient op started" in l.lower()]
        if run is None:
            failures.append((corner, "the run was not made", [], None))
        elif run["message"] is not None:
            failures.append((corner, f"{run['message']} (exit status {run['status']})", trouble, log))
        elif fallback:
            failures.append((corner, "the operating point was reached by ngspice's transient fall-back, "
                                     "so the figures are not trusted", fallback, log))
    if failures:
        out += ["Failures:", ""]
        for corner, message, trouble, log in failures:
            out.append(f"- {corner}: {message}")
            if trouble:
                out += ["", f"  Lines of `{log}`:", "", "  ```"]
                out += [f"  {line}" for line in trouble[:8]]
                out += ["  ```"]
        out.append("")
    return out, misses, failures


def corner_table(corners, config):
    by_name = {c["name"]: c for c in config["corner"]}
    out = ["| Corner | MOS | VDD (V) | VDDD (V) | Temperature (C) | Resistors, capacitors, npn |",
           "|---|---|---|---|---|---|"]
    for name in corners:
        c = by_name[name]
        passives = "/".join(c.get(k, "typ") for k in ("res", "cap", "hbt"))
        out.append(f"| {name} | {c['process']} | {c['vdd']:g} | {c['params']['vddd']:g} | {c['temp']:g} | {passives} |")
    return out


def main():
    folder = (ROOT / sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT / "build" / "crossings"
    target = ROOT / (sys.argv[2] if len(sys.argv) > 2 else "doc/crossings.md")
    config = load(CONFIG)
    corners = own_corners(CONFIG)
    specs = [s for s in config["spec"] if "figure" in s]
    benches = [b for b in re.search(r"^CROSSING_BENCHES\s*:=\s*(.*)$",
                                     (ROOT / "Makefile").read_text(), re.MULTILINE).group(1).split()]

    sections, all_misses, all_failures = [], [], []
    for bench in benches:
        entry = next((b for b in config["bench"] if b["name"] == bench), {})
        named = {s["figure"].split(".", 1)[1] for s in specs if s["figure"].startswith(bench + ".")}
        named |= set(entry.get("as_printed", []))
        keep = lambda name: name in named or UNIT_SUFFIX.search(name)
        runs = {corner: read_output(bench, corner, folder, keep) for corner in corners}
        lines, misses, failures = bench_section(bench, runs, corners, specs, folder)
        sections += lines
        all_misses += [(bench,) + m for m in misses]
        all_failures += [(bench,) + f for f in failures]

    doc = ["# GEMBAR at the range crossings", "",
           "This file is generated by `make crossings`, which runs each bench below and then "
           "`python3 benches/crossings.py build/crossings doc/crossings.md`. It is not edited by hand.", "",
           "Each block's shortest bench is run once at each crossing corner of `benches/crossings.toml`, "
           "nominal and without mismatch. These corners cross the ranges of the sign-off's own corners "
           "(tt, slow_cold and fast_hot in `signoff/gembar.limits.toml`). Every figure is compared with "
           f"each row of `{SIGNOFF}` and its locked limits that names it, by figure name and min or max. "
           "Intermediate values of a bench's measurements, and values that a run prints more than once "
           "with different values, are left out. A row judged over mismatch samples, or set at "
           "named corners only, says so beside its limit; these runs are nominal.", "",
           "## Corners", ""] + corner_table(corners, config) + ["", "## Summary", ""]
    if all_failures:
        doc += ["Runs that failed:", ""]
        for bench, corner, message, _, _ in all_failures:
            doc.append(f"- {bench} at {corner}: {message}")
        doc.append("")
    else:
        doc += ["Every run completed.", ""]
    if all_misses:
        doc += ["Figures that miss a row's limit:", ""]
        for bench, name, corner, text, spec in all_misses:
            caveats = row_caveats(spec)
            tail = f" ({'; '.join(caveats)})" if caveats else ""
            doc.append(f"- {bench}.{name} = {text} at {corner}, row {spec['name']} ({limit_text(spec)}){tail}")
        doc.append("")
    else:
        doc += ["No figure misses a row's limit.", ""]
    doc += sections

    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(doc).rstrip() + "\n")


if __name__ == "__main__":
    main()
