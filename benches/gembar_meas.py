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


def sar_code(vout_by_code, vref, vos=0.0):
    """Code that the search picks from VOUT at codes 0..31 with HALF shorted: each bit is
    cleared where VOUT - vos > vref, vos being the comparator's offset, VOUT side positive."""
    v = _finite(vout_by_code, "vout_by_code")
    if len(v) != NCODES:
        raise MeasureError(f"vout_by_code: {len(v)} values, want {NCODES}")
    vref, vos = _finite([vref, vos], "vref/vos")
    code = 0
    for bit in reversed(range(NBITS)):
        code |= 1 << bit
        if v[code] - vos > vref:
            code &= ~(1 << bit)
    return code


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
