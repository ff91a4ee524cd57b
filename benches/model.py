#!/usr/bin/env python3

import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import fit_params as fp  # noqa: E402
import gembar_meas as gm  # noqa: E402
import gembar_run as gr  # noqa: E402

TEMPS = list(range(-40, 126, 5))           # the comparison
T_MID = 25                                 # where the macro's two sweeps start
FIT_TEMPS = list(range(-40, 126, 1))       # the core's temperature sweeps
CODE, HALF_IN = 16, 1                      # the compared code: reset code, HALF in
FIT_CODES = ((0, 0), (16, 1), (31, 0))     # (code, half_in) of the temperature sweeps
VPS_BLOCK = 2.3                            # the blocks' VPS source, V (through 1 kOhm)
BUF_CODES = (0, 8, 16, 24, 31)             # buffer block, codes at 27 C (HALF shorted)
VDD_LINE = (3.0, 3.6, 0.05)                # whole macro, VDD sweep for line regulation
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")


# raise itl2 to 1000: with the default 50, the macro's temperature sweep at slow_cold fell
# back on the transient operating point, which ends before the loops settle, and jumped by
# up to 200 mV from point to point with no error
NEWTON = "option itl2=1000"


class BenchError(RuntimeError):
    """A step of the bench that did not give its result."""


def run_block(name, body, control):
    """Write NAME.sp in $SIGNOFF_DIR with the corner's models, the cells' netlists, BODY
    and a .control section (no macro around it), run ngspice and return its output."""
    return gr.run_deck(name, body, control, macro=False, dc_only=True)


def fresh(*names):
    """Remove tables left in $SIGNOFF_DIR by an earlier run, so that none is read as this
    run's."""
    for name in names:
        path = os.path.join(gr.env("SIGNOFF_DIR"), name)
        if os.path.exists(path):
            os.remove(path)


def read_table(name, columns, rows):
    """The table that ngspice's wrdata wrote to $SIGNOFF_DIR/NAME (wr_singlescale,
    wr_vecnames): the scale and COLUMNS values, ROWS rows, each a finite number."""
    path = os.path.join(gr.env("SIGNOFF_DIR"), name)
    if not os.path.isfile(path):
        raise BenchError(f"missing table {path}")
    with open(path) as f:
        lines = [l.split() for l in f if l.strip()]
    if not lines or len(lines[0]) != columns + 1:
        raise BenchError(f"{name}: header {lines[:1]}, want a scale and {columns} columns")
    data = lines[1:]
    if len(data) != rows:
        raise BenchError(f"{name}: {len(data)} rows, want {rows}")
    out = []
    for k, row in enumerate(data):
        if len(row) != columns + 1:
            raise BenchError(f"{name}: row {k} has {len(row)} fields")
        try:
            vals = [float(x) for x in row]
        except ValueError:
            raise BenchError(f"{name}: row {k} is not numbers: {row}")
        if not all(math.isfinite(v) for v in vals):
            raise BenchError(f"{name}: row {k} is not finite: {row}")
        out.append(vals)
    return [list(c) for c in zip(*out)]


def sweep_points(start, stop, step):
    n = int(round((stop - start) / step)) + 1
    return n, [start + i * step for i in range(n)]


def gate_alters(code, half_in, level):
    """Gate sources of the core block: Gk = level shorts segment k (bit 0), 0 puts it in
    (bit 1); GH = level shorts HALF."""
    lines = [f"alter vg{k} dc={0 if (code >> k) & 1 else level}" for k in range(5)]
    return lines + [f"alter vgh dc={0 if half_in else level}"]


# block decks
# FBT held at 1.2 V, so that the divider draws from that source, not from the core
CORE = f"""
vps vpss 0 {VPS_BLOCK}
rps vpss vps 1k
vg4 g4 0 0
vg3 g3 0 {VPS_BLOCK}
vg2 g2 0 {VPS_BLOCK}
vg1 g1 0 {VPS_BLOCK}
vg0 g0 0 {VPS_BLOCK}
vgh gh 0 0
vfbt fbt 0 1.2
xc vps 0 vbg fbt fb g4 g3 g2 g1 g0 gh lx lx gembar_core
xcl vbg 0 cparasitic C=0.2p
.nodeset v(vbg)=1.04 v(lx)=1.8
"""


