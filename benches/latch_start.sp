gembar_latch: power-up state with VDDD arriving late
.param tramp=0.1u

* VDD first, then VDDD
Vsup  vsup 0 PWL(0 0 0.5u {vdd})
Rsup  vsup vdd 10
Csup  vdd 0 100p
Vdds  vdds 0 PWL(0 0 1u 0 {1u+tramp} {vddd})
Rdds  vdds vddd 10
Cdds  vddd 0 100p

* powered-down preamplifier ahead of the latch
Ven   en 0 0
Vclk  clk 0 0
Ribs  ibias 0 10meg
Vin   vin 0 1.2
Rinp  vin inp 52k
Rinn  vin inn 1k
xpre  vdd vddd 0 inp inn outp outn en ibias gembar_preamp
* latch EN held high, so that no reset masks its power-up state
xlat  vddd 0 outp outn clk vddd q gembar_latch
Cq    q 0 10f

.save v(q) v(vdds)

.control
* VDDD ramps of 0.1 us, 4 us and 1 ms
tran 0.5n 3.2u uic
meas tran q_fast_v find v(q) at=3.1u
set s_fast = "$&q_fast_v"

alterparam tramp=4u
reset
tran 20n 11u uic
meas tran q_4us_v find v(q) at=10.9u
set s_4us = "$&q_4us_v"

alterparam tramp=1m
reset
tran 5u 2.01m uic
meas tran q_slow_v find v(q) at=2.005m

let q_max_v = max(max($s_fast, $s_4us), q_slow_v)
echo "q_max_v = $&q_max_v"
.endc
.end
