GEMBAR trim comparator: latch input swing, off-state current, EN kick, latch power-up state, offset on ramps
.param vrefv=1.2

* supplies with the die's decoupling
Vsup  vsup 0 PWL(0 0 10u {vdd})
Rsup  vsup vdd 10
Csup  vdd 0 100p
Vdds  vdds 0 PWL(0 0 40u 0 44u {vddd})
Rdds  vdds vddd 10
Cdds  vddd 0 100p

* preregulator and its macro loads
xpr   vdd 0 vps ibuf icmp pxa pxa gembar_prereg
XRL   vps 0 0 rppd w=0.5e-6 l=221e-6 m=1 b=0
XCL   vps 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XMBF  ibuf ibuf 0 0 sg13_hv_nmos w=8u l=4u ng=1 m=1

* VOUT behind the filter, VREFT from the tester
* the control section appends the fine ramp to this PWL after the coarse ramp
Vout  vsrc 0 PWL(0 {vrefv} 81u {vrefv} 81.1u {vrefv-5m} 92u {vrefv-5m} 112u {vrefv+5m})
Rflt  vsrc inp 52k
Cflt  inp 0 30p
Vrft  vrt 0 PWL(0 {vrefv} 75u {vrefv} 75.1u 0 81u 0 81.1u {vrefv})
Rrft  vrt inn 1k