def core_control():
    lines = [NEWTON, "set numdgt=10", "set wr_singlescale", "set wr_vecnames"]
    for code, half in FIT_CODES:
        lines += gate_alters(code, half, VPS_BLOCK)
        lines += [f"dc temp {FIT_TEMPS[0]} {FIT_TEMPS[-1]} 1",
                  f"wrdata core_t_{code}_{half}.txt v(vbg) v(xc.e12)"]
    lines.append("option temp=27")
    for code, half in [(c, 0) for c in range(gm.NCODES)] + [(CODE, HALF_IN)]:
        lines += gate_alters(code, half, VPS_BLOCK)
        lines += ["op", f"let vbg_{code}_{half} = v(vbg)", f"let ptat_{code}_{half} = v(xc.e12)",
                  f"print vbg_{code}_{half}", f"print ptat_{code}_{half}"]
    return "\n".join(lines)


BUF = f"""
vps vpss 0 {VPS_BLOCK}
rps vpss vps 1k
ib 0 ibias 2u
vg4 g4 0 0
vg3 g3 0 {VPS_BLOCK}
vg2 g2 0 {VPS_BLOCK}
vg1 g1 0 {VPS_BLOCK}
vg0 g0 0 {VPS_BLOCK}
vgh gh 0 0
xc vps 0 vbg vbuf fb g4 g3 g2 g1 g0 gh lx lx gembar_core
xb vps 0 vbg fb vbuf ibias gembar_buf
xf vbuf vout 0 gembar_filt
cl vout 0 10p
.nodeset v(vbg)=1.04 v(lx)=1.8 v(vbuf)=1.2 v(vout)=1.2 v(fb)=1.04
"""


def buf_control():
    lines = [NEWTON, "set numdgt=10", "set wr_singlescale", "set wr_vecnames",
             "option temp=27"]
    for code in BUF_CODES:
        lines += gate_alters(code, 0, VPS_BLOCK)
        lines += ["op", f"let vbg_{code} = v(vbg)", f"let vout_{code} = v(vout)",
                  f"print vbg_{code}", f"print vout_{code}"]
    lines += gate_alters(CODE, HALF_IN, VPS_BLOCK)
    lines += [f"dc temp {TEMPS[0]} {TEMPS[-1]} {TEMPS[1] - TEMPS[0]}",
              "wrdata buf_t.txt v(vout) v(vbg)"]
    return "\n".join(lines)


def line_control(vddd, vdd):
    """VOUT against VDD in two sweeps that start at the corner's VDD, where the power-up
    was taken: at tt an operating point solved first at 3.0 V did not converge."""
    a, b, s = VDD_LINE
    return "\n".join(gr.code_alters(CODE, vddd) + [
        f"alterparam hs={0 if HALF_IN else 1}", "reset", NEWTON,
        "set wr_singlescale", "set wr_vecnames", "set numdgt=10", "option temp=27",
        f"dc vvdd {vdd} {b} {s}", "wrdata line_up.txt v(vout)",
        f"dc vvdd {vdd} {a} {-s}", "wrdata line_dn.txt v(vout)"])


def psrr_control(vddd):
    """The operating point at the corner's temperature, then AC from VDD."""
    lines = gr.code_alters(CODE, vddd) + [
        f"alterparam hs={0 if HALF_IN else 1}", "reset", NEWTON, "set numdgt=10",
        "op", "let vout_op = v(vout)", "print vout_op",
        "alter vvdd acmag=1", "ac dec 10 10 100meg", "let g = mag(v(vout))/mag(v(vdd))"]
    for name, f in zip(fp.PSRR_NAMES, fp.PSRR_HZ):
        lines += [f"meas ac g_{name} find g at={f:g}", f"print g_{name}"]
    return "\n".join(lines)


def macro_control(vddd):
    """VOUT from -40 to 125 C at the compared code: two DC sweeps that start at 25 C (an
    operating point that converges at every corner) and go up and down in 5 C steps."""
    return "\n".join([
        f"alterparam hs={0 if HALF_IN else 1}", "reset", NEWTON] + gr.code_alters(CODE, vddd) + [
        "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
        f"dc temp {T_MID} {TEMPS[-1]} {TEMPS[1] - TEMPS[0]}", "wrdata macro_up.txt v(vout)",
        f"dc temp {T_MID} {TEMPS[0]} {TEMPS[0] - TEMPS[1]}", "wrdata macro_dn.txt v(vout)"])


