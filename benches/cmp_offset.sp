GEMBAR trim comparator: input-referred offset, latch input swing, off-state current, EN kick
* gembar_preamp + gembar_latch, EN = 1 after 10 us. The outside world:
*   INP = VOUT: 1.2 V source through 50 kOhm and 30 pF (the RC filter and its load)
*   INN = VREFT: tester source through 1 kOhm; held at 0 V from 20 to 30 us (pair fully steered)
*   IBIAS: 2 uA sink standing in for the preregulator's PTAT sink
*   CLK: 1 MHz, 0.5 ns edges through 200 Ohm; first rising edge at 12 us
* Phases: 0-10 us EN = 0 (idd_off); 10-20 us EN rising (kick at INP); 20-30 us VREFT = 0 V
* (vlatch_max_v); 40-240 us INP ramps from -5 mV to +5 mV about INN, 0.05 mV a clock cycle:
* offset_mv = INP - INN at the clock edge where Q first turns to 1; 245 us EN falls (kick_off).
* The kick figures are VOUT's excursion at the EN edges and what is left of it 5, 10 and 15 us later.

.param tr0=40u tr1=240u vrefv=1.2
.options method=gear reltol=1e-4

Vdd   vdd  0 {vdd}
Vddd  vddd 0 {vddd}

* VOUT behind the filter: 1.2 V, then -5 mV, then the ramp to +5 mV
Vout  vsrc 0 PWL(0 {vrefv} 32u {vrefv} 33u {vrefv-5m} {tr0} {vrefv-5m} {tr1} {vrefv+5m} 260u {vrefv+5m})
Rflt  vsrc inp 50k
Cflt  inp 0 30p
* VREFT from the tester
Vrft  vrt 0 PWL(0 {vrefv} 20u {vrefv} 20.1u 0 30u 0 30.1u {vrefv})
Rrft  vrt inn 1k

* IBIAS sink, 2 uA (the preregulator's PTAT sink): constant above 0.2 V, falling to zero at 0 V
* as a real sink does when the preamplifier's switch opens
Bsnk  ibias 0 I=2u*tanh(max(v(ibias),0)/0.05)

* EN and CLK from the logic, VDDD levels, real edges through a source impedance
Ven   ens 0 PWL(0 0 10u 0 10.001u {vddd} 245u {vddd} 245.001u 0)
Ren   ens en 200
Vclk  clks 0 PULSE(0 {vddd} 12u 0.5n 0.5n 499.5n 1u)
Rclk  clks clk 200
Cclk  clk 0 20f

xpre vdd vddd 0 inp inn outp outn en ibias gembar_preamp
xlat vddd 0 outp outn clk q gembar_latch
Cq    q 0 10f

.save v(inp) v(inn) v(outp) v(outn) v(q) v(vddd) i(Vdd) i(Vddd)

.control
tran 2n 260u
* off-state supply current (EN = 0, clock still)
meas tran idd_vdd avg i(Vdd) from=5u to=9u
meas tran idd_vddd avg i(Vddd) from=5u to=9u
let idd_off = -(idd_vdd + idd_vddd) * 1e6
* latch inputs over the whole run, steered phase included
meas tran vmp max v(outp)
meas tran vmn max v(outn)
let vlatch = vmp
if vmn > vmp
  let vlatch = vmn
end
* EN kick at INP (VOUT): reference just before each EN edge
meas tran vin0 find v(inp) at=9.9u
meas tran vinmax1 max v(inp) from=10u to=19.9u
meas tran vinmin1 min v(inp) from=10u to=19.9u
meas tran vin1 find v(inp) at=19.9u
meas tran vin2 find v(inp) at=244.9u
meas tran vinmax2 max v(inp) from=245u to=259.9u
meas tran vinmin2 min v(inp) from=245u to=259.9u
meas tran vin1a find v(inp) at=14.9u
meas tran vin2a find v(inp) at=254.9u
meas tran vin2b find v(inp) at=259.9u
let kon = vinmax1 - vin0
if vin0 - vinmin1 > kon
  let kon = vin0 - vinmin1
end
let koff = vinmax2 - vin2
if vin2 - vinmin2 > koff
  let koff = vin2 - vinmin2
end
* decision: Q low at the start of the ramp, high at its end, first rise in between
meas tran qstart find v(q) at=39.9u
meas tran qend find v(q) at=239.9u
let vhalf = 0.5 * v(vddd)[0]
let tq = -1
meas tran tq when v(q)=vhalf rise=1 from=40u to=240u
echo "idd_off_ua = $&idd_off"
echo "vlatch_max_v = $&vlatch"
let kon_uv = kon * 1e6
let koff_uv = koff * 1e6
* what is left of the kick 5 us and 10 us after each EN edge
let kon5_uv = abs(vin1a - vin0) * 1e6
let kon10_uv = abs(vin1 - vin0) * 1e6
let koff10_uv = abs(vin2a - vin2) * 1e6
let koff15_uv = abs(vin2b - vin2) * 1e6
echo "kick_on_uv = $&kon_uv"
echo "kick_on_5us_uv = $&kon5_uv"
echo "kick_on_10us_uv = $&kon10_uv"
echo "kick_off_uv = $&koff_uv"
echo "kick_off_10us_uv = $&koff10_uv"
echo "kick_off_15us_uv = $&koff15_uv"
if (qstart < vhalf) & (qend > vhalf) & (tq > 0)
  meas tran vqp find v(inp) at=tq
  meas tran vqn find v(inn) at=tq
  let offset = (vqp - vqn) * 1000
  echo "offset_mv = $&offset"
else
  echo "no decision flip inside the +-5 mV ramp: offset_mv not measured"
end
.endc
.end
