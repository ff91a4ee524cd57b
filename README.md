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
`model/gembar_model.sv`. The datasheet is `docs/datasheet.md`; the review table
`docs/review.md`; design failures and their fixes `docs/design-notes.md`.

## Results

RESULTS_TABLE

## Commands

- The main job, the whole circuit trimming itself at the typical corner (transistors,
  the logic in Icarus under ngspice's d_cosim), printing the code found and VOUT:

      make trim

- The tests (measurement code, the model's fit, the logic's Icarus benches, the typed-out
  schematics):

      make test

- The sign-off, as CI runs it: `bash .ci/run` (builds everything, runs `make test`, then
  `signoff run signoff/gembar.toml`).

## Tools

The project needs `signoff`, the machine's sign-off command (`signoff help`): it runs the
project's benches at the corners of `signoff/gembar.limits.toml` and holds each figure to
the specification. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, `signoff/pending`, which CI prints.
It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, xschem, Yosys, OpenROAD
with its flow scripts (FLOW_HOME), KLayout, and the IHP SG13G2 kit under PDK_ROOT; CI
installs pytest.