# fit
def fit_core():
    fresh(*[f"core_t_{c}_{h}.txt" for c, h in FIT_CODES])
    out = run_block("model_core", CORE, core_control())
    temps, vbe, sweeps = [], [], []
    for code, half in FIT_CODES:
        t, vbg, ptat = read_table(f"core_t_{code}_{half}.txt", 2, len(FIT_TEMPS))
        if max(abs(a - b) for a, b in zip(t, FIT_TEMPS)) > 1e-6:
            raise BenchError(f"core sweep {code}: temperatures are not {FIT_TEMPS[0]}..")
        temps += t
        vbe += [a - b for a, b in zip(vbg, ptat)]
        sweeps.append((t, ptat))
    p_vbe, res_vbe = fp.fit_vbe(temps, vbe)
    p_f, res_f = fp.fit_ratio_temp(sweeps)
    points = [(c, 0) for c in range(gm.NCODES)] + [(CODE, HALF_IN)]
    names = [f"ptat_{c}_{h}" for c, h in points] + [f"vbg_{c}_{h}" for c, h in points]
    fig = gm.read_figures(out, names)
    p_r, res_r = fp.fit_ratio([c + h / 2 for c, h in points],
                              [fig[f"ptat_{c}_{h}"] for c, h in points])
    # VBG against code at 27 C from the fitted model: the check of the three together
    res_code = 0.0
    for c, h in points:
        vbg = fp.vbe_model(fp.T0_C, **p_vbe) + 2 * fp.ratio_model(c + h / 2, **p_r) * \
            fp.vt(fp.T0_C) * fp.LN6
        res_code = max(res_code, abs(vbg - fig[f"vbg_{c}_{h}"]))
    return {**p_vbe, **p_r, **p_f}, {"res_vbe_mv": 1e3 * res_vbe, "res_ptat_t_mv": 1e3 * res_f,
                                     "res_ptat_code_mv": 1e3 * res_r,
                                     "res_vbg_code_mv": 1e3 * res_code}


def fit_buffer():
    fresh("buf_t.txt")
    out = run_block("model_buf", BUF, buf_control())
    fig = gm.read_figures(out, [f"{q}_{c}" for c in BUF_CODES for q in ("vbg", "vout")])
    p_k, res_k = fp.fit_gain_offset([fig[f"vbg_{c}"] for c in BUF_CODES],
                                    [fig[f"vout_{c}"] for c in BUF_CODES])
    t, vout, vbg = read_table("buf_t.txt", 2, len(TEMPS))
    p_t, res_t = fp.fit_offset_temp(t, vout, vbg, **p_k)
    return {**p_k, **p_t}, {"res_k_mv": 1e3 * res_k, "res_tcos_mv": 1e3 * res_t}


def fit_line(vddd):
    fresh("line_up.txt", "line_dn.txt")
    a, b, s = VDD_LINE
    start = float(gr.env("SIGNOFF_VDD"))
    nodes = gr.settled("model_line_up", CODE, hs=1 - HALF_IN)
    gr.run_deck("model_line", "", line_control(vddd, start),
                nodesets=gr.nodesets(nodes, same_state=True), dc_only=True)
    x_up, v_up = read_table("line_up.txt", 1, int(round((b - start) / s)) + 1)
    x_dn, v_dn = read_table("line_dn.txt", 1, int(round((start - a) / s)) + 1)
    x, vout = x_dn[::-1] + x_up[1:], v_dn[::-1] + v_up[1:]
    n, vdd = sweep_points(*VDD_LINE)
    if len(x) != n:
        raise BenchError(f"line sweep: {len(x)} VDD points, want {n}")
    if max(abs(a - b) for a, b in zip(x, vdd)) > 1e-9:
        raise BenchError("line sweep: VDD points are not the ones asked for")
    p, res = fp.fit_line(x, vout)
    return p, {"res_line_mv": 1e3 * res}


def fit_psrr(vddd):
    nodes = gr.power_up("model_psrr_up", CODE, hs=1 - HALF_IN)
    out = gr.run_deck("model_psrr", "", psrr_control(vddd), nodesets=gr.nodesets(nodes, same_state=True))
    names = [f"g_{n}" for n in fp.PSRR_NAMES]
    fig = gm.read_figures(out, names + ["vout_op"])
    if not 1.0 < fig["vout_op"] < 1.4:
        raise BenchError(f"psrr: operating point VOUT = {fig['vout_op']} V, not working")
    return fp.psrr_points(list(fp.PSRR_HZ), [fig[n] for n in names])


