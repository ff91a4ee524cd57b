import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import gembar_meas as gm  # noqa: E402

LSB = 0.0027


def ramp(v0, lsb=LSB):
    return [v0 + lsb * c for c in range(32)]


def test_sar_code_known_answer():
    # VOUT(code) <= 1.2 V up to code 14 (1.1978 V), code 15 gives 1.2005 V
    assert gm.sar_code(ramp(1.16), 1.2) == 14


def test_sar_code_matches_largest_code_not_above_vref():
    for v0 in (1.118, 1.15, 1.1777, 1.2, 1.21):
        v = ramp(v0)
        want = max([c for c in range(32) if v[c] <= 1.2], default=0)
        assert gm.sar_code(v, 1.2) == want


def test_sar_code_offset_sign():
    # a comparator offset of +1 LSB (VOUT side) lets the search go one code higher
    assert gm.sar_code(ramp(1.16), 1.2, vos=LSB) == 15
    assert gm.sar_code(ramp(1.16), 1.2, vos=-LSB) == 13


def test_sar_code_ends():
    assert gm.sar_code(ramp(1.25), 1.2) == 0
    assert gm.sar_code(ramp(1.05), 1.2) == 31


def test_sar_code_bad_input():
    with pytest.raises(gm.MeasureError):
        gm.sar_code(ramp(1.16)[:31], 1.2)
    bad = ramp(1.16)
    bad[7] = float("nan")
    with pytest.raises(gm.MeasureError):
        gm.sar_code(bad, 1.2)
    bad[7] = "1.2x"
    with pytest.raises(gm.MeasureError):
        gm.sar_code(bad, 1.2)


def test_sar_search_asks_only_the_trial_codes():
    v = ramp(1.16)
    asked = []

    def vout_at(code):
        asked.append(code)
        return v[code]

    assert gm.sar_search(vout_at, 1.2) == 14
    assert asked == [16, 8, 12, 14, 15]
    assert gm.sar_search(v.__getitem__, 1.2, vos=LSB) == gm.sar_code(v, 1.2, vos=LSB) == 15


def test_sar_search_bad_value():
    with pytest.raises(gm.MeasureError):
        gm.sar_search(lambda code: float("nan"), 1.2)
    with pytest.raises(gm.MeasureError):
        gm.sar_search(lambda code: "1.2x", 1.2)


def test_superposed_known_answer():
    steps = [0.0026, 0.0027, 0.0055, 0.0108, 0.0217]
    bits = [1.16] + [1.16 + w for w in steps]
    v = gm.superposed(bits)
    assert len(v) == 32
    assert v[0] == 1.16 and v[16] == pytest.approx(1.16 + 0.0217)
    assert v[5] == pytest.approx(1.16 + 0.0026 + 0.0055)
    assert v[31] == pytest.approx(1.16 + sum(steps))
    assert gm.superposed([1.16 + LSB * c for c in (0, 1, 2, 4, 8, 16)]) == pytest.approx(ramp(1.16))


def test_superposed_bad_input():
    with pytest.raises(gm.MeasureError):
        gm.superposed([1.16, 1.17, 1.18, 1.19, 1.2])
    with pytest.raises(gm.MeasureError):
        gm.superposed([1.16, 1.17, float("nan"), 1.19, 1.2, 1.21])


def test_box_drift_known_answer():
    temps = [-40, 27, 125]
    vout = [1.2, 1.2 + 0.00198, 1.2 + 0.001]
    assert gm.box_drift_ppm(temps, vout) == pytest.approx(10.0, rel=1e-9)


def test_box_drift_both_orders():
    temps = [-40, 0, 27, 80, 125]
    vout = [1.2003, 1.2010, 1.2012, 1.2001, 1.1995]
    a = gm.box_drift_ppm(temps, vout)
    b = gm.box_drift_ppm(temps[::-1], vout[::-1])
    assert a == pytest.approx(b)
    assert a == pytest.approx((1.2012 - 1.1995) / (1.2 * 165) * 1e6)


