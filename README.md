# GEMBAR

GEMBAR is a trimmed 1.2 V bandgap voltage reference hard macro for IHP SG13G2: 1.2 V
within 5 mV after a production trim, for a processor or accelerator die whose 3.3 V rail
(3.0 to 3.6 V) carries switching noise, from -40 to 125 C. Its supply rejection comes from
a preregulated pseudo-supply, VPS: a self-biased cascode PTAT loop on an npn pair of
emitter ratio 2 (V_T ln 2 over one resistor) makes a quiet 2.3 V from VDD, and the
bandgap core, its output buffer and the trim drivers run from VPS, never from VDD. The
core is a Brokaw-type cell on npn13G2 (Q11 = 72 units, Q12 = 12 units, n = 6) whose base
voltage is V_BE + 2 (R4/R3) V_T ln 6; a 5-bit binary trim of R4 (LSB about 2.7 mV) is set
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
`model/gembar_model.sv`. The core, gembar_core, is drawn by `layout/gembar_core.py` from
the kit's PCells (306.6 x 251.7 um, 77,146 um2): the npn array in common centroid inside
a ring of dummy units, R3, R4 and the trim segments in one interleaved row of equal rppd
units, the trim switches beside their replicas, and the matched pairs ABBA; the
datasheet's section Core layout gives the arrangement. The datasheet is
`doc/datasheet.md`; the review table `doc/design_review.rst`; design failures and their
fixes `doc/design-notes.md`.

![gembar_core layout](doc/layout.png)

## Results