* EN and CLK on VDDD
Ven   ens 0 PWL(0 0 60u 0 60.001u {vddd} 150u {vddd} 150.001u 0)
Ren   ens en 200
* 1 MHz bursts written out: with a PULSE source the transient stopped now and then at
* a clock edge with its time step too small
Vclk  clks 0 PWL(
+ 0 0 76u 0 76.0005u {vddd} 76.5u {vddd} 76.5005u 0 77u 0 77.0005u {vddd} 77.5u {vddd}
+ 77.5005u 0 78u 0 78.0005u {vddd} 78.5u {vddd} 78.5005u 0 79u 0 79.0005u {vddd} 79.5u {vddd}
+ 79.5005u 0 80u 0 80.0005u {vddd} 80.5u {vddd} 80.5005u 0 90u 0 90.0005u {vddd} 90.5u {vddd}
+ 90.5005u 0 91u 0 91.0005u {vddd} 91.5u {vddd} 91.5005u 0 92u 0 92.0005u {vddd} 92.5u {vddd}
+ 92.5005u 0 93u 0 93.0005u {vddd} 93.5u {vddd} 93.5005u 0 94u 0 94.0005u {vddd} 94.5u {vddd}
+ 94.5005u 0 95u 0 95.0005u {vddd} 95.5u {vddd} 95.5005u 0 96u 0 96.0005u {vddd} 96.5u {vddd}
+ 96.5005u 0 97u 0 97.0005u {vddd} 97.5u {vddd} 97.5005u 0 98u 0 98.0005u {vddd} 98.5u {vddd}
+ 98.5005u 0 99u 0 99.0005u {vddd} 99.5u {vddd} 99.5005u 0 100u 0 100.0005u {vddd} 100.5u {vddd}
+ 100.5005u 0 101u 0 101.0005u {vddd} 101.5u {vddd} 101.5005u 0 102u 0 102.0005u {vddd} 102.5u {vddd}
+ 102.5005u 0 103u 0 103.0005u {vddd} 103.5u {vddd} 103.5005u 0 104u 0 104.0005u {vddd} 104.5u {vddd}
+ 104.5005u 0 105u 0 105.0005u {vddd} 105.5u {vddd} 105.5005u 0 106u 0 106.0005u {vddd} 106.5u {vddd}
+ 106.5005u 0 107u 0 107.0005u {vddd} 107.5u {vddd} 107.5005u 0 108u 0 108.0005u {vddd} 108.5u {vddd}
+ 108.5005u 0 109u 0 109.0005u {vddd} 109.5u {vddd} 109.5005u 0 110u 0 110.0005u {vddd} 110.5u {vddd}
+ 110.5005u 0 111u 0 111.0005u {vddd} 111.5u {vddd} 111.5005u 0 112u 0 112.0005u {vddd} 112.5u {vddd}
+ 112.5005u 0 113u 0 113.0005u {vddd} 113.5u {vddd} 113.5005u 0 114u 0 114.0005u {vddd} 114.5u {vddd}
+ 114.5005u 0 115u 0 115.0005u {vddd} 115.5u {vddd} 115.5005u 0 116u 0 116.0005u {vddd} 116.5u {vddd}
+ 116.5005u 0 117u 0 117.0005u {vddd} 117.5u {vddd} 117.5005u 0 118u 0 118.0005u {vddd} 118.5u {vddd}
+ 118.5005u 0 119u 0 119.0005u {vddd} 119.5u {vddd} 119.5005u 0 120u 0 120.0005u {vddd} 120.5u {vddd}
+ 120.5005u 0 121u 0 121.0005u {vddd} 121.5u {vddd} 121.5005u 0 122u 0 122.0005u {vddd} 122.5u {vddd}
+ 122.5005u 0 123u 0 123.0005u {vddd} 123.5u {vddd} 123.5005u 0 124u 0 124.0005u {vddd} 124.5u {vddd}
+ 124.5005u 0 125u 0 125.0005u {vddd} 125.5u {vddd} 125.5005u 0 126u 0 126.0005u {vddd} 126.5u {vddd}
+ 126.5005u 0 127u 0 127.0005u {vddd} 127.5u {vddd} 127.5005u 0 128u 0 128.0005u {vddd} 128.5u {vddd}
+ 128.5005u 0 129u 0 129.0005u {vddd} 129.5u {vddd} 129.5005u 0 130u 0 130.0005u {vddd} 130.5u {vddd}
+ 130.5005u 0 131u 0 131.0005u {vddd} 131.5u {vddd} 131.5005u 0 132u 0 132.0005u {vddd} 132.5u {vddd}
+ 132.5005u 0 133u 0 133.0005u {vddd} 133.5u {vddd} 133.5005u 0 134u 0 134.0005u {vddd} 134.5u {vddd}
+ 134.5005u 0 135u 0 135.0005u {vddd} 135.5u {vddd} 135.5005u 0 136u 0 136.0005u {vddd} 136.5u {vddd}
+ 136.5005u 0 137u 0 137.0005u {vddd} 137.5u {vddd} 137.5005u 0 138u 0 138.0005u {vddd} 138.5u {vddd}
+ 138.5005u 0 139u 0 139.0005u {vddd} 139.5u {vddd} 139.5005u 0 140u 0 140.0005u {vddd} 140.5u {vddd}
+ 140.5005u 0 141u 0 141.0005u {vddd} 141.5u {vddd} 141.5005u 0 142u 0 142.0005u {vddd} 142.5u {vddd}
+ 142.5005u 0 143u 0 143.0005u {vddd} 143.5u {vddd} 143.5005u 0 144u 0 144.0005u {vddd} 144.5u {vddd}
+ 144.5005u 0 145u 0 145.0005u {vddd} 145.5u {vddd} 145.5005u 0)
Rclk  clks clk 200
Cclk  clk 0 20f

* comparator with supply ammeters
Vpa   vdd vddpa 0
Vla   vddd vdddc 0
xpre  vddpa vdddc 0 inp inn outp outn en icmp gembar_preamp
* latch EN held high, so that q_powerup_v is the latch's own power-up state
xlat  vdddc 0 outp outn clk vdddc q gembar_latch
Cq    q 0 10f

.save v(inp) v(inn) v(vsrc) v(vrt) v(vdds) v(outp) v(outn) v(q) i(Vpa) i(Vla)

.control
* coarse crossing at 0.5 mV a clock
stop when time > 112.5u
tran 100n 165u 0 100n uic
let vddd_v = v(vdds)[length(v(vdds))-1]
let vhalf = 0.5 * vddd_v
meas tran vref0 find v(vrt) at=1u
meas tran qlow1 find v(q) at=91.9u
let tq1 = -1
meas tran tq1 when v(q)=vhalf rise=1 from=92u to=112.5u
* read INP 20 ns ahead of the deciding edge: the latch's kickback moves it at the edge
let te1 = floor(tq1 * 1e6) * 1e-6 - 20e-9
meas tran xp1 find v(inp) at=te1
meas tran xn1 find v(inn) at=te1
let coarse_mv = (xp1 - xn1) * 1000
if qlow1 > vhalf
  echo "latch not low ahead of the coarse ramp"
