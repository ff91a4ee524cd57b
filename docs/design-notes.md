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

## Preregulator (gembar_prereg)

- **Loop would not compensate with a pole on the error node alone** (40 to 100 pF needed).
  Cause: high gain from the error node to VPS. Fix: 0.73 MOhm degeneration under MNC and a
  zero (RZ in series with CC); phase margin 81 to 92 deg.
- **Start-up released too early.** It sensed the error node through a PMOS gate, which the
  cascode's drain-to-well diode clamps at VPS + 0.6 V. Fix: a start-up on node K (coupling
  cap, I0-copy discharge, follower into the error node) with a static pull-up from VDD.
- **VPS spread 2.08 to 2.47 V over 20 mismatch samples** (sigma 97 mV, benches/prereg.sp,
  20 samples at tt). Cause: VPS follows I0 through the resistor term, and I0 moves 8.8 %
  with the npn's 10 % IS draw at the pair's density ratio of 2. Tried: the pair at a
  current-density ratio of 16 (QA 2 units, QB 8 at a quarter of the current), which gave
  sigma 25 mV; taken back, because the specification sets the loop's pair at emitter ratio 2
  with V_T ln 2 over one resistor. Open: the core and buffer work down to VPS = 2.15 V at
  slow_cold, and the trim absorbs the rest at 27 C (trim_mc met on 20 samples), but the
  spread is wider than the plan's ±0.15 V.
- **Loop probe by editing the netlist at run time.** Fragile on any other netlist. Fix: the
  error node XA and MNC's gate XAG are pins; the top ties them, the loop bench probes them.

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
  trusted silently: the code sweep's steps are printed (trim_mc) and the drift would show it.
- **A false operating point with no error.** In one trim_mc sample the point at code 1
  came out at 1.134 V between neighbours at 1.152 and 1.158 V. Not fixed: the search's path
  did not use it; the bench prints the sweep's smallest and largest step, where it shows.
- **alter before reset.** A code set with `alter` and then a `reset` (to apply a parameter)
  was lost: reset re-reads the sources' values, and the first drift runs at slow_cold and
  fast_hot measured code 16 instead of the code found. Fix: codes are set after every reset,
  and the drift bench checks that its sweep's 27 C point equals the code sweep's.
- **`set temp` does not set the temperature of an operating point after `reset`** (the
  header's .temp stays): `option temp=27`.
- **A DC sweep over the code through a discontinuous behavioural mapping failed** at the
  first code jump. Fix: one operating point a code, with the code lines as plain sources.

## Buffer and filter (gembar_buf, gembar_filt)

- **Systematic offset +0.8 mV.** The mirror's V_SG was 1.54 V against 1.05 V for the second
  stage. Fix: M6's W/L four times the mirror's for four times its current.
- **Phase margin 59 to 62 deg at fast_hot** with a 20 kOhm nulling resistor (a right-half-
  plane zero near 2 to 3 MHz). Fix: 35 kOhm.
- **Offset sigma 0.75 mV** with a 300 um2 pair. Fix: 40u/12u pair, 12u/12u mirror: 0.59 mV
  over 20 samples.
- **Filter 38.01 dB at 10 MHz at fast_hot** (bcs R and C). Fix: R_F 52 kOhm.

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
- **EN kick of 27 mV on VOUT** (the pair's gate charge changing between accumulation and
  weak inversion). Not fixed: VOUT is back within 0.04 mV 10 us after the edge; the search
  waits 32 us after powering the comparator and VOUT is read after DONE. Listed as open.

## Trim logic and drivers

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

## Flow

- The router's DRC check run after extraction inside the final step reported 496 markers
  that a fresh OpenROAD run on the same database did not. Fix: the DRC and antenna checks run
  before extraction.
- `set_timing_derate -early 0.95 -late 1.05` in one command fails (STA-0110): two commands.
- A core of 20 20 120 120 snapped under 100 um: die and core on the site and row grid.
