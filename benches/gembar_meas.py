import math
import re

NBITS = 5
NCODES = 1 << NBITS
RESET_CODE = 1 << (NBITS - 1)


class MeasureError(ValueError):
    """A measurement that can't be made from its input."""


def _finite(values, what):
    out = []
    for v in values:
        try:
            f = float(v)
        except (TypeError, ValueError):
            raise MeasureError(f"{what}: not a number: {v!r}")
        if not math.isfinite(f):
            raise MeasureError(f"{what}: not finite: {v!r}")
        out.append(f)
    return out


def sar_search(vout_at, vref, vos=0.0):
    """Code that the search picks, asking vout_at(code) for VOUT with HALF shorted at each
    trial code only: each bit is cleared where VOUT - vos > vref, vos being the comparator's
    offset, VOUT side positive."""
    vref, vos = _finite([vref, vos], "vref/vos")
    code = 0
    for bit in reversed(range(NBITS)):
        trial = code | 1 << bit
        if _finite([vout_at(trial)], f"vout at code {trial}")[0] - vos <= vref:
            code = trial
    return code


def sar_code(vout_by_code, vref, vos=0.0):
    """sar_search over VOUT at codes 0..31 with HALF shorted."""
    v = _finite(vout_by_code, "vout_by_code")
    if len(v) != NCODES:
        raise MeasureError(f"vout_by_code: {len(v)} values, want {NCODES}")
    return sar_search(v.__getitem__, vref, vos)


def superposed(vout_at_bits):
    """VOUT at codes 0..31 from VOUT at code 0 and at each bit alone (codes 0, 1, 2, 4, 8,
    16): each bit adds its own step, since VOUT follows R4 linearly and a bit puts its own
    segment into R4."""
    v = _finite(vout_at_bits, "vout_at_bits")
    if len(v) != NBITS + 1:
        raise MeasureError(f"vout_at_bits: {len(v)} values, want {NBITS + 1}")
    steps = [x - v[0] for x in v[1:]]
    return [v[0] + sum(w for k, w in enumerate(steps) if code >> k & 1) for code in range(NCODES)]


def box_drift_ppm(temps, vout, vnom=1.2):
    """Box-method drift in ppm/C over the temperatures given."""
    t = _finite(temps, "temps")
    v = _finite(vout, "vout")
    if len(t) != len(v):
        raise MeasureError(f"{len(t)} temperatures but {len(v)} values")
    if len(t) < 2:
        raise MeasureError("fewer than two temperatures")
    span = max(t) - min(t)
    if span <= 0:
        raise MeasureError("temperatures span nothing")
    if vnom <= 0:
        raise MeasureError("vnom must be positive")
    return (max(v) - min(v)) / (vnom * span) * 1e6


def steps_lsb(vout_by_code):
    """(smallest, largest) step between neighbouring codes, in mean LSBs."""
    v = _finite(vout_by_code, "vout_by_code")
    if len(v) != NCODES:
        raise MeasureError(f"vout_by_code: {len(v)} values, want {NCODES}")
    lsb = (v[-1] - v[0]) / (NCODES - 1)
    if lsb <= 0:
        raise MeasureError("VOUT does not rise with the code")
    steps = [(b - a) / lsb for a, b in zip(v, v[1:])]
    return min(steps), max(steps)


_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """The named "name = number" figures from ngspice's output. Each must be printed,
    as a finite number; where a name is printed more than once the last value counts."""
    found = {}
    for line in text.splitlines():
        m = _FIG.match(line)
        if m and m.group(1) in names:
            found[m.group(1)] = m.group(2)
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError("missing figures: " + ", ".join(missing))
    return {n: _finite([found[n]], n)[0] for n in names}
