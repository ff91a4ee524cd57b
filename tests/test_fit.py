import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit_params as fp  # noqa: E402

TEMPS = list(range(-40, 126, 1))
# a parameter set near the typical corner's, every value away from 0 and 1
KNOWN = {"vg0": 1.12, "vbe0": 0.62, "eta": 3.4, "a0": 4.13, "a1": 0.0246, "a2": -2e-5,
         "tcg": 1.8e-4, "lkg": 5e-6, "tlk": 15.0, "k": 1.1538, "vos": -3e-4,
         "tcos": -1e-7, "lr": 2e-4, "lr2": -1e-4,
         "psrr_10": 90.0, "psrr_100": 88.0, "psrr_1k": 80.0, "psrr_10k": 70.0,
         "psrr_100k": 55.0, "psrr_1m": 40.0, "psrr_10m": 35.0, "psrr_100m": 45.0}


def with_value(text, name, value):
    """TEXT with the value of parameter NAME replaced by the string VALUE."""
    return "\n".join(f"{name} {value}" if l.split()[:1] == [name] else l
                     for l in text.splitlines()) + "\n"


def vptat(temp_c, n, p=KNOWN):
    return 2 * fp.ratio_model(n, p["a0"], p["a1"], p["a2"]) * \
        fp.factor_model(temp_c, p["tcg"], p["lkg"], p["tlk"]) * fp.vt(temp_c) * fp.LN6


# known answers

def test_fit_vbe_known_answer():
    for vg0, vbe0, eta in ((1.12, 0.62, 3.4), (0.98, 0.60, 4.2), (1.2, 0.70, 0.5)):
        vbe = [fp.vbe_model(t, vg0, vbe0, eta) for t in TEMPS]
        p, res = fp.fit_vbe(TEMPS, vbe)
        assert p["vg0"] == pytest.approx(vg0, abs=1e-6)
        assert p["vbe0"] == pytest.approx(vbe0, abs=1e-6)
        assert p["eta"] == pytest.approx(eta, abs=1e-4)
        assert res < 1e-9


def test_fit_vbe_slope_sign():
    # V_BE falls with temperature when VG0 > VBE0; the fit must not swap the two
    vbe = [fp.vbe_model(t, 1.15, 0.62, 3.0) for t in TEMPS]
    p, _ = fp.fit_vbe(TEMPS, vbe)
    assert p["vg0"] > p["vbe0"]
    assert fp.vbe_model(-40, **p) > fp.vbe_model(125, **p)


def test_fit_ratio_known_answer():
    n = [float(c) for c in range(32)] + [16.5]
    v = [vptat(fp.T0_C, x) for x in n]
    p, res = fp.fit_ratio(n, v)
    assert p["a0"] == pytest.approx(KNOWN["a0"], rel=1e-9)
    assert p["a1"] == pytest.approx(KNOWN["a1"], rel=1e-7)
    assert p["a2"] == pytest.approx(KNOWN["a2"], rel=1e-5)
    assert res < 1e-9


def test_fit_ratio_temp_known_answer():
    for tcg, lkg, tlk in ((1.8e-4, 5e-6, 15.0), (-1.2e-4, 2e-5, 9.0)):
        p = dict(KNOWN, tcg=tcg, lkg=lkg, tlk=tlk)
        sweeps = [(TEMPS, [vptat(t, n, p) for t in TEMPS]) for n in (0.0, 16.5, 31.0)]
        got, res = fp.fit_ratio_temp(sweeps)
        assert got["tcg"] == pytest.approx(tcg, rel=1e-3)
        assert got["lkg"] == pytest.approx(lkg, rel=1e-2)
        assert got["tlk"] == pytest.approx(tlk, rel=1e-3)
        assert res < 1e-7


def test_fit_gain_offset_known_answer():
    vbg = [1.00, 1.02, 1.04, 1.06, 1.08]
    for k, vos in ((1.1538, -3e-4), (1.1538, 5e-4), (2.0, 0.0)):
        p, res = fp.fit_gain_offset(vbg, [k * x + vos for x in vbg])
        assert p["k"] == pytest.approx(k, rel=1e-9)
        assert p["vos"] == pytest.approx(vos, abs=1e-9)
        assert res < 1e-12


