# GEMBAR datasheet

Trimmed 1.2 V bandgap reference hard macro, IHP SG13G2. Every figure here is from the
run of record, `bash .ci/run` on a clean clone of commit b5b6aa0 (`signoff run
signoff/gembar.toml -j 8`, last line SIGNOFF PASS; table in
build/signoff/gembar/spec/table.md): transistors, with the core, gembar_core, simulated
from its extracted layout and every other block from its schematic with estimated wire
loads. The plots are drawn by `python3 doc/plots.py build/signoff/gembar/spec
build/signoff/plots/spec` from a run's logs and, for VOUT against the code, from a
nominal run of trim_mc at tt (`signoff sim signoff/gembar.toml trim_mc --corner tt
--samples 0 --out build/signoff/plots`); they were drawn from commit 6d96e6d's schematic
run and are not yet redrawn on the extracted core.

## Pins

| Pin | Dir | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog rail; ground and substrate |
| VDDD | supply | 1.08 to 1.32 V | logic rail; may be absent at power-up |
| VOUT | out | 1.2 V | the reference after its RC filter; up to 10 pF, no DC load |
| VREFT | in | 1.2 V | the tester's reference, read only while trimming |
| CLK, RST_N | in | VDDD | 1 MHz clock; asynchronous active-low reset |
| TRIM_EN | in | VDDD | rising: power the comparator and run the search |
| CODE_IN[4:0], LOAD | in | VDDD | the stored (fused) code, applied on LOAD's rising edge when no search runs |
| DONE, CODE[4:0] | out | VDDD | search finished; the code found, for the die to store |

## Characteristics

| Parameter | Condition | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|---|
| VOUT after trim | search in the whole circuit's transient, 27 C | 1.19887 | 1.19953 | 1.20075 | V |
| Trim error after trim | same | 1.127 | 0.471 | 0.753 | mV |
| Code found | same | 16 | 14 | 18 | |
| Trim error under mismatch, worst of 20 | tt, 27 C, code sweep and the sample's comparator offset | 1.94 | | | mV |
| Untrimmed VOUT - 1.2 V under mismatch | tt, 27 C, code 10000, 20 samples | -16.0 to +26.8 | | | mV |
| Drift after trim, box method | -40 to 125 C | 5.30 | 5.81 | 7.78 | ppm/C |
| Drift after trim under mismatch, worst of 20 | tt | 20.7 | | | ppm/C |
| PSRR, VDD to VOUT | 1 kHz, 10 pF, code 10000 | 136.1 | 131.5 | 142.0 | dB |
| PSRR, VDD to VOUT | 10 MHz | 87.5 | 87.9 | 86.9 | dB |
| PSRR, lowest from 10 Hz to 10 MHz | at the frequency given | 58.7 (335 kHz) | 59.7 (282 kHz) | 57.0 (422 kHz) | dB |
| Supply current, comparator off | VDD + VDDD, after start-up | 30.4 | 22.6 | 43.0 | uA |
| Settling after a 10 us VDD ramp | 50 us after its end | < 0.001 | < 0.001 | < 0.001 | % |
| Largest npn13G2 V_CE | start-up (10 us and 1 ms ramps) and steady state | 0.66 | 0.76 | 0.51 | V |
| Buffer phase margin | with the filter, 10 pF and the comparator's input | 80.4 | 85.5 | 73.8 | deg |
| Core loop phase margin | | 90.2 | 90.5 | 89.9 | deg |
| Preregulator loop phase margin | | 66.9 | 71.1 | 61.3 | deg |
| VPS | code 10000, after the power-up | 2.393 | 2.351 | 2.477 | V |
| Comparator offset sigma | tt, 20 samples | 0.46 | | | mV |
| Model against transistors | -40 to 125 C, code 10000 | 0.42 | 0.62 | 0.32 | mV |
| Trim time | TRIM_EN to DONE, 1 MHz clock | 119.5 | 119.5 | 119.5 | us |

The settling figure prints as 0: VOUT at 60 us and at 115 us agree to the six digits that
ngspice's echo prints. One LSB is about 2.7 mV at VOUT, the code steps 0.91 to 1.03 LSB
and HALF 0.53 to 0.54 LSB (20 samples at tt, none at code 0 or 31). The range crossings,
ten corners beyond these three, are in doc/crossings.md; they were run on the schematic
before the core was drawn.

## Use

- **Power-up.** VDD may rise first; with VDDD absent the trim drivers hold the reset code
  10000 with HALF in, so VOUT starts untrimmed (vout_untrim_v in the startup bench: the
  part's untrimmed error, up to the process and mismatch spread of the table above). When
  VDDD comes up the logic resets to 10000 as well (VOUT does not move: vddd_step_mv), and
  the die then applies its stored code by a rising edge on LOAD.
- **VDDD lost.** When VDDD falls below about 0.4 V (0.37 to 0.52 V over the corners) while
  VDD stays up, the trim drivers return to 10000 with HALF in and VOUT to its untrimmed
  value, with no lasting supply current (under 1 uA above the settled current, averaged
  over 1 us). They follow the logic again once VDDD is back above about 0.9 V. The logic
  restarts from its reset code, CMP_OUT is 0 while CMP_EN is low, and the die applies its
  stored code again by LOAD, as at power-up.
- **Trim (27 C, tester drives VREFT = 1.2 V).** Raise TRIM_EN. The comparator powers up,
  HALF is shorted, and after 32 us the search sets bits 4 to 0 one at a time, 16 us each,
  clearing a bit when VOUT > VREFT; then HALF goes back in, the comparator powers down and
  DONE rises, 119.5 us after TRIM_EN. Read CODE for the fuses. Powering the comparator
  up and down kicks VOUT by up to 53 mV for a few microseconds (the preamplifier's input
  charge); it is back within 0.12 mV 10 us later, inside the search's 32 us wait and before
  VOUT is read (cmp_offset bench at the three corners). Read VOUT no earlier than 15 us
  after DONE.
- **Normal.** The code holds until reset, a new LOAD edge or a new search; LOAD may be tied
  high (it acts only on its edge).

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

## Plots

![VOUT against temperature after trim](vout_temperature.png)

![VOUT against trim code at 27 C](vout_code.png)

![PSRR against frequency](psrr.png)

The rejection is least, 57 to 60 dB, between 280 and 420 kHz, where the preregulator's
loop runs out of gain and the RC filter has not yet taken over. The buffer's cascode
compensation keeps its output stage referred to VPS there, and an RC at its input keeps
the core's own VPS ripple on VBG from reaching VOUT. A 100 mV VDD step moves VOUT by
+53 and -28 uV at tt (`signoff sim benches/blocks.toml steps --corner tt`).

## Limits

The supply rejection figures come from an ideal VSS: substrate and ground-return coupling
are not modelled. Only the core is drawn; every other block is simulated from its
schematic with estimated wire loads. The figures in the sections Use and Plots (VDDD
loss, the comparator's kick on VOUT, the VDD step and the curves) are from the schematic
runs of commit 6d96e6d and have not been taken again with the core extracted. The open
items are those of `signoff/pending`.
