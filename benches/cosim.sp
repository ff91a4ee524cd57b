GEMBAR trim logic through d_cosim: gembar_sar in Icarus, XSPICE bridges, stdcell drivers
.param vps_dc={2.3 + 0.5*(vdd - 3.3)}
.param lsb=2.7m vreft=1.2 v0={1.2 - 19.4*2.7m}
.options method=gear reltol=1e-4

* clock and search timing
.param tclk=1u tclk0=0.5u power_cyc=32 settle_cyc=16

* a plain search, then one that RST_N interrupts
.param t_trim=6.2u t_trim_off=130u t_trim2=135u t_rst=175u
.param t_read=134u t_read2=304u

* DONE expected from the RTL: two clocks of synchroniser and edge detector, the
* power-up wait and five decisions of SETTLE_CYC + 1 clocks
.param search_cyc={2 + power_cyc + 5*(settle_cyc + 1)}
.param t_done_rtl={tclk0 + 2.5n + (ceil((t_trim - tclk0)/tclk) + search_cyc)*tclk}
.param t_restart_rtl={tclk0 + 2.5n + (ceil((t_rst + 2u - tclk0)/tclk) + search_cyc)*tclk}
.csparam t_done_rtl={t_done_rtl}
.csparam t_restart_rtl={t_restart_rtl}
.csparam tclk={tclk}
.csparam t_read={t_read}
.csparam t_read2={t_read2}

Vddd  vddd 0 {vddd}
Vps   vpss 0 {vps_dc}
Rps   vpss vps 1k

* pins through 1 kOhm, blank fuses
Vclk  clks 0 PULSE(0 {vddd} {tclk0} 5n 5n {tclk/2 - 5n} {tclk})
Rclk  clks clk 1k
Vrst  rsts 0 PWL(0 0 3.2u 0 3.205u {vddd} {t_rst} {vddd} {t_rst + 5n} 0 {t_rst + 2u} 0 {t_rst + 2.005u} {vddd})
Rrst  rsts rst_n 1k
Vten  tens 0 PWL(0 0 {t_trim} 0 {t_trim + 5n} {vddd} {t_trim_off} {vddd} {t_trim_off + 5n} 0 {t_trim2} 0 {t_trim2 + 5n} {vddd})
Rten  tens trim_en 1k
Vfuse fuse 0 0
Rld   fuse load 1k
Rci4  fuse ci4 1k
Rci3  fuse ci3 1k
Rci2  fuse ci2 1k
Rci1  fuse ci1 1k
Rci0  fuse ci0 1k

* stand-in comparator, nearest code 19
Bvout vout 0 V={v0 + lsb*((v(code4)*16 + v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0))/v(vddd) + 0.5*(1 - v(halfs)/v(vddd)))}
Bq    qs 0 V={vddd*0.5*(1 + tanh((v(vout) - vreft)/0.1m))}
Rq    qs cmp 1k
Cq    cmp 0 20f

* logic under d_cosim, MSB first
* one input threshold, as on a CMOS input: a band hands x to the logic inside it, and
* Verilog counts 0 to x and x to 1 as two posedges of CLK
.model adc_vddd adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model dac_vddd dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=1n t_fall=1n
.model sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/gembar_sar.vvp"]
aadc [cmp ci4 ci3 ci2 ci1 ci0 load trim_en rst_n clk] [dcmp dci4 dci3 dci2 dci1 dci0 dload dtrim drst dclk] adc_vddd
asar [dcmp dci4 dci3 dci2 dci1 dci0 dload dtrim drst dclk] [dc4 dc3 dc2 dc1 dc0 dhs ddone dcclk dcen] sar_cosim
adac [dc4 dc3 dc2 dc1 dc0 dhs ddone dcclk dcen] [l_c4 l_c3 l_c2 l_c1 l_c0 l_hs l_done l_cclk l_cen] dac_vddd

xio vddd 0 code4 code3 code2 code1 code0 halfs done cmpclk cmpen
+ l_c4 l_c3 l_c2 l_c1 l_c0 l_hs l_done l_cclk l_cen gembar_logic_io

* level shifters and pin loads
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

.save v(vddd) v(clk) v(trim_en) v(rst_n) v(cmp) v(vout) v(code4) v(code3) v(code2) v(code1) v(code0)
.save v(halfs) v(done) v(cmpclk) v(cmpen) v(gh) v(vps)

.control
* no transient operating point: a point that does not converge voids the run
optran 1 1 1 0 10u 0
option gminfactor=3

tran 5n 305u 0 50n
let vhalf = 0.5 * v(vddd)[0]

* plain search
meas tran tdone when v(done)=$&vhalf rise=1
let done_us = tdone * 1e6
let done_err_cyc = (tdone - t_done_rtl) / tclk
let code_found = 0
let w = 16
foreach k 4 3 2 1 0
  meas tran vc find v(code$k) at=$&t_read
  if vc gt vhalf
    let code_found = code_found + w
  end
  let w = w / 2
end
let code_expected = 19

* search restarted by RST_N
meas tran trestart when v(done)=$&vhalf rise=2
let restart_done_err_cyc = (trestart - t_restart_rtl) / tclk
let code_restart = 0
let w = 16
foreach k 4 3 2 1 0
  meas tran vc find v(code$k) at=$&t_read2
  if vc gt vhalf
    let code_restart = code_restart + w
  end
  let w = w / 2
end

* HALF during and after the search
meas tran ghmax max v(gh) from=40u to=100u
meas tran ghend find v(gh) at=$&t_read
meas tran vpsend find v(vps) at=$&t_read
let gh_ok = (ghmax gt 0.9 * vpsend) & (ghend lt 0.1 * vpsend)

echo "code_found = $&code_found"
echo "code_expected = $&code_expected"
echo "code_restart = $&code_restart"
echo "done_us = $&done_us"
echo "done_err_cyc = $&done_err_cyc"
echo "restart_done_err_cyc = $&restart_done_err_cyc"
echo "gh_ok = $&gh_ok"
.endc
.end
