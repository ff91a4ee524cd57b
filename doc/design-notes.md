# GEMBAR design notes

Each design failure met while building the first cut: what failed, its cause, its fix.
Figures are from the schematic (transistors, estimated wire loads) unless a note says
otherwise; the run that showed each is named.

## Core (gembar_core)

- **A latched high state at fast_hot.** The first core drove VCORE from a PMOS common-source
  stage with R5/R6 at VCORE. Its operating point at fast_hot and a start-up transient at
  125 C ended at VCORE = 2.24 V with both npns saturated. Cause: with the start-up pulling
  the loop node to ground the PMOS lifted VCORE to VPS, the bases to 1.85 V, and the cascode
  gate (VCORE plus a diode) clipped at VPS, so the collectors could no longer rise above the
  emitters and the differential sense was lost. Fix: an NMOS follower MNO drives the bases
  directly (VBG can't exceed VPS - V_SD - V_GS, about 1.4 V), the cascode gates sit on the
  loop node LX, and the scaling k = 1 + R5/R6 moved to the buffer, with R5/R6 still in the
  core beside R3/R4. Runs: hand decks of the core at tt, slow_cold, fast_hot (start-up from a
  10 us VPS ramp); now benches/core_loop.sp and benches/startup.sp.
- **A stuck low state after start-up release.** With the cascode gates fed by a small PMOS
  copy of the Q11 current into a diode on VBG, the core stopped at VBG = 0.62 V (tt) with
  the collectors at 15 mV. Cause: no collector current, so no copy current, so no cascode
  gate: a deadlock that the start-up could not break. Fix: the cascode gates on LX itself
  (collectors at VBG + V_GS(MNO) - V_GS(MN1), so V_CE = V_BE), which rise with the start-up.
- **Low loop gain with the follower at first (22 dB).** The follower's body effect put LX at
  2.06 V with VPS at 2.3 V, leaving the mirror's output device 0.24 V. Fix: MNO and the
  cascodes 40u/0.5u, and the follower's load raised to 320 kOhm: LX at 1.83 V (tt) and
  1.94 V at slow_cold with VPS = 2.15 V; loop gain 33 to 57 dB, phase margin 93 deg.
- **First zero-state detector drew current and released too early.** The start-up is now
  an inverter on VBG (long PMOS, tens of nA) and a second inverter driving a PMOS that pulls
  LX up; released, the injector has V_GS = 0.

## Core layout (layout/gembar_core.py)

- **R3 and R4 could not form one array of equal units.** R3 and R4's fixed part were
  units of 44 um and the trim segments units of 4 um. A first fix took one unit of
  2 x 17.4 um (R3 = 10 units, R4's fixed part 40 and 4 in parallel, 75 units with the
  segments) and halved the divider units to 1 x 77 um (46 units) to keep their rows as
  low as the npn array. That macro simulated about 45 % slower (headroom at tt 67 s
  against 48 s, startup 49 s against 33 s, schematic): each rppd is a compact model with
  internal nodes, and the core then held 121 of the macro's 162. Fix: the unit is
  rppd 2 x 35.1 um (4.58 kOhm, 8 LSB). R3 = 5 units, R4's fixed part 20 units, the
  segments 2 and 1 units in series and 2, 4, 8 and 16 units in parallel (LSB and HALF),
  58 units in all; the divider units are 1 x 154 um again (23). R4's fixed part lost the
  one-LSB unit that it had, so the zero-TC code moved from 14.9 to 16.0 at tt (core bench)
  and the search finds code 16 (VOUT 1.1988 V, error 1.16 mV). Runs: `signoff sim
  signoff/gembar.toml trim --corner tt --samples 0 --schematic`, `signoff sim
  benches/blocks.toml core --corner tt --samples 0 --schematic`, and the headroom and
  startup benches at tt on this commit's schematic and the one before.
- **LU.b read strictly failed in the npn array.** layout/rules.py found 36 N+ areas (the
  npn13G2 collector contacts) 21.5 to 34.1 um from a contacted substrate tie, though the
  kit's deck passed them. Cause: the kit's deck counts the units' uncontacted p+ rings as
  ties. Fix: a contacted p+ strip between every two columns of the array, within 4 um of
  every collector. Run: `python3 layout/rules.py build/gds/gembar_core.gds`.
- **The kit's ptap1 drawn 0.56 um wide failed DRC** (CntB.a, CntB.b, M1.c1): the PCell
  merges its contacts into bars at that width. Fix: the strips are drawn as Activ, pSD,
  0.16 um contacts at a 0.36 um pitch and Metal1. Run: `signoff run
  signoff/gembar_core.toml`.
- **The macro's operating points missed on signoff's extraction.** With the core's layout
  key alone, trim_mc's Newton operating points missed in every sample, so each sample ran
  its code sweep as a 7.5-minute transient, and the offset transient took 173 s, against
  48 s on the schematic (tt, sample 2). Three causes were found by changing one thing at a
  time in that sample's decks. The npn13G2 lines of the extraction lose the schematic's
  selft=0, and with self-heating the model's temperature limit received NaN, which ended a
  transient with "timestep too small" in an active unit. The 42 shorted dummy units (every
  terminal on VSS) made the operating point need gmin stepping (188 s with selft=0, 101 s
  without the dummies). Each rppd body is a node held only by capacitors (signoff ties it
  to ground through 1e15 Ohm), and these nodes doubled the transient's time (57 s
  without their capacitors). Fix: the macro's benches simulate
  build/extracted/gembar_core_sim.spice, written by layout/extraction.py from signoff's
  extraction. It carries the schematic's selft=0 and drops the shorted dummies, as LVS
  does. Each rppd body joins the net that it couples to most (one of its own pads), and
  its capacitance to VSS drops out, since the kit's rppd model already carries it. Of
  2.461 pF of wiring, 1.130 pF drops out, most of it the bodies' capacitance to VSS;
  signoff holds an own extraction to at least half of Magic's capacitance. A first
  version joined every body to VSS and kept 49 %, which signoff refused. The offset
  transient took 52.9 s on the own extraction (48.1 s on the schematic), and the core
  alone settled at VBG = 1.04120 V at tt against 1.04118 V on signoff's own extraction,
  which signoff/gembar_core.toml still simulates. Runs: the trim_mc decks of tt sample 2
  from `signoff run signoff/gembar.toml`, run by hand with each change; `signoff run
  signoff/gembar_core.toml`.
- **Operating points at other codes than the power-up's missed in 8 of 20 samples.**
  trim_mc's code sweep and drift's search solve each code by Newton from the power-up's
  node voltages, leaving the nets of the trim drivers and logic buffers to Newton since
  they depend on the code. On the new core 8 of 20 samples at tt missed at some code and
  ran the 7.5-minute transient instead; the whole sign-off took 214 CPU-minutes. Cause:
  the level shifters' nodes started from nothing. Fix: each operating point is a deck of
  its own whose nodesets put every bit's driver and buffer nets at the values of a bit
  that is in the wanted state at the power-up (gembar_run.code_nodesets). The HALF driver
  takes its input side from a bit at the same logic level and its output side from a bit
  at the same gate level, since its gate follows its input where a code bit's gate is
  inverted. Sample 6 at tt, which missed, then converged at codes 0, 5, 17 and 31, 1.8 s
  a deck.
