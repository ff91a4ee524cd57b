GEMBAR: cases from the second review of the plan
=================================================

Two cases found by reading the plan and the specification, with no simulation, each
checked against the design as built. Both held for the plan as written.

1. LOAD as a level overwrote a fresh trim
-----------------------------------------

The plan applied CODE_IN "when LOAD is 1 and no search runs". A die that ties LOAD high to
apply its fuses at every power-up has blank fuses (00000) at production trim, so the moment
DONE rose the register would take 00000 again, CODE would read 00000 and VOUT would drop by
about 19 LSB; a trim deck and a logic bench that hold LOAD at 0 would never see it.

As built, gembar_sar applies CODE_IN once, on LOAD's rising edge (synchronised), and ignores
an edge while a search runs; the code then holds until reset, a new LOAD edge or a new
search. The self-checking logic bench (rtl/tb/tb_gembar_sar.sv) holds LOAD at 1 through a
search and checks that CODE stays the code found. Status: fixed.

2. The preamplifier's common mode and its 1.0 V swing limit
-----------------------------------------------------------

With resistive loads to VSS, the plan's balanced output of 0.55 to 0.75 V becomes twice that
when the pair is fully steered (TRIM_EN rising while VREFT is still 0 V, or before VOUT is
up): 1.1 to 1.5 V on the thin-oxide latch's gates with VDDD as low as 1.08 V, against the
plan's own 1.0 V swing and its rule that no lv device sees more than VDDD.

As built, gembar_preamp's tail current times its load is at most 1.0 V (balanced output
about 0.43 V), and the latch is a PMOS-input StrongARM that suits that common mode. The
cmp_offset bench holds VREFT at 0 V with the comparator on and prints the highest latch
input voltage, vlatch_max_v: 0.939 V at tt, 0.988 V at slow_cold, 0.927 V at fast_hot
(schematic, `signoff sim` of the cmp_offset bench at each corner). Status: fixed; the margin
at slow_cold is 12 mV, which includes about 20 mV of the latch's clock kickback.
