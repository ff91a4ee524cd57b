# GEMBAR datasheet

GEMBAR is a trimmed 1.2 V bandgap reference hard macro for IHP SG13G2. It holds VOUT
within 5 mV of 1.2 V after a production trim at 27 C, from -40 to 125 C, on a 3.0 to
3.6 V rail that carries switching noise. The bandgap core, its output buffer and the trim
drivers run from a preregulated pseudo-supply, VPS (about 2.4 V), so the rail's ripple
reaches the reference only through the preregulator's loop and the output filter.

Every figure below comes from one run, `bash .ci/run` on a clean clone of commit 853b4ab
(its `signoff run signoff/gembar.toml` and `make seeds`, last lines in the README), unless
the line names another run. It is a transistor-level figure with the core, gembar_core,
simulated from its extracted layout and every other block from its schematic with
estimated wire loads, except where the table says model or logic.

## Pins

The macro, with its trim logic gembar_sar placed beside it by the stock OpenROAD flow:

| Pin | Dir | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog rail; ground and substrate |
| VDDD | supply | 1.08 to 1.32 V | logic rail; may be absent at power-up |
| VOUT | out | 1.2 V | the reference after its RC filter; up to 10 pF, no DC load |
| VREFT | in | 1.2 V | the tester's reference, read only while trimming |
| CLK, RST_N | in | VDDD | 1 MHz clock; asynchronous active-low reset |
| TRIM_EN | in | VDDD | rising edge powers the comparator and runs the search |
| CODE_IN[4:0], LOAD | in | VDDD | the stored (fused) code, applied on LOAD's rising edge when no search runs |
| DONE, CODE[4:0] | out | VDDD | search finished; the code found, for the die to store |

The analog part alone (cells/gembar.spice, symbol cells/gembar.sym) takes the logic's
outputs as pins:

| Pin | Dir | Function |
|---|---|---|
| VDD, VDDD, VSS, VOUT, VREFT | | as above |
| CMP_OUT | out | the comparator's decision, to gembar_sar's cmp input |
| DONE, CODE4 to CODE0 | out | gembar_sar's outputs after their drivers, to the die |
| L_CODE4 to L_CODE0, L_HALFS, L_DONE, L_CMPCLK, L_CMPEN | in | gembar_sar's outputs code, half_short, done, cmp_clk and cmp_en |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | | 125 | C |
| CLK | | 1 | | MHz |
| Load on VOUT | | | 10 | pF |
| VREFT during the search, through at most 1 kOhm | | 1.2 | | V |
| Temperature during the search | | 27 | | C |

The corners of the sign-off are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs
passives and npn) and fast_hot (ff, 3.6 V, 125 C, bcs). Mismatch rows run 20 fixed-seed
samples at the corner named.

## Characteristics

"Extracted" marks a figure whose bench simulates the core from its extracted layout and
the other blocks from their schematics; "schematic" marks a bench without the core.

| Parameter | Condition | Trim | View | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|---|---|---|
| VOUT | search in the whole circuit's transient, 27 C | after | extracted, logic under d_cosim | 1.19887 | 1.19953 | 1.20075 | V |
| \|VOUT - 1.2 V\| | same | after | same | 1.127 | 0.472 | 0.753 | mV |
| Code found | same | | same | 16 | 14 | 18 | |
| \|VOUT - 1.2 V\| under mismatch, worst of 20 | 27 C, the code the search picks with the sample's comparator offset | after | extracted | 1.94 | 1.80 | 1.80 | mV |
| VOUT - 1.2 V | 27 C, code 10000, HALF in (`make seeds`) | before | extracted | -1.13 | +4.91 | -4.74 | mV |
| VOUT - 1.2 V | the corner's temperature, code 10000, HALF in | before | extracted | -1.13 | +2.56 | -6.61 | mV |
| VOUT - 1.2 V under mismatch | 27 C, code 10000, 20 samples | before | extracted | -16.0 to +26.8 | -9.9 to +32.8 | -19.6 to +23.2 | mV |
| Code found under mismatch | 20 samples | | extracted | 6 to 22 | 4 to 20 | 8 to 24 | |
| Code step | 20 samples, in mean LSBs (about 2.7 mV), from each bit's own step | | extracted | 0.906 to 1.030 | 0.907 to 1.030 | 0.906 to 1.025 | LSB |
| Drift, box method | -40 to 125 C | after | extracted | 5.31 | 5.78 | 7.75 | ppm/C |
| Drift under mismatch, worst of 20 | -40 to 125 C | after | extracted | 20.7 | 15.2 | 18.2 | ppm/C |
| PSRR, VDD to VOUT | 1 kHz, 10 pF | before | extracted | 130.3 | 125.6 | 136.2 | dB |
| PSRR, VDD to VOUT | 10 MHz, 10 pF | before | extracted | 88.4 | 88.7 | 87.8 | dB |
| PSRR, lowest from 10 Hz to 10 MHz | at the frequency given | before | extracted | 62.0 (237 kHz) | 62.6 (188 kHz) | 61.0 (282 kHz) | dB |
| Supply current | VDD and VDDD, comparator off | before | extracted | 30.4 | 22.6 | 43.0 | uA |
| Settling after a 10 us VDD ramp | 50 us after its end | before | extracted | < 0.001 | < 0.001 | < 0.001 | % |
| Largest npn13G2 V_CE | 10 us and 1 ms VDD ramps, steady state | before | extracted | 0.66 | 0.76 | 0.51 | V |
| Buffer phase margin | filter, 10 pF and the comparator's input | before | extracted | 80.2 | 85.4 | 73.6 | deg |
| Core loop phase margin | | before | extracted | 90.4 | 90.6 | 90.0 | deg |
| Preregulator loop phase margin | VPS loaded by the core, buffer and trim drivers, 10 pF on VOUT | before | extracted | 66.5 | 71.4 | 60.2 | deg |
| Comparator offset, sigma | tt, 20 samples, comparator alone | | schematic | 0.44 | | | mV |
| Comparator offset in the macro | 20 samples | | extracted | -0.80 to +0.89 | -0.64 to +0.89 | -1.11 to +0.83 | mV |
| Comparator kick on VOUT | EN edges, largest and 10 us later | | schematic | 51.8 and 0.12 | 52.6 and 0.12 | 50.3 and 0.12 | mV |
| Model against transistors | -40 to 125 C, code 10000 | before | model | 0.42 | 0.62 | 0.32 | mV |
| Trim time | TRIM_EN to DONE, 1 MHz clock | | extracted, logic under d_cosim | 119.5 | 119.5 | 119.5 | us |
| Core area | gembar_core drawn | | layout | 77,146 | | | um² |