- **Operating points on the extraction took twice as long.** trim_mc's 32 operating points
  took 85 s on the extracted core and 40 s with its capacitors left out (tt, sample 1),
  and 20 s with ngspice's KLU solver, with the same figures to the digits printed. A
  capacitor is an open circuit at DC, so the decks that solve only at DC (trim_mc's code
  sweep, drift, headroom and the model's fits) leave the cells' capacitors out and use
  KLU (gembar_run.run_deck, dc_only). In transients KLU gained under 10 % and is not used.

## Preregulator (gembar_prereg)

- **Loop would not compensate with a pole on the error node alone** (40 to 100 pF needed).
  Cause: high gain from the error node to VPS. Fix: 0.73 MOhm degeneration under MNC and a
  zero (RZ in series with CC); phase margin 81 to 92 deg.
- **Start-up released too early.** It sensed the error node through a PMOS gate, which the
  cascode's drain-to-well diode clamps at VPS + 0.6 V. Fix: a start-up on node K (coupling
  cap, I0-copy discharge, follower into the error node) with a static pull-up from VDD.
- **VPS spread 2.08 to 2.47 V over 20 mismatch samples** (sigma 97 mV at tt). Cause: VPS
  follows I0 through the resistor term, and I0 moved 8.8 % with the npn's 10 % IS draw at
  the pair's density ratio of 2 with QA and QB of 4 and 8 units. At slow_cold VPS also rose
  with temperature (2.265, 2.336, 2.428 V at -40, 27, 125 C) while the core's loop node LX
  is highest at cold, so the core's mirror output MP12 had V_SD 0.325 V at -40 C, and VOUT at
  -40 C fell once VPS was under 2.145 V. A sample 2 sigma low gave 67 ppm/C. Tried first:
  the pair at a density ratio of 16, sigma 25 mV, taken back because the specification sets
  the emitter ratio at 2. Fix: QA and QB of 24 and 48 units (the ratio stays 2, the IS draw
  averages over six times the units), the PTAT mirror in 32 um2 units, and VPS set higher
  at cold. VPS is now 2.361 to 2.482 V at tt (sigma 29.8 mV) and 2.329 to 2.419 V at
  slow_cold and -40 C (sigma 23.1 mV). Core, buffer and filter on a swept VPS at slow_cold and
  -40 C lose 1 mV of VOUT only below 2.152 V (mirror V_SD 0.206 V there) and 0.26 mV at
  2.26 V, four sigma under the mean. Runs: `signoff sim benches/blocks.toml prereg --corner
  tt --samples 20` (and slow_cold), `signoff sim benches/blocks.toml vps_margin --corner
  slow_cold`, `signoff sim signoff/gembar.toml headroom --corner slow_cold --samples 20`
  (mirror V_SD at -40 C 0.382 to 0.475 V, pass V_SD at 3.0 V and 125 C 0.302 to 0.472 V).
- **A three-PMOS start-up pull-up chain broke operating points at cold.** Its nodes carried
  sub-pA currents, and gmin stepping at ss and -40 C failed on them. Fix: one long PMOS MPK
  (0.3u/100u) gated by VPS holds K up while VPS is absent, with a few nA at most once VPS is
  up (startup_leak_na 1.9 to 4.5 nA over 20 samples at tt).
- **Loop probe by editing the netlist at run time.** Fragile on any other netlist. Fix: the
  error node XA and MNC's gate XAG are pins; the top ties them, the loop bench probes them.