end

* fine ramp around the coarse crossing at 0.05 mV a clock
let lo = vref0 + xp1 - xn1 - 0.8m
let hi = lo + 1.2m
set s_lo = "$&lo"
set s_hi = "$&hi"
set s_v0 = "$&vref0"
let vlow = vref0 - 5m
let vhigh = vref0 + 5m
set s_vlow = "$&vlow"
set s_vhigh = "$&vhigh"
alter @vout[pwl] = [ 0 $s_v0 81u $s_v0 81.1u $s_vlow 92u $s_vlow 112u $s_vhigh 113u $s_vhigh 113.1u $s_lo 121u $s_lo 145u $s_hi ]
delete all
resume

* supply currents
let ion = (i(Vpa) + i(Vla)) * 1e6
meas tran inovddd avg ion from=35u to=40u
meas tran ioff avg ion from=55u to=60u
meas tran ionavg avg ion from=70u to=75u
meas tran qup find v(q) at=59.9u
echo "idd_novddd_ua = $&inovddd"
echo "idd_off_ua = $&ioff"
echo "idd_on_ua = $&ionavg"
echo "q_powerup_v = $&qup"

* EN kick on VOUT
let kick = v(inp) - v(vsrc)
meas tran kon_hi max kick from=60u to=75u
meas tran kon_lo min kick from=60u to=75u
meas tran kon5 find kick at=65u
meas tran kon10 find kick at=70u
meas tran kon15 find kick at=75u
meas tran koff_hi max kick from=150u to=165u
meas tran koff_lo min kick from=150u to=165u
meas tran koff5 find kick at=155u
meas tran koff10 find kick at=160u
meas tran koff15 find kick at=165u
let kick_on_uv = max(abs(kon_hi), abs(kon_lo)) * 1e6
let kick_on_5us_uv = abs(kon5) * 1e6
let kick_on_10us_uv = abs(kon10) * 1e6
let kick_on_15us_uv = abs(kon15) * 1e6
let kick_off_uv = max(abs(koff_hi), abs(koff_lo)) * 1e6
let kick_off_5us_uv = abs(koff5) * 1e6
let kick_off_10us_uv = abs(koff10) * 1e6
let kick_off_15us_uv = abs(koff15) * 1e6
echo "kick_on_uv = $&kick_on_uv"
echo "kick_on_5us_uv = $&kick_on_5us_uv"
echo "kick_on_10us_uv = $&kick_on_10us_uv"
echo "kick_on_15us_uv = $&kick_on_15us_uv"
echo "kick_off_uv = $&kick_off_uv"
echo "kick_off_5us_uv = $&kick_off_5us_uv"
echo "kick_off_10us_uv = $&kick_off_10us_uv"
echo "kick_off_15us_uv = $&kick_off_15us_uv"

* latch input swing
meas tran vst_p max v(outp) from=75u to=81u
meas tran vst_n max v(outn) from=75u to=81u
meas tran vall_p max v(outp)
meas tran vall_n max v(outn)
let vlatch_steered_v = max(vst_p, vst_n)
let vlatch_max_v = max(vall_p, vall_n)
echo "vlatch_steered_v = $&vlatch_steered_v"
echo "vlatch_max_v = $&vlatch_max_v"

* offset and clock kick
echo "coarse_mv = $&coarse_mv"
meas tran qlow2 find v(q) at=120.9u
meas tran qend2 find v(q) at=145.4u
let tq2 = -1
meas tran tq2 when v(q)=vhalf rise=1 from=121u to=145.5u
if (qlow2 < vhalf) & (qend2 > vhalf) & (tq2 > 0)
  let te2 = floor(tq2 * 1e6) * 1e-6 - 20e-9
  meas tran xp2 find v(inp) at=te2
  meas tran xn2 find v(inn) at=te2
  let offset_mv = (xp2 - xn2) * 1000
  echo "offset_mv = $&offset_mv"
  let tk = te2 + 80e-9
  meas tran xk find v(inp) at=tk
  let kick_clk_uv = abs(xk - xp2) * 1e6
  echo "kick_clk_uv = $&kick_clk_uv"
else
  echo "no decision flip inside the fine ramp: offset_mv not measured"
end
.endc
.end
