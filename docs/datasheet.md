# GEMBAR datasheet (first cut)

Trimmed 1.2 V bandgap reference hard macro, IHP SG13G2. Every figure here is from the
schematic (transistors with estimated wire loads; no layout yet) and names its run:
"run of record" is `signoff run signoff/gembar.toml -j 8` of this commit (report in
build/signoff/gembar/report.json, table in build/signoff/gembar/spec/table.md); the plots
are drawn by `python3 docs/plots.py` from that run's logs and from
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

CHARACTERISTICS_TABLE

## Use

- **Power-up.** VDD may rise first; with VDDD absent the trim drivers hold the reset code
  10000 with HALF in, so VOUT starts untrimmed (vout_untrim_v in the startup bench: the
  part's untrimmed error, up to the process and mismatch spread of the table above). When
  VDDD comes up the logic resets to 10000 as well (VOUT does not move: vddd_step_mv), and
  the die then applies its stored code by a rising edge on LOAD.
- **Trim (27 C, tester drives VREFT = 1.2 V).** Raise TRIM_EN. The comparator powers up,
  HALF is shorted, and after 32 us the search sets bits 4 to 0 one at a time, 16 us each,
  clearing a bit when VOUT > VREFT; then HALF goes back in, the comparator powers down and
  DONE rises, about 120 us after TRIM_EN. Read CODE for the fuses. Powering the comparator
  up and down kicks VOUT by up to 27 mV for a few microseconds (the preamplifier's input
  charge); it is back within 0.04 mV 10 us later, inside the search's 32 us wait and before
  VOUT is read.
- **Normal.** The code holds until reset, a new LOAD edge or a new search; LOAD may be tied
  high (it acts only on its edge).

## Plots

![VOUT against temperature after trim](vout_temperature.png)

![VOUT against trim code at 27 C](vout_code.png)

![PSRR against frequency](psrr.png)

## Limits of this first cut

The supply rejection figures come from an ideal VSS: substrate and ground-return coupling
are not modelled. Nothing here is from extracted layout: the core is not drawn yet. The
open items are those of `signoff/pending`.
