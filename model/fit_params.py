import math

BOLTZMANN_Q = 1.380649e-23 / 1.602176634e-19  # k/q in V/K
T0_C = 27.0
KELVIN = 273.15
LN6 = math.log(6.0)
VDD0 = 3.3
PSRR_HZ = (1e1, 1e2, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8)
PSRR_NAMES = ("psrr_10", "psrr_100", "psrr_1k", "psrr_10k", "psrr_100k", "psrr_1m",
              "psrr_10m", "psrr_100m")

# every parameter of the model, in the order of the parameter file
NAMES = ("vg0", "vbe0", "eta", "a0", "a1", "a2", "tcg", "lkg", "tlk",
         "k", "vos", "tcos", "lr", "lr2") + PSRR_NAMES


class FitError(ValueError):
    """A fit that can't be made from its input."""


def _finite(values, what):
    out = []
    try:
        items = list(values)
    except TypeError:
        raise FitError(f"{what}: not a sequence: {values!r}")
    for v in items:
        if isinstance(v, bool):
            raise FitError(f"{what}: not a number: {v!r}")
        try:
            f = float(v)
        except (TypeError, ValueError):
            raise FitError(f"{what}: not a number: {v!r}")
        if not math.isfinite(f):
            raise FitError(f"{what}: not finite: {v!r}")
        out.append(f)
    return out


def _pairs(x, y, what, least):
    x = _finite(x, what + " (abscissa)")
    y = _finite(y, what)
    if len(x) != len(y):
        raise FitError(f"{what}: {len(x)} abscissae but {len(y)} values")
    if len(x) < least:
        raise FitError(f"{what}: {len(x)} points, want at least {least}")
    return x, y


def vt(temp_c):
    """Thermal voltage k T / q at temp_c (C)."""
    return BOLTZMANN_Q * (temp_c + KELVIN)


def lstsq(columns, y):
    """Least-squares coefficients c minimising |sum_j c_j columns[j] - y| (Householder
    QR of the column-scaled design matrix). Raises FitError if the columns are dependent."""
    m, n = len(y), len(columns)
    if n == 0 or any(len(c) != m for c in columns) or m < n:
        raise FitError(f"lstsq: {m} rows for {n} columns")
    scale = [math.sqrt(sum(v * v for v in c)) for c in columns]
    if min(scale) == 0.0:
        raise FitError("lstsq: a column is zero")
    a = [[columns[j][i] / scale[j] for j in range(n)] for i in range(m)]
    b = list(y)
    for j in range(n):
        norm = math.sqrt(sum(a[i][j] ** 2 for i in range(j, m)))
        if norm < 1e-10:
            raise FitError("lstsq: the columns are not independent")
        alpha = -norm if a[j][j] >= 0 else norm
        v = [0.0] * m
        v[j] = a[j][j] - alpha
        for i in range(j + 1, m):
            v[i] = a[i][j]
        vv = sum(t * t for t in v[j:])
        if vv == 0.0:
            continue
        for k in range(j, n):
            s = 2.0 * sum(v[i] * a[i][k] for i in range(j, m)) / vv
            for i in range(j, m):
                a[i][k] -= s * v[i]
        s = 2.0 * sum(v[i] * b[i] for i in range(j, m)) / vv
        for i in range(j, m):
            b[i] -= s * v[i]
    c = [0.0] * n
    for j in reversed(range(n)):
        c[j] = (b[j] - sum(a[j][k] * c[k] for k in range(j + 1, n))) / a[j][j]
    return [c[j] / scale[j] for j in range(n)]


def vbe_model(temp_c, vg0, vbe0, eta):
    """V_BE at temp_c for a PTAT collector current."""
    t, t0 = temp_c + KELVIN, T0_C + KELVIN
    return vg0 - (vg0 - vbe0) * t / t0 - (eta - 1.0) * vt(temp_c) * math.log(t / t0)


def vout_model(p, temp_c, code, half_in, vdd):
    """VOUT at DC from the parameters P, by the model's equations (as gembar_model.sv)."""
    n = code + half_in / 2.0
    vbg = vbe_model(temp_c, p["vg0"], p["vbe0"], p["eta"]) + 2.0 * \
        ratio_model(n, p["a0"], p["a1"], p["a2"]) * \
        factor_model(temp_c, p["tcg"], p["lkg"], p["tlk"]) * vt(temp_c) * LN6
    dv = vdd - VDD0
    return p["k"] * vbg + p["vos"] + p["tcos"] * (temp_c - T0_C) + p["lr"] * dv + \
        p["lr2"] * dv * dv


