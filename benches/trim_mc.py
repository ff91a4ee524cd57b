#!/usr/bin/env python3
"""trim_mc: the trim under mismatch, one sample a run (command bench).

signoff runs this once for each fixed-seed mismatch sample at the typical corner; one
ngspice run of the whole macro (transistors) holds the sample's mismatch throughout:
  1. at 27 C, VOUT at DC for every code with HALF shorted (as the search sees it), and at
     the reset code with HALF in: the HALF segment's step, which doesn't depend on the code
     (the core's current is V_T ln 6 / R3 whatever R4 is);
  2. the comparator powered up and clocked at 1 MHz while VREFT falls slowly from
     VOUT + 4 mV to VOUT - 4 mV (0.1 mV a clock, after 20 us for the power-up kick to
     settle): the sample's input-referred offset vos = VOUT - VREFT where the latch first
     says VOUT > VREFT.
The code is the one the search picks with that comparator (gembar_meas.sar_code), and
err_mv = |VOUT(code, HALF shorted) + HALF step - 1.2 V|.
Prints: err_mv, code, vos_mv, untrimmed_mv (VOUT - 1.2 V at the reset code 10000, HALF in),
at_end (1 if the code is 0 or 31), step_min_lsb and step_max_lsb (the sweep's smallest and
largest step in mean LSBs), half_lsb (the HALF step in mean LSBs).
"""

import sys

import gembar_meas as gm
import gembar_run as gr

RAMP_START_US = 20.0
RAMP_US = 80.0
SPAN_V = 4e-3


def control(vddd):
    lines = ["alterparam hs=1", "reset", "option temp=27"]
    for code in range(gm.NCODES):
        lines += gr.code_alters(code, vddd) + ["op", f'echo "vs_{code} = $&v(vout)"']
    # reset re-reads the sources' values: codes are set after it
    lines += ["alterparam hs=0", "reset", "option temp=27"] + gr.code_alters(
        gm.RESET_CODE, vddd) + ["op", 'echo "vi_16 = $&v(vout)"']
    t0, t1 = RAMP_START_US * 1e-6, (RAMP_START_US + RAMP_US) * 1e-6
    lines += ["alterparam hs=1", "alterparam en=1", "reset", "option temp=27"] + gr.code_alters(
        gm.RESET_CODE, vddd) + ["op",
        "let v0 = v(vout)",
        f"let vhi = v0 + {SPAN_V}",
        f"let vlo = v0 - {SPAN_V}",
        f"alter @vreft[pwl] = [ 0 $&vhi {t0} $&vhi {t1} $&vlo {t1 + 10e-6} $&vlo ]",
        f"alter @vlc[pulse] = [ 0 {vddd} 10u 0.5n 0.5n 499.5n 1u ]",
        f"tran 10n {t1 + 2e-6}",
        f"let vhalf = {vddd / 2}",
        "let tq = -1",
        f"meas tran tq when v(cmp_out)=vhalf rise=1 from={t0} to={t1}",
        "if tq gt 0",
        "  meas tran vq find v(vout) at=tq",
        "  meas tran vr find v(vreft) at=tq",
        "  let vos = vq - vr",
        '  echo "vos_v = $&vos"',
        "end",
    ]
    return "\n".join(lines)


def main():
    vddd = float(gr.env("SIGNOFF_VDDD"))
    vs_names = [f"vs_{c}" for c in range(gm.NCODES)]
    fig = gr.run_points("trim_mc", "", control(vddd), vs_names + ["vi_16", "vos_v"])
    vs = [fig[n] for n in vs_names]
    half = fig["vi_16"] - vs[gm.RESET_CODE]
    vos = fig["vos_v"]
    code = gm.sar_code(vs, 1.2, vos)
    lo, hi = gm.steps_lsb(vs)
    lsb = (vs[-1] - vs[0]) / (gm.NCODES - 1)
    print(f"err_mv = {abs(vs[code] + half - 1.2) * 1e3:.4f}")
    print(f"code = {code}")
    print(f"vos_mv = {vos * 1e3:.4f}")
    print(f"untrimmed_mv = {(fig['vi_16'] - 1.2) * 1e3:.3f}")
    print(f"at_end = {1 if code in (0, gm.NCODES - 1) else 0}")
    print(f"step_min_lsb = {lo:.3f}")
    print(f"step_max_lsb = {hi:.3f}")
    print(f"half_lsb = {half / lsb:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (gm.MeasureError, gr.RunError) as err:
        print(f"trim_mc: {err}", file=sys.stderr)
        sys.exit(1)
