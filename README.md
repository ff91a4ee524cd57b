# GEMBAR

GEMBAR is a trimmed 1.2 V bandgap voltage reference hard macro for IHP SG13G2: 1.2 V
within 5 mV after a production trim, for a processor or accelerator die whose 3.3 V rail
(3.0 to 3.6 V) carries switching noise, from -40 to 125 C. Its supply rejection comes from
a preregulated pseudo-supply, VPS: a self-biased cascode PTAT loop on an npn pair of
emitter ratio 2 (V_T ln 2 over one resistor) makes a quiet 2.3 V from VDD, and the
bandgap core, its output buffer and the trim drivers run from VPS, never from VDD. The
core is a Brokaw-type cell on npn13G2 (Q11 = 72 units, Q12 = 12 units, n = 6) whose base
voltage is V_BE + 2 (R4/R3) V_T ln 6; a 5-bit binary trim of R4 (LSB about 2.6 mV) is set
at 27 C by an on-chip successive-approximation search against a tester's reference pin.

```
 VDD 3.0-3.6 V ─────┬──────────────────────────────────────────────┬──────────────┐
                    │                                              │              │
            ┌───────┴────────┐ VPS 2.3 V (quiet)                   │      ┌───────┴───────┐
            │ gembar_prereg  ├────────┬──────────────┬───────────┐ │      │ gembar_preamp │◄─ VREFT (tester)
            │ PTAT loop 4:8, │        │              │           │ │ VOUT►│ hv PMOS pair, │◄─ CMP_EN
            │ VPS regulator, │ ┌──────┴──────┐ ┌─────┴──────┐    │ │      │ rppd loads    │
            │ start-up       │ │ gembar_core │ │ gembar_buf │    │ │      └───────┬───────┘
            └──┬──────────┬──┘ │ Q11 72, Q12 │ │ 2-stage    │    │ │              │ ≤ 1.0 V
          IBUF │     ICMP └──► │ 12, R3, R4  ├►│ Miller,    ├─► gembar_filt ─┬─► VOUT (10 pF)
               └─────────────► │ + trim, MNO │ │ gain k =   │   52 k, 20 pF  │
                               │ follower,   │◄┤ 1 + R5/R6  │         ┌──────┴───────┐
                               │ R5/R6, s-up │ └────────────┘         │ gembar_latch │◄─ CMP_CLK
                               └──────▲──────┘                        │ StrongARM+SR │
                           G[4:0], GH (VPS levels)                    └──────┬───────┘
                               ┌──────┴─────────┐                            │ CMP_OUT
 VDDD 1.2 V ───────────────────┤ gembar_trimdrv │ holds 10000 without VDDD   │
                               └──────▲─────────┘                            │
                      ┌───────────────┴────────────┐◄────────────────────────┘
 CLK, RST_N, TRIM_EN ►│ gembar_sar (SystemVerilog) │──► CMP_EN, CMP_CLK (kit standard cells)
 CODE_IN[4:0], LOAD ─►│ search, code register      │──► DONE, CODE[4:0]
                      └────────────────────────────┘
```

Leaf cells are xschem schematics in `cells/` (three of them typed out from device tables
by the scripts in `cells/gen/`, checked by `make schematics-check`); the top level,
`cells/gembar.spice`, and the logic's drivers, `cells/gembar_logic_io.spice`, are
hand-written SPICE; the logic is `rtl/gembar_sar.sv`; the real-number model is
`model/gembar_model.sv`. The datasheet is `doc/datasheet.md`; the review table
`doc/design_review.rst`; design failures and their fixes `doc/design-notes.md`.

## Results

Every row of the specification's locked limits, from one run: `bash .ci/run` on a clean
clone of commit 5665a49 (`signoff run signoff/gembar.toml -j 8`, 28 minutes on 8 cores,
last line SIGNOFF PASS), at the corners tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C,
wcs passives and npn) and fast_hot (ff, 3.6 V, 125 C, bcs), with 20 fixed-seed mismatch
samples at tt where a row asks for them. "Schematic" is transistors with estimated wire
loads: no block is drawn yet, so no figure is from extracted layout. "Before (code 10000)"
is the untrimmed reset code with HALF in. The table is typed out by `doc/results_table.py`
from that run's `spec/table.md`.

