# GEMBAR datasheet (first cut)

Trimmed 1.2 V bandgap reference hard macro, IHP SG13G2. Every figure here is from the
schematic (transistors with estimated wire loads; no layout yet) and names its run:
"run of record" is `signoff run signoff/gembar.toml -j 8` of this commit (report in
build/signoff/gembar/report.json, table in build/signoff/gembar/spec/table.md); the plots
are drawn by `python3 doc/plots.py` from that run's logs and from
`signoff sim signoff/gembar.toml psrr --samples 0 --out build/signoff/plots` for the PSRR
curve.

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

All from the run of record (`bash .ci/run` on a clean clone of commit 5665a49), schematic.

| Parameter | Condition | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|---|
| VOUT after trim | search in the whole circuit's transient, 27 C | 1.19956 | 1.20019 | 1.19897 | V |
| Trim error after trim | same | 0.44 | 0.19 | 1.03 | mV |
| Code found | same | 16 | 14 | 17 | |
| Trim error under mismatch, worst of 20 | tt, 27 C, DC code sweep and the sample's comparator offset | 2.56 | | | mV |
| Untrimmed VOUT - 1.2 V under mismatch | tt, 27 C, code 10000, 20 samples | -16.5 to +17.2 | | | mV |
| Drift after trim, box method | -40 to 125 C | 5.35 | 6.21 | 6.26 | ppm/C |
| Drift after trim under mismatch, worst of 20 | tt | 12.8 | | | ppm/C |
| PSRR, VDD to VOUT | 1 kHz, 10 pF, code 10000 | 133.0 | 128.5 | 137.8 | dB |
| PSRR, VDD to VOUT | 10 MHz | 73.4 | 75.0 | 72.1 | dB |
| Supply current, comparator off | VDD + VDDD, after start-up | 29.4 | 21.9 | 41.4 | uA |
| Settling after a 10 us VDD ramp | 50 us after its end | < 0.001 | < 0.001 | < 0.001 | % |
| Largest npn13G2 V_CE | start-up (10 us and 1 ms ramps) and steady state | 0.65 | 0.75 | 0.51 | V |
| Buffer phase margin | with the filter, 10 pF and the comparator's input | 71.5 | 74.3 | 66.7 | deg |
| Core loop phase margin | | 92.7 | 92.5 | 92.9 | deg |
| Preregulator loop phase margin | | 84.8 | 87.2 | 81.1 | deg |
| Comparator offset sigma | tt, 20 samples | 0.79 | | | mV |
| Model against transistors | -40 to 125 C, code 10000 | 0.20 | 0.41 | 0.21 | mV |
| Trim time | TRIM_EN to DONE, 1 MHz clock | 105 | 105 | 105 | us |

The settling figure prints as 0: VOUT at 60 us and at 115 us agree to the six digits that
ngspice's echo prints. The zero-TC base voltage VBG0 is 1.0403 V at tt (core bench:
`signoff sim signoff/gembar.toml core --corner tt`), against 1.2 V / k = 1.0400 V for
k = 15/13; one LSB is 2.62 mV at VOUT and HALF 0.53 to 0.56 LSB.

## Use

- **Power-up.** VDD may rise first; with VDDD absent the trim drivers hold the reset code
  10000 with HALF in, so VOUT starts untrimmed (vout_untrim_v in the startup bench: the
  part's untrimmed error, up to the process and mismatch spread of the table above). When
  VDDD comes up the logic resets to 10000 as well (VOUT does not move: vddd_step_mv), and
  the die then applies its stored code by a rising edge on LOAD.
- **VDDD lost.** When VDDD falls below about 0.4 V (0.37 to 0.52 V over the corners) while
  VDD stays up, the trim drivers return to 10000 with HALF in and VOUT to its untrimmed
  value. They follow the logic again once VDDD is back above about 0.9 V. The logic restarts
  from its reset code, and the die applies its stored code again by LOAD, as at power-up.
  The comparator's latch can come back holding its last decision on CMP_OUT until the next
  one (an open item).
- **Trim (27 C, tester drives VREFT = 1.2 V).** Raise TRIM_EN. The comparator powers up,
  HALF is shorted, and after 32 us the search sets bits 4 to 0 one at a time, 16 us each,
  clearing a bit when VOUT > VREFT; then HALF goes back in, the comparator powers down and
  DONE rises, 105 us after TRIM_EN. Read CODE for the fuses. Powering the comparator
  up and down kicks VOUT by up to 53 mV for a few microseconds (the preamplifier's input
  charge); it is back within 0.12 mV 10 us later and within 6 uV 15 us later, inside the
  search's 32 us wait and before VOUT is read (cmp_offset bench at the three corners:
  `signoff sim signoff/gembar.toml cmp_offset --corner tt,slow_cold,fast_hot`). Read VOUT
  no earlier than 15 us after DONE.
- **Normal.** The code holds until reset, a new LOAD edge or a new search; LOAD may be tied
  high (it acts only on its edge).

## Plots

![VOUT against temperature after trim](vout_temperature.png)

![VOUT against trim code at 27 C](vout_code.png)

![PSRR against frequency](psrr.png)

The rejection is least, about 41 dB, between 300 kHz and 1 MHz, where the preregulator's
loop has run out of gain and the RC filter has not yet taken over (PSRR plot); the
specification's rows are at 1 kHz and 10 MHz.

## Limits of this first cut

The supply rejection figures come from an ideal VSS: substrate and ground-return coupling
are not modelled. Nothing here is from extracted layout: the core is not drawn yet. The
open items are those of `signoff/pending`.
