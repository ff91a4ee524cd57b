GEMBAR review table
===================

Every finding of the three reviews, with the fix, the run or test that covers it and its
status. Figures are the schematic's (transistors, estimated wire loads) from the runs
named beside them, taken before the core was drawn; "run of record" there means the
``bash .ci/run`` of commit 6d96e6d. Every row that covers a finding is met again in the
release run of commit 8092cf3 with the core extracted, whose tables the README gives.

Review of the plan (DR1 to DR8)
-------------------------------

From "GEMBAR design review of the plan".

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 25 25

   * - #
     - Finding
     - Fix
     - Run or test
     - Status
   * - DR1
     - npn IS mismatch per instance: the untrimmed spread must fit the trim span
     - Q11 = 72 and Q12 = 12 separate unit instances, one IS draw each; QA = 24 and QB = 48
       units in the preregulator; span 31 LSB of about 2.6 mV
     - trim_mc prints untrimmed_mv and at_end for each of its 20 samples (row trim_mc)
     - closed at tt: untrimmed VOUT at code 10000 from -27.6 to +23.3 mV, no sample at code
       0 or 31 (codes 7 to 27), trimmed error at most 1.37 mV (run of record)
   * - DR2
     - the zero-TC base voltage is about 1.04 V, not 1.09 V, so k must come from a
       simulation
     - k = 1 + R5/R6 = 15/13 = 1.1538 from the simulated VBG0
     - core bench at tt: vb0_v = 1.0398 V, k_ideal = 1.154 against k_design 1.1539,
       zero-slope code 15.99 (``signoff sim benches/blocks.toml core --corner tt``); drift
       rows at every corner
     - closed
   * - DR3
     - a weak-inversion load pair gives a non-PTAT offset that trimming turns into slope
     - MP11/MP12 20u/10u (200 um2, moderate inversion)
     - drift_mc (20 samples at tt)
     - W·L is 200 um2, under the plan's 400, because the mirror's headroom at cold allows no
       more; drift_mc is met in the run of record (worst 15.4 ppm/C of 50)
   * - DR4
     - the core's zero-current state
     - the core's own start-up (inverter on VBG, PMOS injector into LX, V_GS = 0 once
       released)
     - rows startup_state (10 us ramp, VDDD absent, every corner), startup_state_mc (20
       samples at tt), startup_slow_state (1 ms ramp); row core_startup of the drawn core,
       and the planted fault tests/faults/core_startup_off.patch (the injector's gate on
       VPS), which core_startup catches
     - closed: VOUT 1.1716 to 1.2234 V untrimmed in all 20 samples at tt
       (``signoff sim signoff/gembar.toml startup --corner tt --samples 20``)
   * - DR5
     - no way back for the trimmed code; VDDD absent gives code 11111
     - CODE_IN and LOAD; gembar_trimdrv forces 10000 with HALF in through a VDDD-absent
       detector
     - rows trimdrv_preset_mc, trimdrv_force_mc (20 samples at fast_hot, 1 ms VPS ramp),
       vddd_loss_drivers and vddd_loss_vout (VDDD lost and restored with VDD up)
     - closed: see R5; vddd_loss_drivers 0 errors at every corner
   * - DR6
     - npn collectors float up while the core is off
     - cascode gates on the core's loop node LX, so V_CE = V_BE
     - rows npn_vce and startup_slow_vce
     - closed: at most 0.654 V at tt (``signoff sim signoff/gembar.toml startup --corner
       tt``), 0.648 V on the 1 ms ramp (``startup_slow``, tt)
   * - DR7
     - preamplifier gain about 13 and a fully steered swing over the latch's VDDD
     - 400 um2 pair; an lv NMOS clamp between the outputs and 2 pF on each; PMOS-input
       StrongARM
     - rows cmp_offset, cmp_offset_bound, cmp_latch_swing
     - closed: see R2 and R4
   * - DR8
     - trim switch resistance makes the weights non-binary
     - each segment, HALF included, in series with an always-on switch equal to its
       shorting switch
     - trim_mc prints step_min_lsb, step_max_lsb and half_lsb of each sample's code steps
       (from each bit's own step)
     - closed: steps 0.868 to 1.039 LSB and HALF 0.529 to 0.546 LSB over 20 samples at tt
       (run of record)

Noted in that review and not counted: a second search without reset clears the lower bits
(the logic bench covers it, rtl/tb/tb_gembar_sar.sv); the 16 us step is more than nine
filter time constants at slow_cold.

Second review of the plan
-------------------------

Two cases found by reading the plan and the specification, each checked against the
design as built.

1. LOAD as a level overwrote a fresh trim. The plan applied CODE_IN "when LOAD is 1 and no
   search runs". A die that ties LOAD high to apply its fuses at every power-up has blank
   fuses (00000) at production trim, so the register would take 00000 again when DONE
   rose. As built, gembar_sar applies CODE_IN once, on LOAD's rising edge (synchronised),
   and ignores an edge while a search runs. The self-checking logic bench
   (rtl/tb/tb_gembar_sar.sv) holds LOAD at 1 through a search and checks that CODE stays
   the code found. Status: fixed.

2. The preamplifier's common mode and its 1.0 V swing limit. With resistive loads to VSS
   the plan's balanced output of 0.55 to 0.75 V becomes twice that when the pair is fully
   steered, up to 1.5 V on the thin-oxide latch's gates with VDDD as low as 1.08 V. As
   built, the steered output is clamped (see R4), and the cmp_swing bench holds VREFT at
   0 V with the comparator on and prints the highest latch input voltage (row
   cmp_latch_swing, at most 1.0 V). Status: fixed.

Review of the landed design (R1 to R11)
---------------------------------------

Each finding was shown by a run of an earlier revision (commit 445b37b; R10 and R11 of
commit 04cea67).

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 22 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Run or test
     - Status
   * - R1
     - The core's mirror ran out of headroom at cold with VPS low: MP12 V_SD 0.325 V at
       -40 C (slow_cold); VOUT at -40 C fell once VPS was under 2.145 V, and a sample with
       VPS 2 sigma low gave at least 67 ppm/C
     - serious
     - preregulator pair of 24 and 48 units (ratio 2) and 32 um2 mirror units: VPS at
       -40 C (slow_cold) 2.329 to 2.419 V, sigma 23.1 mV, mean about 0.2 V above the point
       where VOUT starts to fall
     - rows headroom_cold_mc (mirror V_SD at -40 C, 20 samples at slow_cold, at least
       0.25 V) and headroom_hot_mc (pass device V_SD at 3.0 V and 125 C, at least 0.2 V);
       block bench vps_margin
     - closed: mirror V_SD 0.382 to 0.475 V, pass V_SD 0.302 to 0.472 V
       (``signoff sim signoff/gembar.toml headroom --corner slow_cold --samples 20``);
       VOUT 1 mV low only below VPS = 2.152 V, 0.26 mV low at 2.26 V, four sigma under the
       mean (``signoff sim benches/blocks.toml vps_margin --corner slow_cold``)
   * - R2
     - cmp_offset met on a point estimate: sigma 0.794 mV from 20 samples, one-sided 95 %
       upper bound 1.09 mV
     - serious
     - 400 um2 input pair; the bench's preamplifier biased from the preregulator's ICMP
     - rows cmp_offset and cmp_offset_bound (sigma at most 0.73 mV, 20 samples at tt)
     - closed: sigma 0.460 mV, upper bound 0.630 mV (``signoff sim signoff/gembar.toml
       cmp_offset --corner tt``, offset read on VREFT ramps); 0.436 mV with the offset
       found by an 8-bit search of VREFT (``signoff sim signoff/gembar.toml cmp_offset
       --corner tt --samples 20``)
   * - R3
     - deck benches accepted ngspice's transient operating point: psrr at slow_cold fell
       back in 7 of 20 samples with VOUT 1.040 to 1.115 V; the trim_mc false point at
       code 1
     - medium
     - ``optran 1 1 1 0 10u 0`` in every deck that takes an operating point; the command
       benches fail on a fall-back line in the log and checked their points against the
       sample's own power-up within 0.2 mV; since commit 22ed3fe they solve the working
       point by Newton from the corner's nominal power-up, hold it within 1.1 to 1.3 V and
       power the sample up where it is not
     - tests/test_meas.py (the log scan and the power-up's retry); psrr at slow_cold under 20
       samples; trim_mc under 20 samples at tt
     - closed: psrr ran all 20 samples at slow_cold, VOUT at the operating point 1.1818 to
       1.2206 V (``signoff sim signoff/gembar.toml psrr --corner slow_cold --samples 20``);
       trim_mc's code steps lie within 0.868 to 1.039 LSB in all 20 samples at tt, so no
       point lies off its neighbours (run of record)
   * - R4
     - block benches fed VPS as 2.3 + 0.5 (VDD - 3.3), 2.15 V at slow_cold; latch inputs
       with VREFT at 0 V reached 1.019 to 1.035 V at slow_cold and 27 C
     - medium
     - trimdrv, core and buf benches take VPS from gembar_prereg; preamplifier output clamp
       and 2 pF loads
     - row cmp_latch_swing (at most 1.0 V at every corner)
     - closed: 0.726 / 0.667 / 0.814 V at tt / slow_cold / fast_hot (run of record), at
       most 0.949 V over 20 samples at slow_cold (``signoff sim signoff/gembar.toml
       cmp_offset --corner slow_cold --samples 20``, the bench now named cmp_swing)
   * - R5
     - trim drivers powered up at code 17 with VDDD absent in 2 of 60 samples at fast_hot
       on a 1 ms VPS ramp
     - medium
     - VDDD-absent detector (MPA, MPB, MNA, MPH, MPI, MNI, MPO, MNO) whose output NA forces
       every level shifter to the reset code
     - rows trimdrv_preset_mc and trimdrv_force_mc (20 samples at fast_hot, 1 ms ramp)
     - closed: 0 preset errors, reset code held from VPS = 0.583 V at worst
       (``signoff sim signoff/gembar.toml trimdrv_preset --corner fast_hot --samples 20``)
   * - R6
     - supply rejection valley of 41 to 42 dB between 400 and 630 kHz at every corner; a
       100 mV VDD step at tt gave +257 uV, then -170 uV at 2.2 us
     - medium
     - cause: the Miller capacitor from the buffer's output to the gate of its PMOS output
       device, so above the loop's unity gain VPS ripple drove the output device's current
       into OUT. Fix: cascode (indirect) compensation into the input pair's NMOS cascode,
       an RC on the bias input and an RC of 104 kOhm and 10 pF ahead of the buffer's input
       against the core's own VPS ripple on VBG
     - row psrr_min (db_min from 10 Hz to 10 MHz, at least 50 dB, every corner)
     - closed: 58.9 / 59.9 / 57.3 dB at 335 / 282 / 422 kHz at tt / slow_cold / fast_hot
       (``signoff sim signoff/gembar.toml psrr --corner tt``, and slow_cold, fast_hot)
   * - R7
     - power-up transients at tt under mismatch stopped with 'timestep too small' in 3 of
       20 samples at about 7.45 us
     - low
     - none needed in the circuit: no snap and no oscillation (VPS rises smoothly, 5 ns
       steps); power-ups of the command benches hold the step under 100 ns
     - rows startup_mc and startup_state_mc (10 us ramp, 20 samples at tt)
     - closed: all 20 samples run, settled within 1 % at 60 us (``signoff sim
       signoff/gembar.toml startup --corner tt --samples 20``)
   * - R8
     - VPS sigma 97 mV at tt (2.084 to 2.466 V), outside the plan's 0.15 V
     - medium
     - closed with R1
     - block bench prereg under 20 samples
     - closed: 2.361 to 2.482 V at tt, sigma 29.8 mV (``signoff sim benches/blocks.toml
       prereg --corner tt --samples 20``)
   * - R9
     - the logic counted more clock edges than CLK had: an adc_bridge hands x to the logic
       between in_low and in_high, and Verilog counts 0 to x and x to 1 as two posedges
     - serious
     - every logic input bridge with in_low = in_high = VDDD/2
     - tests/test_cosim_inputs.py (a 1 MHz clock with 5 ns edges and a pin with 1 us edges through each bridge model of the decks: 40 and 5 edges each way in 40.2 us, at VDDD 1.08 to 1.32 V);
       rows trim_done_cycles, trim_cmp_clk_pulses, trim_cmp_clk_narrowest,
       trim_cmp_clk_widest; the logic bench's RST_N restart case (cosim)
     - closed: DONE 119.5 us after TRIM_EN, 0.0038 cycles at most from the RTL's count,
       five CMP_CLK pulses 1 to 1.0015 us wide at every corner (run of record)
   * - R10
     - prereg_pm met on a resistive bench load; the macro's own load gave 39.4 deg at
       fast_hot
     - medium
     - CC 4 pF, RZ 0.36 MOhm; the bench probes the macro
     - row prereg_pm
     - closed: 60.2 deg worst (CI run of 853b4ab)
   * - R11
     - the datasheet let VDDD rise with a code other than 10000 (VPS and VOUT fall); its
       27 C untrimmed row gave -40 and 125 C figures
     - medium
     - RST_N low below 1.08 V; 27 C figures from make seeds
     - datasheet
     - closed