- **Phase margin met on a load that the macro does not have.** The loop bench loaded VPS
  with an rppd resistor, a 2 pF cap_cmim and a diode-connected NMOS and gave 66.9 / 71.1 /
  61.3 deg at tt / slow_cold / fast_hot. With VPS loaded by the macro's own blocks the
  same probe gives 46.9 / 52.8 / 39.4 deg, crossover 396 / 338 / 460 kHz. Cause: the
  buffer draws a supply current that follows VPS (14 uS at fast_hot, read through a 0 V
  source in each block's VPS pin in a copy of the loop deck) only up to about 60 kHz, and
  the core and the trim drivers look capacitive. Above 60 kHz VPS hangs on its capacitors
  alone, so the loop has two integrators there, and the RZ-CC zero at about 380 kHz lay
  just under the crossover. The old bench's resistor kept VPS resistive up to the
  crossover. Fix: the bench probes the macro netlist with PXA and PXAG apart
  (benches/prereg_loop.py); CC 4 pF and RZ 0.36 MOhm put the zero at 110 kHz with 4.9 dB
  more loop gain past it: 66.5 / 71.4 / 60.2 deg, crossover 476 / 414 / 541 kHz, 59.5 to
  61.1 deg over 20 samples at fast_hot and 63.6 to 76.5 deg at the ten range crossings. CC
  alone at 4 pF gave 71.8 / 77.7 / 64.2 deg but took 6 dB of loop gain up to the zero, and
  psrr_min at the crossing ss_bcs_hot fell from 52.55 to 50.67 dB at 178 kHz. With RZ
  raised psrr_min reads 52.66 dB there and 62.0 / 62.6 / 61.0 dB at the three corners
  (58.7 / 59.7 / 57.0 dB before). The loop gain up to the zero stays 6 dB lower (47.3 to
  41.3 dB at 1 kHz at tt), and psrr_1k with it (125.6 dB worst). Runs: `signoff sim
  signoff/gembar.toml prereg_loop --corner tt` (and slow_cold, fast_hot, and psrr) at
  commits 2bc383d, 9dcac9c and 853b4ab, `signoff sim benches/crossings.toml prereg_loop
  psrr --corner ss_bcs_hot` (and the nine others).

## Whole-circuit operating points

- **Operating points of the whole macro failed or took minutes** (NaN at an npn13G2 thermal
  node, then gmin and source stepping and the transient fallback failing). Causes: the
  kit's self-heating node, and a start-up network with sub-pA nodes. Fixes: npn13G2 with
  selft=0 (each unit carries at most a few uW, which would heat it by under 20 mK and move
  V_BE by under 40 uV: 20 uV at VOUT measured on the core at tt); `noopiter itl1=1000` and a
  1e14 S shunt in every operating point (rshunt=1e14 moved VOUT by under 10 uV at tt); the
  working point given as nodesets; DC sweeps over temperature started at 27 C and stepped
  1 C at a time; an operating point that still fails is run once more with a 1e12 shunt.
  A 1e13 shunt once converged to a wrong point (VOUT 1.166 V at 0 C), so a shunt is never
  trusted silently: trim_mc holds every solved code within 0.2 mV of the bits' sum and
  prints the code steps, and the drift would show it.
- **A transient fall-back accepted as an operating point.** Where Newton, gmin and source
  stepping failed, ngspice ran its transient operating point and carried on with no error.
  The supply-rejection deck at slow_cold fell back in 7 of 20 samples and printed VOUT from
  1.040 to 1.115 V (the same samples power up to 1.190 to 1.216 V), and a DC point of the
  macro at slow_cold fell back in 9 of 19 samples, 87 to 155 mV low. Fix: every deck that
  takes an operating point sets `optran 1 1 1 0 10u 0`, so a point that fails is an error,
  and the command benches (trim_mc, drift, model, headroom) also fail on any "transient op
  started" line in a log (tests/test_meas.py covers that scan). Their operating points start
  from the sample's own power-up (a 60 us VDD ramp from all nodes at 0 V) as nodesets and
  must agree with it within 0.2 mV; where a point still does not converge (slow_cold) the
  bench steps through the codes in one transient instead.
- **A false operating point with no error.** In one trim_mc sample of an earlier revision
  the point at code 1 came out at 1.134 V between neighbours at 1.152 and 1.158 V. The
  operating points now start from the sample's own power-up (see above).
- **Operating points at ss and -40 C failed in the trim drivers.** The VDDD-absent
  detector's output NA, pulled down through a 0.3 um NMOS, was the node on which gmin
  stepping stopped. Fix: MNO 2 um wide.
- **alter before reset.** A code set with `alter` and then a `reset` (to apply a parameter)
  was lost: reset re-reads the sources' values, and the first drift runs at slow_cold and
  fast_hot measured code 16 instead of the code found. Fix: codes are set after every reset,
  and the drift bench checks that its sweep's 27 C point equals the code sweep's.
- **`set temp` does not set the temperature of an operating point after `reset`** (the
  header's .temp stays): `option temp=27`.
- **A DC sweep over the code through a discontinuous behavioural mapping failed** at the
  first code jump. Fix: one operating point a code, with the code lines as plain sources.

- **A nodeset of exactly 0 V acted as none.** Solving the test schematic
  tests/cases/gembar_op.sch (the macro at the reset code, 13 nodesets), Newton converged
  in about 85 iterations; with one nodeset at 0 V it fell to gmin stepping, as with that
  nodeset left out. The schematic sets 1 mV instead. Run: `make views-check`, and the same
  deck edited by hand.
- **The kit's xschemrc follows PDK.** With PDK=sky130A in the environment, its model paths
  point at that kit; the views check sets PDK=ihp-sg13g2 for xschem.

## Buffer and filter (gembar_buf, gembar_filt)

- **Systematic offset +0.8 mV.** The mirror's V_SG was 1.54 V against 1.05 V for the second
  stage. Fix: M6's W/L four times the mirror's for four times its current.
- **Phase margin 59 to 62 deg at fast_hot** with a 20 kOhm nulling resistor (a right-half-
  plane zero near 2 to 3 MHz). Fix: 35 kOhm.
- **Offset sigma 0.75 mV** with a 300 um2 pair. Fix: 40u/12u pair, 12u/12u mirror: 0.59 mV
  over 20 samples.
- **Filter 38.01 dB at 10 MHz at fast_hot** (bcs R and C). Fix: R_F 52 kOhm.
- **Supply rejection valley of 34.6 to 37 dB at 0.4 to 0.63 MHz** at every corner, where the
  die's switching regulators work, although every loop had more than 55 deg of phase margin;
  a 100 mV VDD step at tt gave +257 uV and then -170 uV on VOUT (period near 2.6 us). Cause:
  the Miller capacitor from OUT to N1, the gate of the PMOS output device M6, made N1 follow
  OUT above the loop's unity gain (about 350 kHz), so VPS ripple appeared in full across
  M6's gate and source and drove its current into OUT (VPS to the buffer's output about
  -6 dB there). The preregulator (about -21.6 dB at 500 kHz) and the filter (about -14 dB)
  could not make up for it, and four times the VPS capacitor gave only 39 to 41 dB. Fix:
  cascode (indirect) compensation. NMOS cascodes MC1/MC2 sit on the input pair and CC (with
  RZ) goes from OUT to X2, the low-impedance source of MC2, so the Miller current reaches N1
  through MC2 and N1 stays referenced to VPS through M6's gate capacitance. The bias copies
  see IBUF through a 120 kHz RC, since IBUF carries VPS ripple. With that alone the lowest
  rejection was 50.8 / 52.3 / 48.8 dB (tt / slow_cold / fast_hot), now set by the core's own
  VPS ripple on VBG (about -31 dB from 0.2 to 1 MHz), which the indirect compensation passes
  to OUT at about unity gain up to 2 MHz; a larger CC did not lower that. An RC of 104 kOhm
  and 10 pF ahead of M2 (pole near 150 kHz, tau 1.1 us, no DC current) removes it: db_min
  58.9 / 59.9 / 57.3 dB at 335 / 282 / 422 kHz, phase margin 80.2 / 85.4 / 73.7 deg.
  Runs: `signoff sim signoff/gembar.toml psrr --corner tt,fast_hot` and `--corner slow_cold`,
  `signoff sim signoff/gembar.toml buffer_loop --corner tt,slow_cold,fast_hot`. Note that
  the VPS peak of the preregulator at 0.4 to 0.6 MHz grew from -17.3 to -10.6 dB at tt,
  because M6 no longer loads VPS with its transconductance.
- **The psrr bench's operating point failed at slow_cold** and ngspice took a transient
  one (VOUT 1.1597 V instead of 1.2032 V). Gmin stepping on the whole macro misses the
  working point at ss and -40 C. Fixed nodesets on the buffer's inner nodes let the nominal
  point converge, but 12 of 20 samples at slow_cold still failed, since mismatch moves VPS
  and the VPS-referred nodesets then miss, and the nominal point failed at two range
  crossings (ss at -40 C, 3.6 V and with bcs passives). Fix: psrr is a command bench whose
  operating point starts from the sample's own power-up. All 20 samples at slow_cold now
  converge, with VOUT 1.1818 to 1.2206 V and db_min 59.39 to 61.28 dB. Run:
  `signoff sim signoff/gembar.toml psrr --corner slow_cold --samples 20`.
- **Slower code steps.** The RC ahead of the buffer adds its 1.1 us to the filter's, so an
  8 LSB code step settles within 50 uV in 15.0 us at tt and 17.2 us at slow_cold; 16 us
  after the step (where the search decides) VOUT is 85 uV short of its final value at
  slow_cold, inside the trim's 0.4 mV share for settling and kick. The trim rows are met at
  every corner (err_mv 0.161, 0.471, 0.758 at tt, slow_cold, fast_hot). A 100 mV VDD step
  now moves VOUT by +52.9 and -28.5 uV at tt (+48.8 and -24.2 uV at slow_cold) instead of
  +257 and -170 uV. Runs: `signoff sim benches/blocks.toml steps --corner tt` (and
  slow_cold), `signoff sim signoff/gembar.toml trim --corner tt` (and slow_cold, fast_hot).
- **Block benches on the preregulator do not converge at slow_cold.** The buffer's and the
  core's own benches (benches/buf.sp, benches/core.sp) take VPS from a gembar_prereg
  instance and their operating points fail at slow_cold with no transient fall-back, as
  the macro's did before its benches started from a power-up. They run at tt and fast_hot;
  the sign-off's benches cover slow_cold. Runs: `signoff sim benches/blocks.toml buf` and
  `signoff sim benches/blocks.toml core --corner slow_cold`.

## Comparator (gembar_preamp, gembar_latch)

- **Gain below 10.** gm/ID of the 200 um2 hv PMOS pair is about 21 at L = 1 um, and the
  swing limit (tail x load ≤ 1.0 V) caps the load: gain 9. Accepted; the latch's offset was
  made small instead.
- **Latch inputs over 1.0 V** from the StrongARM's clock kickback into 85 kOhm loads
  (1.24 V). Fix: 1 pF cap_cmim on each preamplifier output: about ±17 mV of kick.
- **Systematic offset -1.1 mV** from a NOR set-reset latch loading the two sides unequally
  by its state. Fix: equal inverters ahead of a NAND set-reset latch: 0.05 to 0.12 mV.
- **Latch offset sigma about 6 mV** from 0.5 um2 cross-coupled NMOS. Fix: 16 um2 NMOS, 8 um2
  PMOS, 16 um2 inputs: about 2 mV; the comparator's sigma went from 0.96 to 0.80 mV.
- **The latch's set-reset stage rested at its balance point after VDDD arrived late**
  (startup bench at fast_hot: QI = QBI = 0.63 V, both NANDs conducting, 138 uA from VDDD,
  supply current 179 uA instead of 41 uA). Cause: a symmetric NAND latch powered up with
  both inputs inactive has an equilibrium in the middle, and a simulation without noise
  stays on it. Fix: the feedback PMOS MS6 twice MS2's width, so that it powers up with
  Q = 0; the startup bench then gives 41.4 uA at fast_hot (29.4 uA at tt, unchanged).
- **The latch came back from a VDDD loss with its last decision.** In vddd_loss (VDD up,
  the latch set to Q = 1 at 85 us, VDDD absent from 112 to 170 us) it returned with Q = 1 at
  tt and slow_cold (latch_q_return_v 1.2 and 1.08 V) and with Q = 0 at fast_hot. Cause: QI
  and QBI were still a few millivolts apart when VDDD returned (4.7 and -3.1 mV at tt), which
  outweighs MS6's 4:1 width. Fix: the latch takes CMP_EN, and EN = 0 (the logic in reset,
  the comparator off) sets QBI through MS10 and opens QBI's pull-down through MS9, so Q = 0
  whenever the comparator is off. The logic reads CMP_OUT on the clock edge that drops
  CMP_EN, so the reset comes after the last decision is taken. With the comparator on when
  VDDD is lost and the logic in reset when it returns, Q comes back at 0 V at every corner
  (latch_q_return_v 68 nV, 1.2 nV, 21 uV at tt, slow_cold, fast_hot). The power-up benches
  hold the latch's EN high, so that they still show its own power-up state (latch_start at
  slow_cold: Q at 1.2 nV after 0.1 us, 4 us and 1 ms ramps). Runs:
  `signoff sim signoff/gembar.toml vddd_loss --corner tt` (and slow_cold, fast_hot),
  `signoff sim benches/blocks.toml latch_start --corner slow_cold`.