# model and transistors
def run_model(params_file, vdd):
    folder = gr.env("SIGNOFF_DIR")
    root = os.path.join(HERE, "..")
    image = os.path.join(folder, "tb_model_sweep.vvp")
    comp = subprocess.run(
        [IVERILOG, "-g2012", "-Wall", "-s", "tb_model_sweep", "-o", image,
         os.path.join(root, "model", "gembar_model.sv"),
         os.path.join(root, "model", "tb_model_sweep.sv")],
        capture_output=True, text=True)
    if comp.returncode != 0 or comp.stderr.strip():
        raise BenchError("iverilog: " + (comp.stderr.strip() or f"exit {comp.returncode}"))
    run = subprocess.run(
        [VVP, "-n", image, f"+params={params_file}", f"+code={CODE}", f"+half={HALF_IN}",
         f"+vdd={vdd}"], capture_output=True, text=True)
    with open(os.path.join(folder, "model_sweep.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError("model: " + (run.stdout + run.stderr).strip()[-300:])
    names = [f"vm_{i}" for i in range(len(TEMPS))]
    fig = gm.read_figures(run.stdout, names + ["vm_count"])
    if int(fig["vm_count"]) != len(TEMPS):
        raise BenchError(f"model: {fig['vm_count']} temperatures, want {len(TEMPS)}")
    return [fig[n] for n in names]


def run_macro(vddd):
    fresh("macro_up.txt", "macro_dn.txt")
    nodes = gr.power_up("model_macro_up", CODE, hs=1 - HALF_IN, temp=T_MID)
    gr.run_deck("model_macro", "", macro_control(vddd), nodesets=gr.nodesets(nodes, same_state=True),
                dc_only=True)
    up = [t for t in TEMPS if t >= T_MID]
    dn = [t for t in reversed(TEMPS) if t <= T_MID]
    t_up, v_up = read_table("macro_up.txt", 1, len(up))
    t_dn, v_dn = read_table("macro_dn.txt", 1, len(dn))
    t = list(reversed(t_dn))[:-1] + t_up
    vout = list(reversed(v_dn))[:-1] + v_up
    if len(t) != len(TEMPS) or max(abs(a - b) for a, b in zip(t, TEMPS)) > 1e-6:
        raise BenchError("macro sweep: temperatures are not the ones asked for")
    return vout


def main():
    folder = gr.env("SIGNOFF_DIR")
    vdd = float(gr.env("SIGNOFF_VDD"))
    vddd = float(gr.env("SIGNOFF_VDDD"))
    corner = gr.env("SIGNOFF_CORNER")
    params, extra = fit_core()
    p, e = fit_buffer()
    params.update(p)
    extra.update(e)
    p, e = fit_line(vddd)
    params.update(p)
    extra.update(e)
    params.update(fit_psrr(vddd))
    path = os.path.join(folder, "params.txt")
    with open(path, "w") as f:
        f.write(fp.format_params(params, [
            f"gembar_model parameters, corner {corner}, fitted by benches/model.py",
            "from the block runs model_core, model_buf, model_line and model_psrr"]))
    vm = run_model(path, vdd)
    vx = run_macro(vddd)
    err = [abs(a - b) for a, b in zip(vm, vx)]
    worst = max(range(len(err)), key=err.__getitem__)
    print(f"err_mv = {1e3 * err[worst]:.4f}")
    print(f"err_temp_c = {TEMPS[worst]}")
    print(f"code = {CODE}")
    print(f"vout25_model_v = {vm[TEMPS.index(25)]:.6f}")
    print(f"vout25_macro_v = {vx[TEMPS.index(25)]:.6f}")
    for name, value in extra.items():
        print(f"{name} = {value:.4f}")
    units = {"vg0": "vg0_v", "vbe0": "vbe0_v", "vos": "vos_v", "tcos": "tcos_v_k",
             "tcg": "tcg_k", "tlk": "tlk_k", "lr": "lr_v_v", "lr2": "lr2_v_v2"}
    for name in fp.NAMES:
        label = units.get(name, name + ("_db" if name.startswith("psrr") else ""))
        print(f"{label} = {params[name]:.8g}")


if __name__ == "__main__":
    try:
        main()
    except (gm.MeasureError, gr.RunError, fp.FitError, BenchError, OSError) as err:
        print(f"model: {err}", file=sys.stderr)
        sys.exit(1)