def fit_vbe(temps_c, vbe):
    """VG0, VBE0, ETA of V_BE(T) (linear in VG0, VBE0 and ETA - 1), and the largest
    residual in V."""
    temps_c, vbe = _pairs(temps_c, vbe, "vbe", 4)
    if min(temps_c) <= -KELVIN:
        raise FitError("vbe: temperature at or below 0 K")
    if max(temps_c) - min(temps_c) < 20.0:
        raise FitError("vbe: temperatures span less than 20 C")
    t0 = T0_C + KELVIN
    ts = [t + KELVIN for t in temps_c]
    cols = [[1.0 - t / t0 for t in ts], [t / t0 for t in ts],
            [-BOLTZMANN_Q * t * math.log(t / t0) for t in ts]]
    vg0, vbe0, em1 = lstsq(cols, vbe)
    p = {"vg0": vg0, "vbe0": vbe0, "eta": em1 + 1.0}
    res = max(abs(vbe_model(t, **p) - v) for t, v in zip(temps_c, vbe))
    return p, res


# R4/R3 in effect: it also holds the excess of Delta V_BE over V_T ln 6 (base currents,
# emitter resistance)
def ratio_model(n, a0, a1, a2):
    return a0 + a1 * n + a2 * n * n


def fit_ratio(n_eff, vptat):
    """A0, A1, A2 of R(n) = vptat / (2 V_T(T0) ln 6) against n = code + half_in / 2 at
    T0, and the largest residual in V of the PTAT voltage."""
    n_eff, vptat = _pairs(n_eff, vptat, "vptat", 4)
    if len(set(n_eff)) < 3:
        raise FitError("vptat: fewer than three distinct codes")
    unit = 2.0 * vt(T0_C) * LN6
    r = [v / unit for v in vptat]
    a0, a1, a2 = lstsq([[1.0] * len(n_eff), n_eff, [n * n for n in n_eff]], r)
    if a1 <= 0:
        raise FitError("vptat does not rise with the code")
    res = max(abs(ratio_model(n, a0, a1, a2) - q) * unit for n, q in zip(n_eff, r))
    return {"a0": a0, "a1": a1, "a2": a2}, res


# the exponential term is the leakage that lifts the PTAT part near 125 C
def factor_model(temp_c, tcg, lkg, tlk):
    dt = temp_c - T0_C
    return 1.0 + tcg * dt + lkg * (math.exp(dt / tlk) - 1.0)


def _factor_ls(temps, f, tlk):
    cols = [[t - T0_C for t in temps], [math.exp((t - T0_C) / tlk) - 1.0 for t in temps]]
    tcg, lkg = lstsq(cols, [v - 1.0 for v in f])
    err = sum((factor_model(t, tcg, lkg, tlk) - v) ** 2 for t, v in zip(temps, f))
    return tcg, lkg, err


def fit_ratio_temp(sweeps, tlk_range=(3.0, 60.0)):
    """TCG, LKG, TLK of F(T) = vptat(T) V_T(T0) / (vptat(T0) V_T(T)) from SWEEPS of
    (temps_c, vptat) at a few codes, each holding T0, and the largest residual in V. TLK
    comes from a golden-section search over tlk_range (K), TCG and LKG from least squares."""
    if not sweeps:
        raise FitError("vptat(T): no sweeps")
    temps, f, scale = [], [], []
    for k, (t, v) in enumerate(sweeps):
        t, v = _pairs(t, v, f"vptat(T) sweep {k}", 5)
        at_t0 = [i for i, ti in enumerate(t) if abs(ti - T0_C) < 1e-6]
        if not at_t0:
            raise FitError(f"vptat(T) sweep {k}: no point at {T0_C} C")
        if max(t) - min(t) < 40.0:
            raise FitError(f"vptat(T) sweep {k}: temperatures span less than 40 C")
        v0 = v[at_t0[0]]
        if v0 <= 0:
            raise FitError(f"vptat(T) sweep {k}: not positive at {T0_C} C")
        for ti, vi in zip(t, v):
            temps.append(ti)
            f.append(vi / v0 * vt(T0_C) / vt(ti))
            scale.append(v0 * vt(ti) / vt(T0_C))
    lo, hi = tlk_range
    if not 0 < lo < hi:
        raise FitError("tlk_range must be positive and increasing")
    g = (math.sqrt(5.0) - 1.0) / 2.0
    # golden-section on log(TLK)
    a, b = math.log(lo), math.log(hi)
    c, d = b - g * (b - a), a + g * (b - a)
    ec, ed = _factor_ls(temps, f, math.exp(c))[2], _factor_ls(temps, f, math.exp(d))[2]
    for _ in range(60):
        if ec < ed:
            b, d, ed = d, c, ec
            c = b - g * (b - a)
            ec = _factor_ls(temps, f, math.exp(c))[2]
        else:
            a, c, ec = c, d, ed
            d = a + g * (b - a)
            ed = _factor_ls(temps, f, math.exp(d))[2]
    tlk = math.exp((a + b) / 2.0)
    tcg, lkg, _ = _factor_ls(temps, f, tlk)
    p = {"tcg": tcg, "lkg": lkg, "tlk": tlk}
    res = max(abs(factor_model(t, **p) - v) * s for t, v, s in zip(temps, f, scale))
    return p, res