- **A code change read as a VDD surge.** With the comparator and preregulator of this
  revision, vddd_loss gave a VDD current peak 7.5 uA (tt) and 8.8 uA (fast_hot) above its
  settled value when VDDD fell. Cause: when the detector forces the reset code, four bits and
  HALF flip at once, and the drivers charge the trim switches' gates (0.90 pC from VPS, a
  406 uA spike lasting about 8 ns at tt); the ordinary code step at 60 us shows the same
  kind of spike (0.28 pC, 34.3 against 29.2 uA). No current lasts. Fix of the bench: the
  row now takes the VDD current averaged over 1 us windows (0.96 and 1.30 uA above the
  settled current at tt and fast_hot) and the instantaneous spike is printed apart as
  ivdd_spike_ua. Runs: `signoff sim signoff/gembar.toml vddd_loss --corner tt` (and
  fast_hot); the split by supply branch came from a copy of the tt deck with 0 V sources in
  series with each block's supply.
- **EN kick of 27 mV on VOUT** (the pair's gate charge changing between accumulation and
  weak inversion). Not reduced, and now about 50 mV with the 400 um2 pair below. It cannot
  move a decision: at tt the power-up kick is 49.9 mV, 2.5 mV after 5 us, 0.11 mV after
  10 us and 4.9 uV after 15 us, and the first CMP_CLK comes 48 us after CMP_EN (32 us of
  power-up and 16 us of settling); the power-down kick (51.8 mV, 0.12 mV after 10 us,
  5.6 uV after 15 us) follows the last decision, and VOUT is read after DONE. Each CMP_CLK
  edge also kicks VOUT by 43 to 60 uV (kick_clk_uv, 20 samples at tt), gone long before
  the next bit 16 us later. Runs: `signoff sim signoff/gembar.toml cmp_offset --corner tt
  --samples 20`; `signoff sim signoff/gembar.toml trim --corner tt,slow_cold,fast_hot` gives
  the codes and errors of the run of record (16, 14, 17; 0.44, 0.19, 1.03 mV).
- **Offset sigma 0.79 mV over 20 samples with no margin.** The one-sided 95 % upper bound of
  a sigma taken from 20 samples is 1.37 times the sample sigma, 1.09 mV. Most of it was the
  hv PMOS pair's own threshold mismatch at 200 um2 a device. Fix: 400 um2 a device
  (400u/1u, 40 fingers): 0.496 mV over 20 samples at tt, a bound of 0.68 mV
  (`signoff sim signoff/gembar.toml cmp_offset --corner tt --samples 20`). Row
  cmp_offset_bound holds the sample sigma to 0.73 mV. Inside the macro the offsets now span
  -0.54 to +0.56 mV against -1.43 to +1.85 mV before, and the worst trim error of 20
  samples is 1.73 mV against 2.56 mV
  (`signoff sim signoff/gembar.toml trim_mc --corner tt --samples 20`).
- **The offset was read after the deciding clock edge.** The latch's regeneration kicks the
  preamplifier's outputs and, through the pair's gate-drain capacitance, VOUT at the edge
  itself (kick_clk_uv above), so INP read at Q's rising edge carried that kick into the
  offset. Fix: INP - INN is read 20 ns ahead of the deciding edge.
