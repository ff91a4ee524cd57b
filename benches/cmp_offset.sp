GEMBAR trim comparator: input-referred offset by a successive approximation of VREFT
.param vrefv=1.2 span=8m

* supplies with the die's decoupling
Vsup  vsup 0 PWL(0 0 10u {vdd})
Rsup  vsup vdd 10
Csup  vdd 0 100p
Vdds  vdds 0 PWL(0 0 12u 0 14u {vddd})
Rdds  vdds vddd 10
Cdds  vddd 0 100p

* preregulator and its macro loads
xpr   vdd 0 vps ibuf icmp pxa pxa gembar_prereg
XRL   vps 0 0 rppd w=0.5e-6 l=221e-6 m=1 b=0
XCL   vps 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XMBF  ibuf ibuf 0 0 sg13_hv_nmos w=8u l=4u ng=1 m=1

* VOUT behind the filter, VREFT from the tester
Vout  vsrc 0 {vrefv}
Rflt  vsrc inp 52k
Cflt  inp 0 30p
Bvrt  vrt 0 V={vrefv} - {span}/2 + {span}/256*(128*v(a7) + 64*v(a6) + 32*v(a5) + 16*v(a4) + 8*v(a3) + 4*v(a2) + 2*v(a1) + v(a0))
Rrft  vrt inn 1k

* EN 16 us ahead of the first decision: its kick on VOUT is 110 uV after 10 us and
* 5 uV after 15 us
Ven   ens 0 PWL(0 0 16u 0 16.001u {vddd})
Ren   ens en 200
* eight 1 MHz clocks written out: with a PULSE source the transient stopped now and
* then at a clock edge with its time step too small
Vclk  clks 0 PWL(
+ 0 0 32u 0 32.0005u {vddd} 32.5u {vddd} 32.5005u 0 33u 0
+ 33.0005u {vddd} 33.5u {vddd} 33.5005u 0 34u 0 34.0005u {vddd} 34.5u {vddd}
+ 34.5005u 0 35u 0 35.0005u {vddd} 35.5u {vddd} 35.5005u 0 36u 0
+ 36.0005u {vddd} 36.5u {vddd} 36.5005u 0 37u 0 37.0005u {vddd} 37.5u {vddd}
+ 37.5005u 0 38u 0 38.0005u {vddd} 38.5u {vddd} 38.5005u 0 39u 0
+ 39.0005u {vddd} 39.5u {vddd} 39.5005u 0)
Rclk  clks clk 200
Cclk  clk 0 20f

* tester search under d_cosim
.model adc_tester adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model dac_tester dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n
.model sar_tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/offset_sar8.vvp"]
Vsmp  sample 0 PULSE(0 {vddd} 32.7u 1n 1n 0.5u 1u)
atin  [q sample] [dq dsample] adc_tester
atst  [dq dsample] [b7 b6 b5 b4 b3 b2 b1 b0] sar_tester
atout [b7 b6 b5 b4 b3 b2 b1 b0] [a7 a6 a5 a4 a3 a2 a1 a0] dac_tester

* comparator
xpre  vdd vddd 0 inp inn outp outn en icmp gembar_preamp
xlat  vddd 0 outp outn clk vddd q gembar_latch
Cq    q 0 10f

.save v(inp) v(inn) v(q) v(vddd)

.control
tran 100n 40u 0 100n uic
let vhalf = 0.5*v(vddd)[length(v(vddd)) - 1]
let vd = v(inp) - v(inn)

* read the input 20 ns ahead of each clock edge: the latch's kickback moves INP at
* the edge
let below = -1
let above = 1
let k = 0
while k < 8
  let te = 32e-6 + k*1e-6 - 20e-9
  let tr = te + 0.69e-6
  meas tran xd find vd at=te
  meas tran xq find v(q) at=tr
  if xq > vhalf
    if xd < above
      let above = xd
    end
  else
    if xd > below
      let below = xd
    end
  end
  let k = k + 1
end

* trip between the brackets
if (below > -1) & (above < 1) & (above > below)
  let offset_mv = 500*(below + above)
  let bracket_uv = 1e6*(above - below)
  echo "offset_mv = $&offset_mv"
  echo "bracket_uv = $&bracket_uv"
else
  echo "no bracket of the trip in the search: offset_mv not measured"
end
.endc
.end