Every row of the specification's locked limits and every project row, from one run: `bash
.ci/run` on a clean clone of commit 853b4ab (its `signoff run signoff/gembar.toml -j 4`),
at the corners tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs passives and npn) and
fast_hot (ff, 3.6 V, 125 C, bcs), with 20 fixed-seed mismatch samples where a row asks for
them. "With the core extracted" marks a row whose bench simulates gembar_core from its
extracted layout (build/extracted/gembar_core_sim.spice) and the other blocks from their
schematics with estimated wire loads; "on the schematic" alone marks a bench without the
core. "Before (code 10000)" is the untrimmed reset code with HALF in. The tables are typed
out by `doc/results_table.py` from that run's `spec/table.md`.

| Row | Limit | Worst | Where | Trim | View, status | Run |
|---|---|---|---|---|---|---|
| trim_tt | at most 5 mV | 1.127 mV | tt temp=27 | after | met on the schematic with the core extracted | CI run of commit 853b4ab |
| trim | at most 5 mV | 1.127 mV | tt temp=27 | after | met on the schematic with the core extracted | CI run of commit 853b4ab |
| trim_mc | at most 5 mV | 1.94 mV | tt sample 16 | after | met on the schematic with the core extracted | CI run of commit 853b4ab |
| drift | at most 50 ppm/C | 7.7515 ppm/C | fast_hot | after | met on the schematic with the core extracted | CI run of commit 853b4ab |
| drift_mc | at most 50 ppm/C | 20.719 ppm/C | tt sample 18 | after | met on the schematic with the core extracted | CI run of commit 853b4ab |
| drift_tt_stretch | at most 25 ppm/C | 5.307 ppm/C | tt | after | met on the schematic with the core extracted (stretch) | CI run of commit 853b4ab |
| psrr_1k | at least 60 dB | 125.64 dB | slow_cold | before (code 10000) | met on the schematic with the core extracted | CI run of commit 853b4ab |
| psrr_10m | at least 30 dB | 87.822 dB | fast_hot | before (code 10000) | met on the schematic with the core extracted | CI run of commit 853b4ab |
| psrr_1k_stretch | at least 70 dB | 125.64 dB | slow_cold | before (code 10000) | met on the schematic with the core extracted (stretch) | CI run of commit 853b4ab |
| buffer_pm | at least 55 deg | 73.626 deg | fast_hot | before (code 10000) | met on the schematic with the core extracted | CI run of commit 853b4ab |
| prereg_pm | at least 45 deg | 60.22 deg | fast_hot | before (code 10000) | met on the schematic with the core extracted | CI run of commit 853b4ab |
| core_pm | at least 45 deg | 90.018 deg | fast_hot | before (code 10000) | met on the schematic with the core extracted | CI run of commit 853b4ab |
| startup | at most 1 % | 0 % | tt | before (code 10000) | met on the schematic with the core extracted | CI run of commit 853b4ab |
| startup_state | at least 1.1 V | 1.1934 V | fast_hot | before (code 10000) | met on the schematic with the core extracted | CI run of commit 853b4ab |
| idd | at most 60 uA | 30.392 uA | tt | before (code 10000) | met on the schematic with the core extracted | CI run of commit 853b4ab |
| npn_vce | at most 1.2 V | 0.75739 V | slow_cold | before (code 10000) | met on the schematic with the core extracted | CI run of commit 853b4ab |
| cmp_offset | at most 1 mV | 0.43643 mV | tt, sigma of 20 samples | no trim | met on the schematic | CI run of commit 853b4ab |
| model | at most 2 mV | 0.6243 mV | slow_cold | before (code 10000) | met (model against transistors) | CI run of commit 853b4ab |
| logic_bench | at most 0  | 0  | tt | no trim | met (RTL in Icarus) | CI run of commit 853b4ab |
| logic_reset | at most 0  | 0  | tt | no trim | met (RTL in Icarus) | CI run of commit 853b4ab |
| flow_violations | at most 0  | 0  | tt | no trim | met (routed netlist) | CI run of commit 853b4ab |
| flow_slack_slow | at least 0 ns | 0.2784 ns | tt | no trim | met (routed netlist) | CI run of commit 853b4ab |
| flow_slack_fast | at least 0 ns | 0.1173 ns | tt | no trim | met (routed netlist) | CI run of commit 853b4ab |

| Project row | Limit | Worst | Where | Status | Run |
|---|---|---|---|---|---|
| trim_done_cycles | at least -0.1, at most 0.1 cycles | 0.0038 cycles | slow_cold temp=27 | met on the schematic with the core extracted | CI run of commit 853b4ab |
| trim_cmp_clk_pulses | at least 5, at most 5 pulses | 5 pulses | tt temp=27 | met on the schematic with the core extracted | CI run of commit 853b4ab |
| trim_cmp_clk_narrowest | at least 0.99 us | 1 us | tt temp=27 | met on the schematic with the core extracted | CI run of commit 853b4ab |
| trim_cmp_clk_widest | at most 1.01 us | 1.0015 us | tt temp=27 | met on the schematic with the core extracted | CI run of commit 853b4ab |
| psrr_min | at least 50 dB | 61.022 dB | fast_hot | met on the schematic with the core extracted | CI run of commit 853b4ab |
| startup_mc | at most 1 % | 0 % | tt sample 1 | met on the schematic with the core extracted | CI run of commit 853b4ab |
| startup_state_mc | at least 1.1 V | 1.184 V | tt sample 5 | met on the schematic with the core extracted | CI run of commit 853b4ab |
| startup_slow_state | at least 1.1 V | 1.1934 V | fast_hot | met on the schematic with the core extracted | CI run of commit 853b4ab |
| startup_slow_vce | at most 1.2 V | 0.74395 V | slow_cold | met on the schematic with the core extracted | CI run of commit 853b4ab |
| headroom_cold_mc | at least 0.25 V | 0.3832 V | slow_cold sample 19 | met on the schematic with the core extracted | CI run of commit 853b4ab |
| headroom_hot_mc | at least 0.2 V | 0.302 V | slow_cold sample 20 | met on the schematic with the core extracted | CI run of commit 853b4ab |
| cmp_offset_bound | at most 0.73 mV | 0.43643 mV | tt, sigma of 20 samples | met on the schematic | CI run of commit 853b4ab |
| cmp_latch_swing | at most 1 V | 0.81372 V | fast_hot | met on the schematic | CI run of commit 853b4ab |
| cmp_latch_powerup | at most 0.1 V | 2.0768e-05 V | fast_hot | met on the schematic | CI run of commit 853b4ab |
| trimdrv_preset_mc | at most 1.5 V | 0.58283 V | fast_hot sample 4 | met on the schematic | CI run of commit 853b4ab |
| trimdrv_force_mc | at most 1.8 V | 1 V | fast_hot sample 1 | met on the schematic | CI run of commit 853b4ab |
| trimdrv_force | at most 1.8 V | 1.4639 V | slow_cold | met on the schematic | CI run of commit 853b4ab |
| vddd_loss_drivers | at most 0  | 0  | tt | met on the schematic with the core extracted | CI run of commit 853b4ab |
| vddd_loss_vout | at most 0.5 mV | 0.00030878 mV | fast_hot | met on the schematic with the core extracted | CI run of commit 853b4ab |
| vddd_loss_surge | at most 5 uA | 0.56289 uA | slow_cold | met on the schematic with the core extracted | CI run of commit 853b4ab |
| vddd_loss_iddd | at most 2 uA | 0.37377 uA | fast_hot | met on the schematic with the core extracted | CI run of commit 853b4ab |
| vddd_loss_latch | at most 0.1 V | 2.0768e-05 V | fast_hot | met on the schematic with the core extracted | CI run of commit 853b4ab |

The drawn core's own configuration passed in the same run: zero DRC errors, a unique LVS
match, core_startup met at the three corners on signoff's extraction of the core alone,
and both of its planted faults caught.

Every planted fault is caught: Q11 short of one row of 12 units (row trim_tt), the
comparator's sense inverted in the logic (row logic_bench), the core's start-up injector
tied off (row core_startup) and an npn emitter left unconnected in the layout (lvs). The
design notes, section Planted faults, give what each one moves.

### Sign-off run and release

That run ends (the lines other than N/A and notes):

    PASS  spec         43 of 43 items passed, 1568 s
    PASS  faults       2 of 2 items passed, 98 s
    SIGNOFF PASS gembar: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals

    PASS  pex          1 of 1 items passed, 3 s
    PASS  lvs          2 of 2 items passed, 3 s
    PASS  drc          1 of 1 items passed, 10 s
    PASS  spec         2 of 2 items passed, 14 s
    PASS  faults       2 of 2 items passed, 16 s
    figures: gembar_core.area_um2=77146
    SIGNOFF PASS gembar_core: 5 passed; not applicable: lock, lef, rebuilt, goals
    CI time: wall 30 min 16 s, CPU 108.4 min (6507 s)

A clean clone has no ../shared/lock, so its lock check is not applicable; `signoff lock` in
the working tree passes. The run took 108.4 CPU-minutes of the 120 that CI is allowed.
The same benches took 100.2 on commit 77ba6d5, 87.6 on commit 3441224 and 114.6 on commit
780286e (32 min 6 s), each with the same values.csv as 853b4ab, so the margin to 120 can be
as small as 5 %; the design notes, section Sign-off time, give the attempts and the
measurements.

signoff/pending lists the blocks still to be drawn and the assembled macro, each with its
locked row, so no release is cut until they are built. The last release bars,
`signoff run --release` on both configurations at commit fa983cd, passed before
prereg_pm's bench loaded VPS with the macro's own blocks.

## Commands

- The main job, the whole circuit trimming itself at the typical corner (transistors,
  the logic in Icarus under ngspice's d_cosim), printing the code found and VOUT:

      make trim

- The core's layout (build/gds/gembar_core.gds) and the netlist that the macro's benches
  simulate, signoff's extraction of it with the changes in `layout/extraction.py`
  (build/extracted/gembar_core_sim.spice):

      make layout extract

- The drawn core's own sign-off (DRC, LVS, the core alone from a VPS ramp, the layout
  fault): `signoff run signoff/gembar_core.toml`.

- The tests (measurement code, the model's fit, the logic's Icarus benches, the typed-out
  schematics and symbols, the xschem views, LU.b and the wide-metal spacing on the core's
  GDS):

      make test

- The sign-off, as CI runs it: `bash .ci/run` (builds everything, runs `make test`, then
  `signoff run` on signoff/gembar.toml and signoff/gembar_core.toml with at most four
  simulations at once, and prints its wall
  and CPU time at the end).

- The blocks' own benches (preregulator, core, VPS margin, buffer, trim drivers, logic
  under d_cosim, latch power-up, code and VDD steps), outside the sign-off:

      make blocks

- The datasheet's curves (doc/*.png), from the benches of `benches/plots.toml` and the
  sign-off's drift and psrr benches, outside CI; and each corner's fitted parameters of
  the real-number model (model/params/), from benches/model.py:

      make plots
      make model-params

- The range crossings (ten corners beyond the sign-off's three, each block's shortest
  bench once, nominal), outside CI, written to `doc/crossings.md`:

      make crossings CROSSING_JOBS=4

## xschem views

Every cell in `cells/` has an xschem symbol beside it, typed out by `cells/gen/symbols.py`
from the cell's netlist, so that its pins follow the `.subckt` port order that signoff and
the benches instantiate (for a schematic cell, the netlist that `make netlists` writes).
To place GEMBAR in a schematic, put `cells/` on xschem's search path through
`XSCHEM_USER_LIBRARY_PATH`, which the kit's xschemrc reads, and place `gembar.sym`.

The symbols of the seven schematic cells are subcircuits, and xschem netlists their
schematics with the parent. The macro and gembar_logic_io are hand-written SPICE, so their
symbols are primitives: xschem writes only the instance line, and the deck includes the
netlists. `tests/cases/gembar_op.sch` shows the includes: the kit's corner models,
`build/cells/*.spice`, `cells/gembar_logic_io.spice`, `cells/gembar.spice` and the kit's
standard-cell netlist. A schematic that places leaf symbols must not include those
leaves' netlists as well.

| gembar.sym pin | Dir | Function |
|---|---|---|
| VDD, VDDD, VSS | inout | analog rail, logic rail, ground |
| VOUT | out | the reference |
| VREFT | in | the tester's reference |
| CMP_OUT | out | the comparator's decision, to gembar_sar |
| DONE, CODE4 to CODE0 | out | gembar_sar's outputs after their drivers, to the die |
| L_CODE4 to L_CODE0, L_HALFS, L_DONE, L_CMPCLK, L_CMPEN | in | gembar_sar's outputs at VDDD levels |

The test schematic holds the L_ pins at the reset state (L_CODE4 at VDDD, the others at
ground) with VDD at 3.3 V, VDDD at 1.2 V, VREFT at 1.2 V through 1 kOhm and 10 pF on
VOUT. Newton from zero misses the whole macro's operating point, so the schematic sets
nodesets on 13 nets at their power-up values. `make views-check` (part of `make test`,
about 2 CPU-seconds) types the symbols out again and compares them, netlists every symbol
once against its cell's ports, netlists the test schematic and solves it in ngspice with
the transient fall-back disabled. It fails on an error, a fall-back, a nodeset on a
missing net or a VOUT more than 30 mV from 1.2 V.

## Tools

The project needs `signoff`, the machine's sign-off command (`signoff help`): it runs the
project's benches at the corners of `signoff/gembar.limits.toml` and holds each figure to
the specification. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, `signoff/pending`, which CI prints.
It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, xschem, Yosys, OpenROAD
with its flow scripts (FLOW_HOME), KLayout, and the IHP SG13G2 kit under PDK_ROOT; CI
installs pytest.