def test_fit_offset_temp_known_answer():
    t = list(range(-40, 126, 5))
    vbg = [1.04 + 1e-5 * (x - 27) for x in t]
    for tcos in (-1e-7, 3e-6):
        vout = [1.1538 * b - 3e-4 + tcos * (x - 27) for x, b in zip(t, vbg)]
        p, res = fp.fit_offset_temp(t, vout, vbg, 1.1538, -3e-4)
        assert p["tcos"] == pytest.approx(tcos, rel=1e-6)
        assert res < 1e-12


def test_fit_line_known_answer():
    vdd = [3.0 + 0.05 * i for i in range(13)]
    for lr, lr2 in ((2e-4, -1e-4), (-3e-3, 4e-3)):
        vout = [1.2 + lr * (v - 3.3) + lr2 * (v - 3.3) ** 2 for v in vdd]
        p, res = fp.fit_line(vdd, vout)
        assert p["lr"] == pytest.approx(lr, rel=1e-6)
        assert p["lr2"] == pytest.approx(lr2, rel=1e-5)


def test_psrr_points_known_answer():
    f = list(fp.PSRR_HZ)
    g = [1e-3, 1e-4, 1e-2, 0.5, 1e-3, 1e-3, 1e-3, 1e-3]
    p = fp.psrr_points(f, g)
    assert p["psrr_10"] == pytest.approx(60.0)
    assert p["psrr_100"] == pytest.approx(80.0)
    assert p["psrr_1k"] == pytest.approx(40.0)
    assert p["psrr_10k"] == pytest.approx(20 * math.log10(2))


def test_lstsq_known_answer():
    x = [0.0, 1.0, 2.0, 3.0]
    c = fp.lstsq([[1.0] * 4, x], [1.0 - 2.0 * v for v in x])
    assert c == pytest.approx([1.0, -2.0])


# missing or garbled input

def test_fit_bad_input():
    vbe = [fp.vbe_model(t, 1.12, 0.62, 3.4) for t in TEMPS]
    with pytest.raises(fp.FitError):
        fp.fit_vbe(TEMPS[:-1], vbe)
    with pytest.raises(fp.FitError):
        fp.fit_vbe(TEMPS[:3], vbe[:3])
    bad = list(vbe)
    bad[10] = float("nan")
    with pytest.raises(fp.FitError):
        fp.fit_vbe(TEMPS, bad)
    bad[10] = "0.6x"
    with pytest.raises(fp.FitError):
        fp.fit_vbe(TEMPS, bad)
    with pytest.raises(fp.FitError):
        fp.fit_vbe([27.0] * 5, [0.6] * 5)
    with pytest.raises(fp.FitError):
        fp.fit_ratio([16.0] * 5, [0.4] * 5)
    with pytest.raises(fp.FitError):  # falls with the code
        fp.fit_ratio([0.0, 1.0, 2.0, 3.0], [0.40, 0.39, 0.38, 0.37])
    with pytest.raises(fp.FitError):  # no point at 27 C
        fp.fit_ratio_temp([(list(range(-40, 126, 5)), [0.4] * 34)])
    with pytest.raises(fp.FitError):
        fp.fit_ratio_temp([])
    with pytest.raises(fp.FitError):
        fp.fit_gain_offset([1.04] * 4, [1.2] * 4)
    with pytest.raises(fp.FitError):
        fp.fit_gain_offset([1.0, 1.04], [1.15, 1.2])
    with pytest.raises(fp.FitError):
        fp.fit_offset_temp([-40, 27, 125], [1.2, 1.2], [1.04] * 3, 1.15, 0.0)
    with pytest.raises(fp.FitError):
        fp.fit_line([3.3, 3.3, 3.3, 3.3], [1.2] * 4)
    with pytest.raises(fp.FitError):  # a decade missing
        fp.psrr_points([10, 100, 1e3, 1e4, 1e5, 1e6, 1e7, 2e8], [1e-3] * 8)
    with pytest.raises(fp.FitError):
        fp.psrr_points(list(fp.PSRR_HZ), [1e-3] * 7 + [0.0])
    with pytest.raises(fp.FitError):
        fp.lstsq([[1.0, 2.0, 3.0], [2.0, 4.0, 6.0]], [1.0, 2.0, 3.0])


