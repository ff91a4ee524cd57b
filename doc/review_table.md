# GEMBAR review table

The findings of the plan's design review (DR1 to DR8, from "GEMBAR design review of the
plan"), each with the run or test in this project that shows it, and its status now.
Figures are the schematic's (transistors, estimated wire loads); each names its run.
"Run of record" is `bash .ci/run` on a clean clone of commit 5665a49 (`signoff run
signoff/gembar.toml -j 8`, last line SIGNOFF PASS); "block run" is `signoff sim` of the
bench named, on the same netlists.

| # | Finding | What the project does | Run or test that shows it | Status |
|---|---|---|---|---|
| DR1 | npn IS mismatch per instance: the untrimmed spread must fit the trim span | Q11 = 72 and Q12 = 12 separate unit instances (vector instance names, one IS draw each); QA = 4, QB = 8 in the preregulator; span 31 LSB of about 2.6 mV (code 0 to 31: 1.156 to 1.238 V at tt) | trim_mc prints untrimmed_mv and at_end for each of its 20 samples (run of record, row trim_mc) | closed at tt: untrimmed VOUT at code 10000 from -16.5 to +17.2 mV, no sample at code 0 or 31, trimmed error at most 2.56 mV (row trim_mc met) |
| DR2 | the zero-TC base voltage is about 1.04 V, not 1.09 V; k must come from a simulation | k = 1 + R5/R6 = 15/13 = 1.1538 from the simulated VBG0 | core bench at tt: vb0_v = 1.0403 V, k_ideal = 1.1535 against k_design 1.1539, zero-slope code 16.3 (block run `signoff sim signoff/gembar.toml core --corner tt`); drift row at every corner | closed at tt; drift at every corner in the README's table |
| DR3 | weak-inversion load pair gives a non-PTAT offset that trimming turns into slope | MP11/MP12 20u/10u (W·L = 200 um2, V_SG 0.92 V: moderate inversion, 0.3 mV sigma a device) | drift_mc (20 samples, run of record) | met for these 20 samples: worst 12.8 ppm/C (limit 50); W·L is 200 um2, under the plan's 400, because the mirror's headroom at VPS = 2.15 V allows no more |
| DR4 | the core's zero-current state | the core has its own start-up (inverter on VBG, PMOS injector into the loop node LX, V_GS = 0 once released) | startup row startup_state at every corner (10 us ramp, VDDD absent), vout_1ms_v from a 1 ms ramp (run of record) | closed: VOUT 1.1996 / 1.2030 / 1.1944 V at tt / slow_cold / fast_hot at the end of the run and at the end of the 1 ms ramp |
| DR5 | no way back for the trimmed code; VDDD absent gives code 11111 | CODE_IN and LOAD (applied on LOAD's rising edge); gembar_trimdrv holds 10000 with HALF in while VDDD is absent | trimdrv bench vddd_absent_ok = 1 and vddd_late_ok = 1 at tt, slow_cold, fast_hot and 20 samples (block run `signoff sim benches/blocks.toml trimdrv`); startup prints vout_untrim_v with VDDD absent and vddd_step_mv when VDDD arrives; the logic bench loads CODE_IN | closed for the power-up cases run; VDDD lost while VPS stays up is not simulated |
| DR6 | npn collectors float up while the core is off | the cascode gates sit on the core's loop node LX (collectors at about VBG, V_CE = V_BE), which is low while the core is off | startup row npn_vce (every npn13G2 of the core and the preregulator, 10 us and 1 ms ramps) | closed: at most 0.75 V (slow_cold), 0.65 V at tt |
| DR7 | preamplifier gain about 13 and a fully steered swing over the latch's VDDD | 400 um2 pair, gain 9.8 at tt; the PTAT tail x load passes 1.1 V at 125 C, so an lv NMOS clamp between the outputs holds a steered output at (tail x load + clamp drop) / 2; PMOS-input StrongARM with a small offset | rows cmp_offset and cmp_offset_bound (sigma of 20 samples) and cmp_latch_swing (vlatch_max_v over the comparator bench with the preregulator's ICMP, VREFT stepped to 0 V and back); trim prints vlatch_max_v over the whole search | closed at tt: sigma 0.50 mV over 20 samples (limit 1, bound 0.68 mV); latch inputs at most 0.81 V (tt), 0.74 V (slow_cold), 0.93 V (fast_hot) and 0.95 V (slow_cold at 125 C) over 20 samples (block runs of cmp_offset), 0.55 V during the search at tt (block run of trim) |
| DR8 | trim switch resistance makes the weights non-binary | each segment, HALF included, in series with an always-on switch equal to its shorting switch, both hv NMOS at R4's ground end, gates at VPS levels | trim_mc prints step_min_lsb, step_max_lsb and half_lsb of each sample's code sweep | closed for 19 of 20 samples: steps 0.87 to 1.09 LSB, HALF 0.53 to 0.56 LSB; in sample 10 the operating point at code 1 converged to a false point (1.134 V against 1.155 V between its neighbours), so that sample's step figures (-6.9 and 8.9 LSB) are the simulator's, not the circuit's; the search's path did not use code 1. Listed on signoff/pending |

Noted in the review, not counted: a second search without reset clears the lower bits
(the logic bench covers it: rtl/tb/tb_gembar_sar.sv); the 16 us step is more than nine
filter time constants at slow_cold (tau 1.9 us, block run of the buf bench).