def test_box_drift_bad_input():
    with pytest.raises(gm.MeasureError):
        gm.box_drift_ppm([27], [1.2])
    with pytest.raises(gm.MeasureError):
        gm.box_drift_ppm([-40, 125], [1.2])
    with pytest.raises(gm.MeasureError):
        gm.box_drift_ppm([-40, 125], [1.2, math.inf])
    with pytest.raises(gm.MeasureError):
        gm.box_drift_ppm([27, 27], [1.2, 1.21])


def test_steps_lsb_both_orders():
    v = ramp(1.16)
    v[16:] = [x + 0.5 * LSB for x in v[16:]]  # one step of 1.5 LSB at 15 -> 16
    lo, hi = gm.steps_lsb(v)
    mean = (v[-1] - v[0]) / 31
    assert hi == pytest.approx(1.5 * LSB / mean)
    assert lo == pytest.approx(LSB / mean)
    w = ramp(1.16)
    w[16:] = [x - 0.5 * LSB for x in w[16:]]  # one step of 0.5 LSB
    lo2, hi2 = gm.steps_lsb(w)
    assert lo2 < 0.6 and hi2 > 1.0


def test_steps_lsb_bad_input():
    with pytest.raises(gm.MeasureError):
        gm.steps_lsb(ramp(1.16)[::-1])
    with pytest.raises(gm.MeasureError):
        gm.steps_lsb([1.2] * 32)


def test_read_figures():
    text = "x = 1\nerr_mv = 2.5e-01\nnoise\nerr_mv = 0.3\ncode = 17\n"
    got = gm.read_figures(text, ["err_mv", "code"])
    assert got == {"err_mv": 0.3, "code": 17.0}
    with pytest.raises(gm.MeasureError):
        gm.read_figures(text, ["ppm_c"])
    with pytest.raises(gm.MeasureError):
        gm.read_figures("ppm_c = nan\n", ["ppm_c"])
    with pytest.raises(gm.MeasureError):
        gm.read_figures("ppm_c = 1.2.3\n", ["ppm_c"])


def test_log_errors_fails_a_transient_fallback():
    import gembar_run as gr
    text = ("Note: Starting dynamic gmin stepping\nNote: Transient op started\n"
            "Note: Transient op finished successfully\nvout = 1.2\n")
    assert gr.log_errors(text) == ["Note: Transient op started"]


def test_log_errors_keeps_a_missed_point_only_when_asked():
    import gembar_run as gr
    text = ("Error: The operating point could not be simulated successfully.\n"
            "warning: rppd vmax\nvout = 1.2\n")
    assert len(gr.log_errors(text)) == 1
    assert gr.log_errors(text, op_misses=True) == []
    text += "doAnalyses: TRAN:  Timestep too small; time = 7.45e-06\nError: no such vector x\n"
    assert len(gr.log_errors(text, op_misses=True)) == 2


def test_log_errors_fails_a_cosimulation_that_did_not_load():
    import gembar_run as gr
    text = ("/tmp/xa/drift_sar.vvp: Unable to open input file.\n"
            "Instance: asearch   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.\n"
            "code = 0\n")
    assert len(gr.log_errors(text)) == 2


def test_log_errors_passes_a_clean_log():
    import gembar_run as gr
    assert gr.log_errors("Note: Starting dynamic gmin stepping\nvout = 1.2\n") == []


def test_power_up_runs_again_with_the_next_integration(monkeypatch, tmp_path):
    import gembar_run as gr
    calls = []

    def fake_run(name, body, control, **kw):
        calls.append((name, control))
        if len(calls) == 1:
            raise gr.RunError(f"{name}: ngspice failed (1): doAnalyses: TRAN:  Timestep too small")
        return "power_up_drift = 1.2\n"

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(gr, "run_deck", fake_run)
    monkeypatch.setattr(gr, "read_last_point", lambda path: {"vout": 1.2, "path": path})
    nodes = gr.power_up("up")
    assert [c[0] for c in calls] == ["up", "up_1"]
    assert "option method=trap" in calls[0][1] and "option method=gear" in calls[1][1]
    assert nodes["path"].endswith("up_1.raw")


def test_power_up_stops_on_another_error(monkeypatch, tmp_path):
    import gembar_run as gr

    def fake_run(name, body, control, **kw):
        raise gr.RunError(f"{name}: ngspice failed (1): Error: no such vector")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(gr, "run_deck", fake_run)
    with pytest.raises(gr.RunError):
        gr.power_up("up")