def test_params_file_round_trip_and_bad_files():
    text = fp.format_params(KNOWN, ["note"])
    assert fp.parse_params(text) == pytest.approx(KNOWN, rel=1e-11)
    missing = "\n".join(l for l in text.splitlines() if not l.startswith("eta "))
    with pytest.raises(fp.FitError):
        fp.parse_params(missing)
    for bad in ("3.4x", "nan", "inf", "", "3.4 5"):
        with pytest.raises(fp.FitError):
            fp.parse_params(with_value(text, "eta", bad))
    with pytest.raises(fp.FitError):
        fp.parse_params(text + "eta 3.4\n")
    with pytest.raises(fp.FitError):
        fp.parse_params(text + "etta 3.4\n")
    with pytest.raises(fp.FitError):
        fp.format_params({n: v for n, v in KNOWN.items() if n != "k"})


# the model reads the file

def _model(tmp_path, text, code=16, half=1, vdd=3.3, extra=()):
    image = tmp_path / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_model_sweep", "-o", str(image),
                    os.path.join(ROOT, "model", "gembar_model.sv"),
                    os.path.join(ROOT, "model", "tb_model_sweep.sv")],
                   check=True, capture_output=True, text=True)
    params = tmp_path / "params.txt"
    params.write_text(text)
    return subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+code={code}",
                           f"+half={half}", f"+vdd={vdd}", *extra],
                          capture_output=True, text=True)


def test_model_matches_equations(tmp_path):
    for code, half, vdd in ((16, 1, 3.3), (3, 0, 3.0), (31, 1, 3.6)):
        run = _model(tmp_path, fp.format_params(KNOWN), code, half, vdd)
        assert run.returncode == 0, run.stdout + run.stderr
        got = {}
        for line in run.stdout.splitlines():
            if line.startswith("vm_") and not line.startswith("vm_count"):
                name, value = line.split(" = ")
                got[int(name[3:])] = float(value)
        assert len(got) == 34
        for i, t in enumerate(range(-40, 126, 5)):
            assert got[i] == pytest.approx(fp.vout_model(KNOWN, t, code, half, vdd), abs=2e-9)


def test_model_ripple(tmp_path):
    # on a decade, between two (log f), and held flat outside the decades
    for f, want in ((1e3, 80.0), (10 ** 3.5, 75.0), (10 ** 6.25, 38.75), (1.0, 90.0),
                    (1e9, 45.0)):
        run = _model(tmp_path, fp.format_params(KNOWN), extra=[f"+ripple_hz={f!r}"])
        assert run.returncode == 0, run.stdout + run.stderr
        line = [l for l in run.stdout.splitlines() if l.startswith("ripple_db = ")]
        assert len(line) == 1
        assert float(line[0].split(" = ")[1]) == pytest.approx(want, abs=1e-6)


@pytest.mark.parametrize("edit", [
    lambda s: "\n".join(l for l in s.splitlines() if not l.startswith("tlk ")),
    lambda s: "\n".join(l for l in s.splitlines() if not l.startswith("psrr_100m ")),
    lambda s: with_value(s, "eta", "x3.4"),
    lambda s: with_value(s, "k", "1.2x"),
    lambda s: with_value(s, "vos", "nan"),
    lambda s: with_value(s, "vos", "1e400"),
    lambda s: with_value(s, "vos", "1 2"),
    lambda s: with_value(s, "a1", ""),
    lambda s: s + "k 1.0\n",
    lambda s: s + "kk 1.0\n",
    lambda s: "",
])
def test_model_refuses_bad_files(tmp_path, edit):
    run = _model(tmp_path, edit(fp.format_params(KNOWN)))
    assert run.returncode != 0, run.stdout
    assert "FATAL" in run.stdout + run.stderr
    assert "vm_count" not in run.stdout
