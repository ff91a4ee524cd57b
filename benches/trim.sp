GEMBAR trim: the whole macro with its logic, start-up, search at 27 C, power-down
* The whole circuit: every analog block as transistors (cells/gembar.spice), the trim
* logic gembar_sar in Icarus through ngspice's d_cosim (built by `make cosim`), its
* outputs through the kit's standard cells (inside the top), its comparator input read
* from the latch's output. The outside world, each through a real source impedance:
*   VDD 0 -> {vdd} in 10 us through 10 Ohm; VDDD 0 -> {vddd} in 10 us through 10 Ohm
*   VREFT: the tester's 1.2 V through 1 kOhm with 10 pF of cable
*   CLK 1 MHz, 5 ns edges, through 1 kOhm; RST_N released at 15 us; TRIM_EN rising at 60 us
*   LOAD at 0 and CODE_IN 00000 (blank fuses)
* VOUT carries 10 pF. The search runs 32 us + 5 x 16 us and more; VOUT is read 30 us after
* DONE, with the comparator powered down and HALF back in.
* Figures: err_mv = |VOUT - 1.2 V| in mV (after trim), code (the code found), done_us,
* vout_v, vlatch_max_v (the highest latch input voltage over the run).
.include $ROOT/cells/gembar.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vtrim=1.2

vvdd vdds 0 pwl(0 0 10u {vdd})
rvdd vdds vdd 10
vvddd vddds 0 pwl(0 0 10u {vddd})
rvddd vddds vddd 10
vreft vrefts 0 {vtrim}
rreft vrefts vreft 1k
creft vreft 0 10p
vclk clks 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 15u 0 15.005u {vddd})
rrst rsts rst_n 1k
vten tens 0 pwl(0 0 60u 0 60.005u {vddd})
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

* the logic: one input vector, one output vector, MSB first
.model adc_vddd adc_bridge in_low={0.4*vddd} in_high={0.6*vddd}
.model dac_vddd dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=1n t_fall=1n
.model sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/gembar_sar.vvp"]
aadc [cmp_out ci4 ci3 ci2 ci1 ci0 load trim_en rst_n clk] [dcmp dci4 dci3 dci2 dci1 dci0 dload dtrim drst dclk] adc_vddd
asar [dcmp dci4 dci3 dci2 dci1 dci0 dload dtrim drst dclk] [dc4 dc3 dc2 dc1 dc0 dhs ddone dcclk dcen] sar_cosim
adac [dc4 dc3 dc2 dc1 dc0 dhs ddone dcclk dcen] [l_c4 l_c3 l_c2 l_c1 l_c0 l_hs l_done l_cclk l_cen] dac_vddd

.save v(vout) v(vddd) v(done) v(co4) v(co3) v(co2) v(co1) v(co0) v(xg.pap) v(xg.pan) v(cmp_out)

.control
tran 10n 240u uic
let vhalf = 0.5 * v(vddd)[length(v(vddd))-1]
meas tran tdone when v(done)=$&vhalf rise=1
let done_us = tdone * 1e6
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
meas tran lp max v(xg.pap)
meas tran ln max v(xg.pan)
let vlm = max(lp, ln)
echo "err_mv = $&err_mv"
echo "code = $&code"
echo "done_us = $&done_us"
echo "vout_v = $&vend"
echo "vlatch_max_v = $&vlm"
.endc
.end