- **Latch inputs over 1.0 V once the preamplifier ran from the preregulator.** Fed from ICMP
  instead of an ideal 2 uA sink, the tail is PTAT, so tail x load, the fully steered output,
  rises with temperature (the load is rppd too), and the preregulator's current carries the
  npn IS mismatch (I0 moves 8.8 % sigma, see the preregulator's notes). On the previous
  cells the comparator bench gives vlatch_max_v of 0.94 V at tt, 1.42 V at fast_hot and
  1.38 V at slow_cold and 125 C (`signoff sim signoff/gembar.toml cmp_offset --corner
  tt,slow_cold,fast_hot --samples 0`, and `--corner slow_cold --at temp=27,125`). Fix: the lv
  NMOS clamp MCLP/MCLN (4u/0.5u) between OUTP and OUTN, which holds a steered output at
  (tail x load + clamp drop) / 2 and draws nothing near balance, and 2 pF instead of 1 pF
  on each output, because the tail's charge and the pair's gate-drain capacitance lifted a
  latch input by up to 0.1 V above its steady value when VREFT stepped by 1.2 V in 100 ns.
  vlatch_max_v is now 0.727 / 0.668 / 0.814 V (tt / slow_cold / fast_hot), 0.668, 0.743 and
  0.848 V at slow_cold and -40, 27 and 125 C, and at most 0.810 V (tt), 0.741 V
  (slow_cold), 0.828 V (slow_cold at 27 C), 0.949 V (slow_cold at 125 C) and 0.933 V
  (fast_hot) over 20 samples (the same commands, some with `--samples 20`). The clamp
  leaks across the outputs at 125 C and costs some gain there; at 27 C, where the offset
  matters, it draws nothing.
- **The comparator could come on without VDDD.** With EN and ENB both low the level shifter
  had no pull-down at all, so its state was left to leakage. The first form of the
  comparator bench, which started from an operating point with VDD up and VDDD at 0 V,
  found ENBH part-way down and the tail on, drawing 8.5 uA at slow_cold and 17.7 uA at
  fast_hot (off at tt, on in 10 of 20 samples there); after a VDD ramp it happened to come
  up off. Fix: MLU, a 0.3u/50u hv PMOS from VDD that holds ENBH high when nothing else
  drives it (0.6 uA, drawn only while the comparator is on), so that off is the only state
  without VDDD: idd_novddd_ua 6 pA to 1.6 nA over the three corners.
- **The latch powered up with Q = 1 in many mismatch samples.** With MS6 twice MS2, the
  latch_start bench (VDDD ramps of 0.1 us, 4 us and 1 ms, CLK low, comparator off) gave
  Q = 1 in 19 to 39 of 100 samples at tt, 36 to 45 at slow_cold and 7 to 11 at fast_hot
  (`signoff sim benches/blocks.toml latch_start --corner C --samples 100` on the previous
  latch; the comparator bench on the previous cells shows Q = 1 at slow_cold). Cause: near
  VDDD = V_T the set-reset stage's state is set by subthreshold currents, where the
  mismatch of minimum-size devices outweighs a 2:1 width, and at -40 C the large MS6 gate
  couples QI up with VDDD. Fix: MS6 four times MS2, MS3 and MS4 twice MS7 and MS8, and
  40 fF cap_cmim from QBI to VDDD and from QI to VSS: Q = 0 in 100 of 100 samples at each
  corner and ramp, and in every sample of the comparator bench.
- **The comparator bench stopped with its time step too small** in 3 of 20 samples at tt,
  each time exactly at a clock edge, with the preregulator's npn or VDD named. With the
  clock's edges written out as PWL points instead of a PULSE source it has not stopped
  since. Its operating point also failed in 2 of 20 samples at slow_cold (the transient
  fallback is forbidden); the bench now starts from a 10 us VDD ramp with all nodes at 0 V,
  as the startup bench does, and solves no operating point.
- **84 s of CPU a run** for a 260 us ramp at 0.05 mV a clock. Now a coarse ramp at 0.5 mV a
  clock finds the crossing, the run pauses (`stop`), and a fine ramp at 0.05 mV a clock is
  appended across it (`alter` of the source, `resume`): 19.4 s a run at tt, same
  resolution.

- **The offset bench took a minute a sample.** cmp_offset read the offset on a coarse and a
  fine VREFT ramp, 165 us of transient after VDDD, EN and VREFT steps, 61 s a run in the
  sign-off of commit b5b6aa0 (20 samples and three corners). Fix: cmp_offset now finds the
  trip by an 8-bit search of VREFT over 8 mV under d_cosim (benches/offset_sar.v), eight
  1 MHz decisions 16 us after EN, and takes the offset midway between the largest input
  difference read as low and the smallest read as high, each read 20 ns ahead of its clock
  edge; the bracket is 28 to 41 uV. Sigma of 20 samples at tt: 0.436 mV, against 0.460 mV
  from the ramps; 19 s a run. The old deck stays as cmp_swing at the three corners for the
  latch's swing and power-up state. Run: `signoff sim signoff/gembar.toml cmp_offset
  --corner tt --samples 20`.

## Trim logic and drivers

- **The reset code rested on a sizing imbalance.** On a 1 ms VPS ramp through 1 kOhm with
  VDDD absent, the former cell powered up at code 17 (10001) in sample 12 of 20 at fast_hot
  (trimdrv_preset, G0 low, preset_vps_v 2.3 V). Cause: with every pull-down off, each latch
  took its state from a 0.6/0.4 um PMOS width ratio and 37 fF of cap_cmim on one node, and
  the mismatch of its PMOS pair can outweigh both. Fix: a VDDD-absent detector turns on a
  reset pull-down MF on each latch's reset-low node, so that with VDDD absent every latch has
  a single stable state. The loads are now equal and the capacitors are gone. The detector's
  node NR (MPB through the diode MPA, against MNA) is buffered to NA by an inverter pair, and
  MPH latches NR once it trips. An NA driven by MPB alone dipped by 0.15 V through MF's
  gate-drain capacitance when the first latch flipped, and the last one followed 0.3 us
  later (fast_hot). Figures of trimdrv_preset: preset_vps_v, the highest VPS on the ramp with
  an output on the wrong side of VPS/2, is 0.58 V at most over 20 fast_hot samples (0.64 V at
  tt, 0.93 V at slow_cold). Latches left holding 01111 with HALF shorted at VPS = 1.0 V are
  back at 10000 by VPS = 1.0, 1.08 and 1.46 V (force_vps_v at fast_hot, tt and slow_cold,
  1.0 V in all 20 fast_hot samples), well below the preregulator's lowest VPS of 2.08 V. The
  former cell never returns (force_errors 6 at every corner). Runs:
  `signoff sim signoff/gembar.toml trimdrv_preset --corner fast_hot --samples 20 -j 2`, and
  the same with `--corner tt` and `--corner slow_cold`; the former cell is that of commit
  3201609.
- **The drivers kept the last code while VDDD was absent.** This case had not been simulated.
  The former cell held 01111 with HALF shorted down to VDDD = 0 V (release_vddd_v 0 V in
  trimdrv_preset, vddd_lost_ok 0 in trimdrv at tt). The new cell returns to 10000 with HALF in
  once VDDD falls below 0.37, 0.49 and 0.52 V (release_vddd_v at fast_hot, tt and slow_cold)
  and follows the logic again from 0.64, 0.80 and 0.89 V on a 10 us VDDD ramp
  (follow_vddd_v). In the whole macro (vddd_loss) the code goes from 01011 to 10000 when VDDD
  is lost and stays there when VDDD returns with the logic in reset. VOUT is then back within
  0.5 uV of its reset-code value, and the VDD current peaks 1.0 to 1.45 uA above its settled
  value.
- **The drivers' bench fed VPS from a formula.** It took 2.3 + 0.5 (VDD - 3.3) V through
  1 kOhm, which is 2.15 V at slow_cold, where the preregulator gives 2.27 to 2.43 V and
  spreads with mismatch. Fix: benches/trimdrv.sp runs the drivers on gembar_prereg (XA and
  XAG tied, VDD ramped through 10 Ohm) loaded by the core, buffer, filter and powered-down
  preamplifier, the core's trim switches being the drivers' own loads. VPS is 2.283, 2.265
  and 2.328 V, the static current 0.18, 0.013 and 37.4 nA, and the delay 1.69, 1.83 and
  1.78 ns (tt, slow_cold, fast_hot). The former cell's delay on the same bench is 5.37 ns at
  tt, set by its 37 fF capacitors. Runs: `signoff sim benches/blocks.toml trimdrv --corner tt`
  (and slow_cold, fast_hot).
- **Gear stopped with 'timestep too small' on slow supply edges.** In trimdrv_preset,
  trimdrv and vddd_loss the transient stopped where latches or the detector switched on a
  slowly moving VDDD or VPS, with the former cell too (trimdrv at tt, 171 us). A 5 ns step
  limit avoided it at 30 times the run time. Fix: trtol = 0.05 in trimdrv_preset, where 0.1
  still failed 5 of 20 slow_cold samples and 0.05 ran all 60 samples of the three corners,
  and trtol = 0.1 in trimdrv and vddd_loss.
- `>` in an ngspice `let` is output redirection: use `gt`/`lt`.
- A level shifter's VDDD inverters with L = 0.4 um leaked more at fast_hot than minimum L
  (125 nA against 59 nA). Fix: minimum L, W = 0.3 um: 35 nA for all six.
- A reset test with rst_n declared at 0 never gave a falling edge, so the flops stayed X
  until the first clock. Fix: start rst_n at X and drive it to 0.
- Icarus 13 ignores `unique case` and has no unpacked array parameters: plain `case` and a
  module-level array.
- **The logic counted more clock edges than CLK had in the whole-circuit trim.** At tt the
  trim bench gave DONE at 165.51 us where the RTL alone gives 179.5 us for TRIM_EN at
  60 us (14.0 cycles early). With RST_N low from 100 to 102 us and TRIM_EN held high, the
  restarted search ended at code 24 instead of 16 (err_mv = 20.554) after 110 cycles
  instead of 119, and one CMP_CLK pulse lasted 1.3 ns, too short for the latch to resolve.
  Cause: the adc_bridge between the pins and d_cosim had in_low = 0.4 VDDD and in_high =
  0.6 VDDD, and it hands x to the logic at any time step that falls inside that band.
  Verilog counts both 0 to x and x to 1 as a posedge, so an edge sampled inside the band
  clocked the logic twice. The whole circuit's time steps land inside CLK's 5 ns edges
  now and then; the cosim bench's steps fell on the source's corners and hid it. Fix: the
  input bridges of both decks have a single threshold at VDDD / 2 (in_low = in_high), as a
  CMOS input has, so every threshold crossing is exactly one edge. With 1 ns steps, a
  1 MHz clock with 5 ns edges through 1 kOhm gave 80 posedges in 40.2 us through the old
  bridge and 40 through the new one. The trim bench now gives DONE at 179.51 us at tt,
  slow_cold and fast_hot (0.004 cycles after the RTL) with five CMP_CLK pulses of
  0.9995 to 1.000 us, and the restart case ends at code 16 after 119 cycles. Runs:
  `signoff sim signoff/gembar.toml trim` at each corner (at tt also once with the reset
  pulse added to the deck) and `make test` (tests/test_cosim_inputs.py). The trim bench
  prints DONE's offset from the RTL's cycle count and the CMP_CLK pulses (rows
  trim_done_cycles and trim_cmp_clk_*), the cosim bench runs a search restarted by RST_N,
  and the test counts the edges that each deck's bridge passes at the three VDDD levels.

## Start-up

- **Power-up transients stopped with 'timestep too small'** in 3 of 20 samples at tt, at
  about 7.45 us (VDD near 2.45 V), at the preregulator's QD. The circuit neither snaps nor
  oscillates there: rerun with the step held to 5 ns (slow_cold, sample 11, where the same
  stop occurred in the power-up of the trim bench), VPS rises smoothly at about 1.2 V/us
  from 6.6 to 8 us and the loop settles without ringing. The stop is numerical, in the
  npn13G2 (VBIC) model on some step paths. Fix: the power-ups of the command benches hold
  the step under 100 ns, and transients through the codes use the trapezoidal method. With
  the preregulator of this revision, all 20 samples of the start-up bench run at tt: VOUT
  1.1716 to 1.2234 V at the end of the run (untrimmed), settled within 1 % at 60 us in
  every sample. Run: `signoff sim signoff/gembar.toml startup --corner tt --samples 20`.

- **startup and startup_slow held their step to 50 and 100 ns.** With 100 ns and 1 us,
  the start-up figures are the same to the digits printed at the three corners, and
  startup_mc and startup_state_mc the same over 20 samples at tt (1.18401 V at sample 5);
  startup runs 28 s instead of 39 at tt, startup_slow 23 s instead of 100. Runs:
  `signoff sim signoff/gembar.toml startup --corner tt --samples 20`, and startup_slow at
  the three corners.

## Range crossings

doc/crossings.md holds the runs of commit 853b4ab with the core extracted (`make crossings
CROSSING_JOBS=7`). The first two notes below were found on the schematic before the core
was drawn. cmp_swing joined the crossing benches when the comparator's offset search left
its other states to that bench.

- **The supply-rejection deck's operating point failed at ss and -40 C** at two crossings
  (3.6 V with wcs passives, 3.0 V with bcs), where gmin and source stepping both failed and
  the point was not taken from a transient. Fix: psrr starts from the power-up (see the
  buffer's notes); both crossings now give VOUT 1.2032 and 1.1962 V at the operating point
  and db_min 59.6 and 57.5 dB. Run: `make crossings`.
- **The start-up bench stopped with its time step too small when VDDD arrived** at ff, wcs
  passives, 3.6 V and 125 C (at 120.4 us, in the preregulator's QD). Fix: trtol = 1 in
  that deck; the run then settles to 1.2071 V with V_CE at most 0.525 V. Runs:
  `signoff sim benches/crossings.toml startup --corner ff_wcs_hot`, `make crossings`.
- **Margins seen at the crossings, no row missed.** VPS reaches 2.59 V at ss with bcs
  passives and 125 C (VDD - VPS 0.41 V at 3.0 V, against the 0.2 V of headroom_hot_mc under
  mismatch at slow_cold), and the lowest supply rejection is 52.7 dB (db_min, at 150 kHz)
  there, against at least 59.8 dB at the other crossings; every figure of doc/crossings.md
  is within its rows.

## Sign-off time

- **The sign-off took 136 CPU-minutes** (`bash .ci/run` on a clean clone of commit 5614300,
  17 min 46 s on 8 cores), against 100. Per bench, in seconds of wall time summed over its
  runs: drift 2665, trim_mc 2222, startup 932, cmp_offset 634, headroom 569, trim 403,
  model 237, trimdrv_preset 144, startup_slow 103, vddd_loss 86, the loops 146, psrr 42,
  flow 59. Causes: drift's search took its operating points by gmin stepping, one to three
  minutes a sample where Newton missed, and then stepped through all 32 codes in a
  transient; the start-up and trim decks held the time step to 20 and 10 ns over 200 and
  240 us. Fixes: drift's search takes Newton alone and, where it misses, runs the search
  itself in one 73 us transient (a 5-bit successive approximation under d_cosim on an
  ideal comparator; code 14 and 6.2626 ppm/C at slow_cold, as the transient through every
  code gave, in 48.5 s of CPU instead of 246 s); the start-up deck's step limit is 50 ns
  (20 samples at tt and the four corners tried give the same figures to the digits
  printed, in 18 s a run instead of 38) and the trim deck's 50 ns (the same code, error
  and DONE at tt and slow_cold, 68 s instead of 134). A code sweep by transient needs its
  12 us a code: with 8 us, VOUT lagged its settled value by 0.2 mV. With these, commit
  dc73315 took 101.1 CPU-minutes; the command benches' power-ups then ended 40 us after the
  ramp instead of 50 (VOUT within 10 uV of its later value in all 20 slow_cold samples of
  headroom), and commit 6d96e6d took 98.1 CPU-minutes (13 min 1 s on 8 cores). Runs:
  `signoff sim signoff/gembar.toml drift --corner slow_cold`, `bash .ci/run` on clean
  clones of those commits.

- **The sign-off took 166.4 CPU-minutes with the core extracted** (`bash .ci/run` on a
  clean clone of commit b5b6aa0, 22 min 4 s on 8 cores), against 100. Per bench, in
  seconds of wall time summed over its runs: trim_mc 2864, drift 1664, cmp_offset 1399,
  startup 1132, headroom 805, model 393, trim 356, startup_slow 299, trimdrv_preset 278,
  buffer_loop 255, vddd_loss 186, flow 105, psrr 88, core_loop 74. Attempts, each a whole
  `signoff run signoff/gembar.toml -j 7` or CI run: with the first drawn core (121 rppd in
  the core) and the Newton code sweeps falling back to transients in 8 of 20 samples, 214
  CPU-minutes; with the core's 81 rppd, one deck an operating point seeded at each bit's
  state, and the DC decks without capacitors and with KLU, 190.7; with drift and headroom
  in 3 C steps, 166.4. The startup deck of commit 3b0318d, the last before the layout, runs
  alone in 28.7 s on this machine, where that commit's notes give 18 s a run, and this
  commit's in 35.3 s. Not tried yet: each of trim_mc's 33 operating-point decks reloads
  the circuit for HALF (1.68 s a deck, 1.04 s with the parameter set in the deck); drift's
  second power-up; KLU in transients, which gained under 10 % on two decks. The miss
  stands on signoff/pending.

- **Fourth attempt.** Measured on one deck or one run at tt:
  - every operating-point deck set HALF by alterparam and reset, which reloads the circuit:
    1.6 s a deck, 1.0 s with the parameter written in the deck (the same VOUT to the digits
    printed at codes 0, 5, 16 and 31, HALF shorted, and 16 with HALF in);
  - drift powered the macro up a second time at the code found: the trimmed state is now
    solved from the search's power-up, each changed bit seeded from a bit already in that
    state, and checked by the HALF step (0.5 to 2.5 mV); drift at tt 59 s to 36 s, the
    same code and 5.303 ppm/C (5.3077 once the sweep is printed in microvolts instead of
    six digits of volts);
  - trim_mc's tester: its decisions cost about 4 s each in the whole macro while the
    other 21 us cost 6.5 s; 7 bits over 4 mV (31 uV, +-2 mV, 4.3 sigma of the
    comparator) instead of 8 over 8 mV; trim_mc at tt 109 s to 91 s, the same figures;
  - cmp_offset, startup and startup_slow as in the sections above;
  - buffer_loop solved each of its five DC points by gmin stepping (12 s each): with
    nodesets at the typical point on the preregulator's, core's and buffer's nets, none at
    tt, and the same margins at the three corners (80.374, 85.535 and 73.835 deg); at
    slow_cold and fast_hot gmin stepping still runs;
  - result: `bash .ci/run` on a clean clone of commit d05152b took 131.3 CPU-minutes
    (19 min 28 s on 8 cores), SIGNOFF PASS on both configurations with the three faults
    of the macro and the two of the core. Per bench, in seconds of wall time summed over
    its runs (the release run of commit 8092cf3): trim_mc 2444, drift 1174, headroom 874,
    startup 775, model 444, cmp_offset 399, trim 392, trimdrv_preset 297, vddd_loss 195,
    buffer_loop 193, cmp_swing 180, flow 112, psrr 89, core_loop 70, startup_slow 64. The
    20-sample rows at tt (trim_mc, drift_mc, startup_mc, cmp_offset) and at slow_cold
    (headroom) carry most of it, each sample with its own power-up of the whole macro
    (17 to 20 s, most of it in the first 20 us: a power-up that ends at 30 us instead of
    50 us costs 16 s instead of 20);
  - what did not help: a DC sweep through the codes in Gray order (Newton alone missed at
    the first bit flip, at code 16 to 0; with gmin and source stepping the 34 points took
    115 s), the power-up with a 250 ns to 1 us step limit (10 % faster), and trim_mc's
    tester at 1 MHz (the cost is per decision).

- **Fifth attempt.** Every command bench powered the macro up from a VDD ramp to find its
  working point at 27 C: 17 to 20 s a run, in 67 runs of trim_mc, drift and headroom. Now
  `make seeds` (in `make all`) powers the macro up once a corner at 27 C, reset code, HALF
  in (benches/seeds.py, 22 s each), and each run solves its own working point by Newton
  from that seed in about a second, each changed bit seeded from a bit already in its
  state (gembar_run.settled). A point that Newton misses, or one outside 1.1 to 1.3 V,
  falls back to the run's own power-up; none did in 20 samples of trim_mc and drift at tt
  and of headroom at slow_cold, which gave the same figures as the run with power-ups
  (trim_mc worst 1.94 mV, codes 6 to 22; drift_mc worst 20.719 ppm/C; mirror V_SD
  0.3832 V, pass V_SD 0.302 V). trim_mc at tt 91 s to 73 s, drift 39 s to 21 s, headroom
  at slow_cold 34 s to 16 s. The trim deck with a 100 ns step limit was tried and left at
  50 ns: it saved a quarter of its time but its widest CMP_CLK pulse read 1.0065 us
  instead of 1.0015 us, against the row's 1.01 us. Result: `bash .ci/run` on a clean
  clone of commit 8114352 took 96.1 CPU-minutes (15 min 51 s on 8 cores), SIGNOFF PASS on
  both configurations with every fault caught. Its spec table is the release run's of
  commit 8092cf3 but for drift in the fourth digit (5.307 against 5.3077 ppm/C at tt,
  5.7834 against 5.7842 at slow_cold), the trimmed point now being solved from another
  seed.

- **The same commit measured twice.** `bash .ci/run` on clean clones of 8114352 and
  c9caea3 (the same code) took 96.1 and 106.8 CPU-minutes. Summed over the runs, trim_mc
  took 1698 and 1973 s, drift 484 and 566 s, trim 337 and 417 s; trim_mc alone at tt
  takes 73 s, and 81 to 94 s a run when eight run at once. CI now runs at most four at
  once. Also tried: headroom's sweeps in 11 C steps instead of 3 C, since only their ends
  are read; Newton lost the point in 19 of 20 samples at slow_cold and the runs fell to
  gmin stepping (26 CPU-minutes for the 20). Result: `bash .ci/run` on a clean clone of
  commit 82d019b with four runs at once took 95.6 CPU-minutes (27 min 9 s on 8 cores),
  5300 s summed over the runs against 5404 and 6031 s with eight; its values.csv is the
  same as that of 8114352; commit 93b26ed, the same benches refactored, took 94.5
  CPU-minutes (27 min 10 s) with the same values.csv. The margin is small against the
  spread seen between runs of the same code.

- **trim_mc and drift_mc at every corner.** With both rows at the three corners (60
  samples each instead of 20), `bash .ci/run` on a clean clone of commit 9dcac9c took
  156.3 CPU-minutes (42 min 40 s on 8 cores), against 120. Per bench, in seconds of wall
  time summed over its runs: trim_mc 4901 (60 runs), drift 1185 (63), startup 631, trim
  587, trimdrv_preset 283, model 266, headroom 265, vddd_loss 233, cmp_swing 154,
  buffer_loop 139, flow 82; the rest under 65 each. A trim_mc run spent about 27 s in its
  33 operating-point decks, 0.67 s of each loading the circuit and 0.13 s solving it, and
  37 s in the comparator-offset transient, nine tenths of whose 3842 time steps fell in
  the latch's seven decisions (trtol 7 instead of 1 did not change the count). Fixes:
  trim_mc solves code 0, each bit alone and code 31, takes every other code as the bits'
  sum, and solves the codes that the search visits as it visits them (9 to 11 decks a
  run). VOUT follows R4 linearly and each bit puts its own segment into R4, and in the 60
  full sweeps of that run the sum lay within 70 uV of every code; a solved code more than
  0.2 mV off the sum fails the run. The offset transient runs at reltol 1e-3, 16 s instead
  of 37 s. Over the 60 samples err_mv and the code are unchanged, vos_mv moved by one 31
  uV step in 8, and step_min_lsb and step_max_lsb by at most 0.012 LSB (each solved point
  is printed to 10 uV). Tried and not kept: the offset search's 20 us settle cut to 10 us
  and its step limit raised from 50 to 200 ns, which changed neither its time nor its
  code. trim_mc at -j 2, 4 and 8 took 34, 29.5 and 29.5 CPU-seconds a run, so CI keeps
  four runs at once. Result: `bash .ci/run` on a clean clone of commit 77ba6d5 took 100.2
  CPU-minutes (28 min 5 s on 8 cores) with the same values.csv as 9dcac9c; trim_mc 2312 s,
  drift 1097 s. Commit 853b4ab, with the preregulator's RZ changed and the same benches,
  took 108.4 CPU-minutes (30 min 16 s); drift, whose DC decks the change leaves alone,
  took 1214 s against 1097 s, so most of that spread is the machine's. Commit 3441224
  (documents and the crossing list after 853b4ab) took 87.6 CPU-minutes (24 min 39 s) with
  the same values.csv as 853b4ab. Commit 780286e (one helper in trim_mc, the same decks)
  took 114.6 CPU-minutes (32 min 6 s), again with the same values.csv: the runs of these
  benches spread from 87.6 to 114.6 CPU-minutes on this machine, and the margin to 120 is
  small.

## Co-simulation

- **A search under d_cosim found code 0 with no error.** drift's search transient at
  slow_cold gave code 0 (101 ppm/C) in a run folder whose path held a capital letter, and
  code 14 in one that did not. Cause: ngspice lower-cases a .model line, so d_cosim asked
  Icarus for a file that does not exist; it only warns ("Unable to open input file",
  "mismatched XSPICE/co-simulator input counts") and its outputs stay at 0. Fix: the
  command benches name their compiled image relative to the run folder, where ngspice
  runs, and a log with either warning fails the run. The trim and logic decks still name
  $ROOT/build/cosim/gembar_sar.vvp, so a checkout path with a capital letter stops their
  search (DONE never rises and their rows fail). Run: `signoff sim signoff/gembar.toml
  drift --corner slow_cold --out build/explore/drR` before and after the fix.

## Planted faults

Each is a patch in tests/faults/ that the sign-off applies to a copy of the project.

| Fault | Patch | Caught by | Seen |
|---|---|---|---|
| Q11 short of one row of 12 units (emitter ratio 5): the row drawn as dummies and the schematic at 60 units, so LVS still matches | q11_short_group.patch, build `make netlists layout extract` | row trim_tt | trim at tt: code 31, 16.77 mV off 1.2 V; the model's fit at tt gives a0 = 3.694 instead of 4.111 (the ratio ln 5 / ln 6) and VOUT at 25 C 1.1468 V instead of 1.1989 V, the model still within 0.32 mV of the transistors |
| the core's start-up injector MPSU with its gate on VPS, in the schematic and the layout | core_startup_off.patch (signoff/gembar_core.toml) | row core_startup | 2.5 to 36.2 % off the final VBG 50 us after the VPS ramp at the three corners |
| the search's comparator sense inverted | cmp_sense_inverted.patch | row logic_bench | 234 failures in each corner's run of the logic bench |
| one npn unit's emitter via left out | q11_emitter_open.patch (signoff/gembar_core.toml) | lvs | |

Runs: `signoff sim signoff/gembar.toml trim --corner tt` and `signoff sim
signoff/gembar.toml model --corner tt` on a copy with the Q11 patch applied; `signoff run
signoff/gembar_core.toml --only faults` (both core faults caught); `signoff run
signoff/gembar.toml --only faults` with the comparator fault alone.

## Flow

- The router's DRC check run after extraction inside the final step reported 496 markers
  that a fresh OpenROAD run on the same database did not. Fix: the DRC and antenna checks run
  before extraction.
- `set_timing_derate -early 0.95 -late 1.05` in one command fails (STA-0110): two commands.
- A core of 20 20 120 120 snapped under 100 um: die and core on the site and row grid.