| Row | Limit | Worst | Where | Trim | View, status | Run |
|---|---|---|---|---|---|---|
| trim_tt | at most 5 mV | 0.444 mV | tt temp=27 | after | met on the schematic | CI run of commit 5665a49 |
| trim | at most 5 mV | 1.026 mV | fast_hot temp=27 | after | met on the schematic | CI run of commit 5665a49 |
| trim_mc | at most 5 mV | 2.56 mV | tt sample 9 | after | met on the schematic | CI run of commit 5665a49 |
| drift | at most 50 ppm/C | 6.2626 ppm/C | fast_hot | after | met on the schematic | CI run of commit 5665a49 |
| drift_mc | at most 50 ppm/C | 12.828 ppm/C | tt sample 14 | after | met on the schematic | CI run of commit 5665a49 |
| drift_tt_stretch | at most 25 ppm/C | 5.3535 ppm/C | tt | after | met on the schematic (stretch) | CI run of commit 5665a49 |
| psrr_1k | at least 60 dB | 128.49 dB | slow_cold | before (code 10000) | met on the schematic | CI run of commit 5665a49 |
| psrr_10m | at least 30 dB | 72.127 dB | fast_hot | before (code 10000) | met on the schematic | CI run of commit 5665a49 |
| psrr_1k_stretch | at least 70 dB | 128.49 dB | slow_cold | before (code 10000) | met on the schematic (stretch) | CI run of commit 5665a49 |
| buffer_pm | at least 55 deg | 66.677 deg | fast_hot | before (code 10000) | met on the schematic | CI run of commit 5665a49 |
| prereg_pm | at least 45 deg | 81.061 deg | fast_hot | no trim | met on the schematic | CI run of commit 5665a49 |
| core_pm | at least 45 deg | 92.523 deg | slow_cold | before (code 10000) | met on the schematic | CI run of commit 5665a49 |
| startup | at most 1 % | 0 % | tt | before (code 10000) | met on the schematic | CI run of commit 5665a49 |
| startup_state | at least 1.1 V | 1.1944 V | fast_hot | before (code 10000) | met on the schematic | CI run of commit 5665a49 |
| idd | at most 60 uA | 29.367 uA | tt | before (code 10000) | met on the schematic | CI run of commit 5665a49 |
| npn_vce | at most 1.2 V | 0.74674 V | slow_cold | before (code 10000) | met on the schematic | CI run of commit 5665a49 |
| cmp_offset | at most 1 mV | 0.79359 mV | tt, sigma of 20 samples | no trim | met on the schematic | CI run of commit 5665a49 |
| model | at most 2 mV | 0.4063 mV | slow_cold | before (code 10000) | met (model against transistors) | CI run of commit 5665a49 |
| logic_bench | at most 0  | 0  | tt | no trim | met (RTL in Icarus) | CI run of commit 5665a49 |
| logic_reset | at most 0  | 0  | tt | no trim | met (RTL in Icarus) | CI run of commit 5665a49 |
| flow_violations | at most 0  | 0  | tt | no trim | met (routed netlist) | CI run of commit 5665a49 |
| flow_slack_slow | at least 0 ns | 0.2784 ns | tt | no trim | met (routed netlist) | CI run of commit 5665a49 |
| flow_slack_fast | at least 0 ns | 0.1173 ns | tt | no trim | met (routed netlist) | CI run of commit 5665a49 |

SIGNOFF PASS here covers the locked rows and the project's own rows. The specification is
not complete: the core's layout (DRC, LVS, extracted simulation), the four planted faults
and the logic bench around the real-number model are not built yet and stand on
`signoff/pending`, so no release can be cut. The range crossings are recorded in
`doc/crossings.md` (`make crossings`, outside CI).

## Commands

- The main job, the whole circuit trimming itself at the typical corner (transistors,
  the logic in Icarus under ngspice's d_cosim), printing the code found and VOUT:

      make trim

- The tests (measurement code, the model's fit, the logic's Icarus benches, the typed-out
  schematics):

      make test

- The sign-off, as CI runs it: `bash .ci/run` (builds everything, runs `make test`, then
  `signoff run signoff/gembar.toml`, and prints its wall and CPU time at the end).

- The blocks' own benches (preregulator, core, VPS margin, buffer, trim drivers, logic
  under d_cosim, latch power-up, code and VDD steps), outside the sign-off:

      make blocks

- The range crossings (ten corners beyond the sign-off's three, each block's shortest
  bench once, nominal), outside CI, written to `doc/crossings.md`:

      make crossings CROSSING_JOBS=4

## Tools

The project needs `signoff`, the machine's sign-off command (`signoff help`): it runs the
project's benches at the corners of `signoff/gembar.limits.toml` and holds each figure to
the specification. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, `signoff/pending`, which CI prints.
It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, xschem, Yosys, OpenROAD
with its flow scripts (FLOW_HOME), KLayout, and the IHP SG13G2 kit under PDK_ROOT; CI
installs pytest.