The settling figure prints as 0: VOUT at 60 us and at 115 us agree to the six digits that
ngspice's echo prints. HALF moves VOUT by 0.527 to 0.538 LSB (20 samples at each corner),
so the search rounds to the nearest code. The range crossings, ten corners beyond these
three, are in doc/crossings.md; they were run with the core extracted at commit 853b4ab.

## Trim procedure

The part is trimmed once, at 27 C, by its own logic against the tester's 1.2 V on VREFT:

1. Hold VREFT at 1.2 V and raise TRIM_EN. The logic synchronises the edge (two clocks),
   powers the comparator and shorts the HALF segment, so that each decision is taken half
   an LSB below the final VOUT and the result is rounded to the nearest code.
2. After 32 clocks for the comparator and VOUT to settle, the logic sets bits 4 to 0 in
   turn. Each bit is held 16 clocks and then decided by one 1 us CMP_CLK pulse, and it is
   cleared when VOUT is above VREFT.
3. After the fifth decision HALF goes back in, the comparator powers down and DONE rises,
   119.5 us after TRIM_EN with a 1 MHz clock. Read CODE[4:0] and store it in the die's
   fuses.
4. At every later power-up, apply the stored code on CODE_IN[4:0] with a rising edge on
   LOAD.

Powering the comparator up and down kicks VOUT by up to 53 mV for a few microseconds
(the preamplifier's input charge). The kick has decayed to 0.12 mV 10 us later, inside the
search's 32 us wait, so read VOUT no earlier than 15 us after DONE. The comparator's
offset adds to the trim error: its sigma is in the table above, and trim_mc takes each
sample's own offset into its error.

## Use

- **Power-up.** VDD may rise first. With VDDD absent the trim drivers hold the reset code
  10000 with HALF in, so VOUT starts untrimmed, within the untrimmed spread of the table.
  RST_N must be held low whenever VDDD is below its range (1.08 V). A code other than
  10000 at the trim drivers while VDDD rises makes them draw more current from VPS than
  the preregulator supplies, and VPS and VOUT then fall until VDDD is above about 0.9 V.
  With RST_N low the logic holds 10000 as VDDD comes up and VOUT does not move. Once VDDD
  is in range and RST_N is released, the die applies its stored code by LOAD.
- **VDDD lost.** When VDDD falls below about 0.4 V (0.37 to 0.52 V over the corners) while
  VDD stays up, the trim drivers return to 10000 with HALF in and VOUT to its untrimmed
  value, with no lasting supply current. They follow the logic again once VDDD is back
  above about 0.9 V. A logic that still held a code other than 10000 would then make VPS
  and VOUT fall as VDDD returns, and so would a shallower dip into the region between
  about 0.4 and 0.9 V. With RST_N held low while VDDD is below its range, the logic
  restarts from its reset code, CMP_OUT is 0 while the comparator is off, and the die
  applies its stored code again by LOAD.
- **Normal operation.** The code holds until reset, a new LOAD edge or a new search. LOAD
  may be tied high, since it acts only on its rising edge.

## Real-number model

model/gembar_model.sv gives VOUT at DC against temperature, supply, trim code and HALF,
and the amplitude at VOUT of a sine on VDD. It is behavioural SystemVerilog for Icarus
and other event-driven simulators, not for synthesis.

| Port | Dir | Type | Function |
|---|---|---|---|
| temp_c | in | real | junction temperature, C |
| vdd | in | real | VDD, V |
| ripple_v, ripple_hz | in | real | amplitude and frequency of a sine on VDD |
| code | in | logic [4:0] | trim code |
| half_in | in | logic | 1: HALF segment in (after trim), 0: shorted (during the search) |
| vout | out | real | VOUT at DC, V |
| vout_ripple | out | real | amplitude of the ripple at VOUT, V |

VOUT = K (V_BE(T) + 2 R(n) F(T) V_T ln 6) + VOS + TCOS (T - T0) + LR dV + LR2 dV², with
n = code + half_in / 2, R(n) = A0 + A1 n + A2 n², F(T) the temperature factor of the PTAT
term and dV = VDD - 3.3 V. The ripple follows a rejection curve interpolated between the
decades from 10 Hz to 100 MHz. Each corner's parameters are fitted from block runs by
benches/model.py and committed in model/params/CORNER.txt (`make model-params` fits them
again). A simulation selects a corner with `+params=model/params/slow_cold.txt`; without
it the model takes the typical corner's values. A missing, repeated or unknown parameter
in the file stops the simulation. The driver model/tb_model_sweep.sv prints VOUT from -40
to 125 C:

    make build/model/tb_model_sweep.vvp
    vvp -n build/model/tb_model_sweep.vvp +params=model/params/tt.txt +code=16 +half=1 +vdd=3.3

The row model holds the model within 2 mV of the transistors over temperature at each
corner. The logic's self-checking bench, rtl/tb/tb_gembar_sar.sv, runs the search around
the model with each corner's parameters and a comparator offset of 0 and ±1.38 mV (more
than three sigma of the comparator), and checks the code found against the model's best
code.