def fit_gain_offset(vbg, vout):
    """K and VOS of VOUT = K VBG + VOS (a straight line through the points), and the
    largest residual in V."""
    vbg, vout = _pairs(vbg, vout, "vout(vbg)", 3)
    if max(vbg) - min(vbg) < 1e-3:
        raise FitError("vout(vbg): VBG spans less than 1 mV")
    k, vos = lstsq([vbg, [1.0] * len(vbg)], vout)
    if k <= 0:
        raise FitError("vout(vbg): VOUT does not rise with VBG")
    res = max(abs(k * x + vos - y) for x, y in zip(vbg, vout))
    return {"k": k, "vos": vos}, res


def fit_offset_temp(temps_c, vout, vbg, k, vos):
    """TCOS (V/K) of the offset VOUT - K VBG - VOS against temperature (a straight line
    through 0 at T0), from VOUT and VBG at each temperature, and the largest residual
    in V."""
    temps_c, vout = _pairs(temps_c, vout, "vout(T)", 3)
    vbg = _finite(vbg, "vbg(T)")
    if len(vbg) != len(vout):
        raise FitError(f"vout(T): {len(vout)} values but {len(vbg)} of VBG")
    k, vos = _finite([k, vos], "k/vos")
    if max(temps_c) - min(temps_c) < 20.0:
        raise FitError("vout(T): temperatures span less than 20 C")
    dt = [t - T0_C for t in temps_c]
    off = [v - k * b - vos for v, b in zip(vout, vbg)]
    (tcos,) = lstsq([dt], off)
    res = max(abs(tcos * x - y) for x, y in zip(dt, off))
    return {"tcos": tcos}, res


def fit_line(vdd, vout):
    """LR (V/V) and LR2 (V/V^2) of VOUT = V(3.3) + LR dV + LR2 dV^2, dV = vdd - 3.3 V,
    and the largest residual in V."""
    vdd, vout = _pairs(vdd, vout, "vout(vdd)", 4)
    dv = [v - VDD0 for v in vdd]
    if max(dv) - min(dv) < 0.05:
        raise FitError("vout(vdd): VDD spans less than 50 mV")
    c0, lr, lr2 = lstsq([[1.0] * len(dv), dv, [x * x for x in dv]], vout)
    res = max(abs(c0 + lr * x + lr2 * x * x - y) for x, y in zip(dv, vout))
    return {"lr": lr, "lr2": lr2}, res


def psrr_points(freqs_hz, gain):
    """PSRR in dB, -20 log10 |v(VOUT)/v(VDD)|, at the model's decades PSRR_HZ, from the
    magnitudes gain at freqs_hz, which must hold each decade (within 0.1 %)."""
    freqs_hz, gain = _pairs(freqs_hz, gain, "psrr gain", len(PSRR_HZ))
    out = {}
    for name, fd in zip(PSRR_NAMES, PSRR_HZ):
        hits = [g for f, g in zip(freqs_hz, gain) if abs(f - fd) <= 1e-3 * fd]
        if not hits:
            raise FitError(f"psrr gain: no point at {fd:g} Hz")
        if hits[0] <= 0:
            raise FitError(f"psrr gain: not positive at {fd:g} Hz")
        out[name] = -20.0 * math.log10(hits[0])
    return out


def format_params(params, notes=()):
    """The parameter file's text: optional "# note" lines, then "name value" for every
    parameter in NAMES."""
    missing = [n for n in NAMES if n not in params]
    if missing:
        raise FitError("parameters missing: " + ", ".join(missing))
    extra = [n for n in params if n not in NAMES]
    if extra:
        raise FitError("unknown parameters: " + ", ".join(extra))
    vals = dict(zip(NAMES, _finite([params[n] for n in NAMES], "parameters")))
    lines = [f"# {n}" for n in notes]
    lines += [f"{n} {vals[n]:.12e}" for n in NAMES]
    return "\n".join(lines) + "\n"


def parse_params(text):
    """The parameters from a parameter file's text: every name in NAMES exactly once,
    each with one finite number; "#" lines and blank lines are skipped."""
    found = {}
    for k, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        parts = s.split()
        if len(parts) != 2:
            raise FitError(f"line {k}: want 'name value': {line!r}")
        name, value = parts
        if name not in NAMES:
            raise FitError(f"line {k}: unknown parameter {name!r}")
        if name in found:
            raise FitError(f"line {k}: {name} given twice")
        found[name] = _finite([value], name)[0]
    missing = [n for n in NAMES if n not in found]
    if missing:
        raise FitError("parameters missing: " + ", ".join(missing))
    return found
