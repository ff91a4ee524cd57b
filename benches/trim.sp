GEMBAR trim: the whole macro with its logic, start-up, search at 27 C, power-down
.include $ROOT/cells/gembar.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vtrim=1.2

* clock and search timing
.param tclk=1u tclk0=0.5u t_trim=60u power_cyc=32 settle_cyc=16

* DONE expected from the RTL: two clocks of synchroniser and edge detector, the
* power-up wait and five decisions of SETTLE_CYC + 1 clocks
.param t_done_rtl={tclk0 + 2.5n + (ceil((t_trim - tclk0)/tclk) + 2 + power_cyc + 5*(settle_cyc + 1))*tclk}
.csparam t_done_rtl={t_done_rtl}
.csparam tclk={tclk}

* supplies and pins with source impedance
vvdd vdds 0 pwl(0 0 10u {vdd})
rvdd vdds vdd 10
vvddd vddds 0 pwl(0 0 10u {vddd})
rvddd vddds vddd 10
vreft vrefts 0 {vtrim}
rreft vrefts vreft 1k
creft vreft 0 10p
vclk clks 0 pulse(0 {vddd} {tclk0} 5n 5n {tclk/2 - 5n} {tclk})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 15u 0 15.005u {vddd})
rrst rsts rst_n 1k
vten tens 0 pwl(0 0 {t_trim} 0 {t_trim + 5n} {vddd})
rten tens trim_en 1k
vfuse fuse 0 0
rld fuse load 1k
rci4 fuse ci4 1k
rci3 fuse ci3 1k
rci2 fuse ci2 1k
rci1 fuse ci1 1k
rci0 fuse ci0 1k

xg vdd vddd 0 vout vreft cmp_out done co4 co3 co2 co1 co0
+ l_c4 l_c3 l_c2 l_c1 l_c0 l_hs l_done l_cclk l_cen gembar
cload vout 0 10p

* logic under d_cosim, MSB first
* one input threshold, as on a CMOS input: a band hands x to the logic inside it, and
* Verilog counts 0 to x and x to 1 as two posedges of CLK
.model adc_vddd adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model dac_vddd dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=1n t_fall=1n
.model sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/gembar_sar.vvp"]
aadc [cmp_out ci4 ci3 ci2 ci1 ci0 load trim_en rst_n clk] [dcmp dci4 dci3 dci2 dci1 dci0 dload dtrim drst dclk] adc_vddd
asar [dcmp dci4 dci3 dci2 dci1 dci0 dload dtrim drst dclk] [dc4 dc3 dc2 dc1 dc0 dhs ddone dcclk dcen] sar_cosim
adac [dc4 dc3 dc2 dc1 dc0 dhs ddone dcclk dcen] [l_c4 l_c3 l_c2 l_c1 l_c0 l_hs l_done l_cclk l_cen] dac_vddd

.save v(vout) v(vddd) v(done) v(co4) v(co3) v(co2) v(co1) v(co0) v(xg.pap) v(xg.pan) v(cmp_out)
.save v(xg.cmpclk)

.control
tran 10n 240u 0 50n uic
let vhalf = 0.5 * v(vddd)[length(v(vddd))-1]

* search result 30 us after DONE
meas tran tdone when v(done)=$&vhalf rise=1
let done_us = tdone * 1e6
let done_err_cyc = (tdone - t_done_rtl) / tclk
let tread = tdone + 30u
meas tran vend find v(vout) at=$&tread
let err_mv = 1000 * abs(vend - 1.2)
let code = 0
let w = 16
foreach k 4 3 2 1 0
  meas tran vc find v(co$k) at=$&tread
  if vc gt vhalf
    let code = code + w
  end
  let w = w / 2
end

* latch clock pulses
let cclk_high = v(xg.cmpclk) gt vhalf
let last = length(cclk_high) - 1
let prior = last - 1
let cclk_rise = cclk_high[1,$&last] gt cclk_high[0,$&prior]
let cclk_pulses = mean(cclk_rise) * length(cclk_rise)
let cclk_min_us = 0
let cclk_max_us = 0
let k = 1
while k le cclk_pulses
  meas tran trise when v(xg.cmpclk)=$&vhalf rise=$&k
  meas tran tfall when v(xg.cmpclk)=$&vhalf fall=$&k
  let width_us = (tfall - trise) * 1e6
  if (k eq 1) | (width_us lt cclk_min_us)
    let cclk_min_us = width_us
  end
  if (k eq 1) | (width_us gt cclk_max_us)
    let cclk_max_us = width_us
  end
  let k = k + 1
end

* latch input swing
meas tran lp max v(xg.pap)
meas tran ln max v(xg.pan)
let vlm = max(lp, ln)
echo "err_mv = $&err_mv"
echo "code = $&code"
echo "done_us = $&done_us"
echo "done_err_cyc = $&done_err_cyc"
echo "cclk_pulses = $&cclk_pulses"
echo "cclk_min_us = $&cclk_min_us"
echo "cclk_max_us = $&cclk_max_us"
echo "vout_v = $&vend"
echo "vlatch_max_v = $&vlm"
.endc
.end