## Plots

The curves are drawn by doc/plots.py from the runs of `make plots` (commit 853b4ab): the
sign-off's drift and psrr benches at the three corners, and the benches curves and
trim_wave of benches/plots.toml at tt. Each is transistor-level with the core extracted.

![VOUT against temperature after trim](vout_temperature.png)

![VOUT against temperature at five codes](vout_temperature_codes.png)

![VOUT against the trim code at 27 C](vout_code.png)

![PSRR against frequency](psrr.png)

The rejection is least, 61 to 63 dB, between 190 and 280 kHz, where the preregulator's
loop runs out of gain and the RC filter has not yet taken over. The buffer's cascode
compensation keeps its output stage referred to VPS there, and an RC at its input keeps
the core's own VPS ripple on VBG from reaching VOUT.

![The search in the whole circuit at tt](trim_search.png)

## Core layout

The core, gembar_core, is drawn by `layout/gembar_core.py` from the kit's PCells (`make
layout`, build/gds/gembar_core.gds). It measures 306.6 x 251.7 um (77,146 um2 by signoff's
lvs). The matched arrays sit above one channel of Metal3 tracks, one a net; the
transistors and the MIM capacitor sit below it. Every port is labelled on its track.

![gembar_core layout](layout.png)

| Part | Arrangement |
|---|---|
| Q11, Q12 | 84 npn13G2 units in 7 rows of 12 at 7.3 x 7.7 um, in a ring of 42 dummy units (every terminal on VSS); Q12's 12 units at places point-symmetric about the array's centre; in every unit the collector, base and emitter reach their row lines by the same stubs and vias; a contacted p+ strip between every two columns |
| R3, R4 and the trim segments | one row of 58 rppd units (2 x 35.1 um) with two dummies at each end: R3 (5 units) and R4's fixed part (20 units) interleaved in five groups AABAA, then the segments (2 and 1 units in series, 2, 4, 8 and 16 in parallel) |
| Trim switches | 12 hv NMOS 20/0.5 um in one row, each MSWk beside its always-on MONk, between two substrate tie strips |
| MN1, MN2 | ABBA, halves of 20/0.5 um, in the same row |
| MP11, MP12 | ABBA, halves of 10/10 um, in one NWell with the start-up PMOS and an ntap strip |
| R5, R6 and the follower's load | rows of 1 x 154 um units with a dummy at each end: R5's 2 units in the middle of R6's 13; 8 load units |
| CLX | cmim 60 x 60 um |

`signoff run signoff/gembar_core.toml` holds the drawing to the kit's DRC (zero errors)
and to LVS (a unique match), and runs core_startup on signoff's extraction of the core
alone. `python3 layout/rules.py build/gds/gembar_core.gds` (in `make test`) measures LU.b
read strictly and the wide-metal spacing: no violation. The macro's benches simulate
build/extracted/gembar_core_sim.spice: signoff's extraction with the schematic's selft=0
on every npn13G2, the shorted dummies dropped and each rppd body joined to one of its pads
(the design notes give the reasons).

## Limits

- Only the core is drawn. Every other block is simulated from its schematic with
  estimated wire loads.
- The supply rejection figures come from an ideal VSS: substrate and ground-return
  coupling are not modelled.
- No row checks noise. ngspice has no periodic noise analysis, and the buffer's 104 kOhm
  input RC adds noise that is not estimated here.
- The VDDD-loss thresholds in the section Use and the VDD step response (+53 and -28 uV
  for 100 mV at tt) are from schematic runs before the core was drawn (commit 6d96e6d).
- Every row of the specification and of the project is met. signoff/pending lists the
  blocks still to be drawn and the assembled macro.
