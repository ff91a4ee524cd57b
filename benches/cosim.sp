GEMBAR trim logic through d_cosim: gembar_sar in Icarus, XSPICE bridges, stdcell drivers
* The whole digital path of the trim at transistor level where it meets the analog:
*   pins (analog) -> adc_bridge -> d_cosim (gembar_sar_cosim in Icarus, built by make cosim)
*   -> dac_bridge (ideal, 1 ns edges) -> gembar_logic_io (sg13g2_buf_1 on VDDD) -> analog
*   outputs, the code and HALF lines loaded by gembar_trimdrv on VPS and its six switch gates.
* The outside world: VDDD from {vddd}; VPS through 1 kOhm at 2.3 V + 0.5 * (VDD - 3.3 V);
* clock 1 MHz, 5 ns edges, through 1 kOhm; rst_n released at 3.2 us; trim_en rising at 6.2 us; load and code_in at 0
* (blank fuses). The comparator stands in as a behavioural expression of the driven code
* lines: VOUT = V0 + 2.7 mV * (code + 0.5 * !half_short), Q = VDDD when VOUT > VREFT = 1.2 V,
* through 1 kOhm and 20 fF. V0 = VREFT - 19.4 LSB, so the nearest code is 19 (10011).
* Figures: code_found (read from the driven code lines at 149 us), code_expected, done_us
* (done crossing VDDD/2), gh_ok (1 if GH went to VPS during the search and back to 0 after).

.param vdd=3.3 vddd=1.2
.param vps_dc={2.3+0.5*(vdd-3.3)}
.param lsb=2.7m vreft=1.2 v0={1.2 - 19.4*2.7m}
.options method=gear reltol=1e-4

Vddd  vddd 0 {vddd}
Vps   vpss 0 {vps_dc}
Rps   vpss vps 1k

* pins from the outside world, VDDD levels through 1 kOhm
Vclk  clks 0 PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
Rclk  clks clk 1k
Vrst  rsts 0 PWL(0 0 3.2u 0 3.205u {vddd})
Rrst  rsts rst_n 1k
Vten  tens 0 PWL(0 0 6.2u 0 6.205u {vddd})
Rten  tens trim_en 1k
Vfuse fuse 0 0
Rld   fuse load 1k
Rci4  fuse ci4 1k
Rci3  fuse ci3 1k
Rci2  fuse ci2 1k
Rci1  fuse ci1 1k
Rci0  fuse ci0 1k

* stand-in comparator: the model of VOUT from the driven code lines, and Q
Bvout vout 0 V={v0 + lsb*((v(code4)*16 + v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0))/v(vddd) + 0.5*(1 - v(halfs)/v(vddd)))}
Bq    qs 0 V={vddd*0.5*(1 + tanh((v(vout) - vreft)/0.1m))}
Rq    qs cmp 1k
Cq    cmp 0 20f

* logic: one input vector, one output vector (din[9..0], dout[8..0], MSB first)
.model adc_vddd adc_bridge in_low={0.4*vddd} in_high={0.6*vddd}
.model dac_vddd dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=1n t_fall=1n
.model sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/gembar_sar.vvp"]
aadc [cmp ci4 ci3 ci2 ci1 ci0 load trim_en rst_n clk] [dcmp dci4 dci3 dci2 dci1 dci0 dload dtrim drst dclk] adc_vddd
asar [dcmp dci4 dci3 dci2 dci1 dci0 dload dtrim drst dclk] [dc4 dc3 dc2 dc1 dc0 dhs ddone dcclk dcen] sar_cosim
adac [dc4 dc3 dc2 dc1 dc0 dhs ddone dcclk dcen] [l_c4 l_c3 l_c2 l_c1 l_c0 l_hs l_done l_cclk l_cen] dac_vddd

xio vddd 0 code4 code3 code2 code1 code0 halfs done cmpclk cmpen
+ l_c4 l_c3 l_c2 l_c1 l_c0 l_hs l_done l_cclk l_cen gembar_logic_io

* loads: the level shifters and their switch gates; the comparator's clock and enable inputs
xtd vddd vps 0 code4 code3 code2 code1 code0 halfs g4 g3 g2 g1 g0 gh gembar_trimdrv
xs4 0 g4 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 m=1
xs3 0 g3 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 m=1
xs2 0 g2 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 m=1
xs1 0 g1 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 m=1
xs0 0 g0 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 m=1
xsh 0 gh 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 m=1
xwc cmpclk 0 cparasitic c=5f
xwe cmpen 0 cparasitic c=5f
xwd done 0 cparasitic c=5f

.save v(vddd) v(clk) v(trim_en) v(cmp) v(vout) v(code4) v(code3) v(code2) v(code1) v(code0) v(halfs) v(done) v(cmpclk) v(cmpen) v(gh) v(vps)

.control
tran 5n 150u 0 50n
let vhalf = 0.5 * v(vddd)[0]
meas tran tdone when v(done)=$&vhalf rise=1
let done_us = tdone * 1e6
let code_found = 0
let w = 16
foreach k 4 3 2 1 0
  meas tran vc find v(code$k) at=149u
  if vc gt vhalf
    let code_found = code_found + w
  end
  let w = w / 2
end
let code_expected = 19
meas tran ghmax max v(gh) from=40u to=100u
meas tran ghend find v(gh) at=149u
meas tran vpsend find v(vps) at=149u
let gh_ok = (ghmax gt 0.9 * vpsend) & (ghend lt 0.1 * vpsend)
echo "code_found = $&code_found"
echo "code_expected = $&code_expected"
echo "done_us = $&done_us"
echo "gh_ok = $&gh_ok"
.endc
.end
