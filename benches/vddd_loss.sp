GEMBAR VDDD lost and restored with VDD up: trim drivers, latch, VOUT, supply currents
.include $ROOT/cells/gembar.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, VDDD lost and restored
vvdd vdds 0 pwl(0 0 10u {vdd})
rvdd vdds vdd 10
vvddd vddds 0 pwl(0 0 10u {vddd} 110u {vddd} 112u 0 170u 0 171u {vddd})
rvddd vddds vddd 10
vreft vrefts 0 1.1
rreft vrefts vreft 1k
creft vreft 0 10p
cload vout 0 10p
* tighter step control: with the default trtol, gear stops with 'timestep too small'
* where latches flip on a slow supply edge
.options trtol=0.1

* logic outputs following VDDD: 01011 from 60 us, one decision at 85 us, reset from
* 140 us
vc4 pc4 0 pwl(0 1 60u 1 60.005u 0 140u 0 140.005u 1)
vc3 pc3 0 pwl(0 0 60u 0 60.005u 1 140u 1 140.005u 0)
vc1 pc1 0 pwl(0 0 60u 0 60.005u 1 140u 1 140.005u 0)
vcen pen 0 pwl(0 0 70u 0 70.005u 1 140u 1 140.005u 0)
vcclk pclk 0 pwl(0 0 85u 0 85.005u 1 86u 1 86.005u 0)
vcdone pdone 0 pwl(0 0 60u 0 60.005u 1 140u 1 140.005u 0)
bl4 ls4 0 v=v(pc4)*v(vddd)
bl3 ls3 0 v=v(pc3)*v(vddd)
bl1 ls1 0 v=v(pc1)*v(vddd)
blen lsen 0 v=v(pen)*v(vddd)
blclk lsclk 0 v=v(pclk)*v(vddd)
bldone lsdone 0 v=v(pdone)*v(vddd)
rl4 ls4 l_c4 1k
rl3 ls3 l_c3 1k
rl2 0 l_c2 1k
rl1 ls1 l_c1 1k
rl0 ls1 l_c0 1k
rlh 0 l_hs 1k
rlen lsen l_cen 1k
rlclk lsclk l_cclk 1k
rldone lsdone l_done 1k

xg vdd vddd 0 vout vreft cmp_out done co4 co3 co2 co1 co0
+ l_c4 l_c3 l_c2 l_c1 l_c0 l_hs l_done l_cclk l_cen gembar

.save v(vout) v(vdd) v(vddd) v(cmp_out) v(xg.vps) v(xg.g4) v(xg.g3) v(xg.g2) v(xg.g1) v(xg.g0) v(xg.gh)
+ v(xg.xla.qi) v(xg.xla.qbi) i(vvdd) i(vvddd)

.control
tran 20n 230u 0 100n uic

* code shown by the trim drivers
let half = 0.5 * v(xg.vps)
let code = 16 * (v(xg.g4) lt half) + 8 * (v(xg.g3) lt half) + 4 * (v(xg.g2) lt half) + 2 * (v(xg.g1) lt half) + (v(xg.g0) lt half)
let halfin = v(xg.gh) lt half

* outputs off their reset level
let vp = v(xg.vps)
let errs = (v(xg.g4) gt 0.1 * vp) + (v(xg.g3) lt 0.9 * vp) + (v(xg.g2) lt 0.9 * vp) + (v(xg.g1) lt 0.9 * vp) + (v(xg.g0) lt 0.9 * vp) + (v(xg.gh) gt 0.1 * vp)

meas tran c1 find code at=105u
meas tran c2 find code at=160u
meas tran c3 find code at=225u
meas tran h3 find halfin at=225u
meas tran errs_absent max errs from=130u to=170u
meas tran errs_return max errs from=175u to=230u
let drv_reset_errors = errs_absent + errs_return

* latch before the loss and after the return
meas tran qa find v(cmp_out) at=105u
meas tran qb max v(cmp_out) from=180u to=230u
meas tran qi_r avg v(xg.xla.qi) from=220u to=230u
meas tran qbi_r avg v(xg.xla.qbi) from=220u to=230u
let latch_split_v = qbi_r - qi_r

* VOUT changes against the reset value, so that the 7 digits of meas resolve them
meas tran vout_reset_v avg v(vout) from=50u to=59.9u
let dvo = 1000 * (v(vout) - vout_reset_v)
meas tran dtrim avg dvo from=100u to=109.9u
meas tran dabs avg dvo from=155u to=169.9u
meas tran dret avg dvo from=215u to=229.9u
let trim_step_mv = dtrim
let dvout_absent_mv = abs(dabs)
let dvout_return_mv = abs(dret)

* supply currents, settled and peak
let ivdd = -i(vvdd)
let ivddd = -i(vvddd)
meas tran ir avg ivdd from=50u to=59.9u
meas tran ia avg ivdd from=100u to=109.9u
meas tran ib avg ivdd from=155u to=169.9u
meas tran ic avg ivdd from=215u to=229.9u
meas tran ipk max ivdd from=110u to=230u
meas tran ja avg ivddd from=100u to=109.9u
meas tran jb avg ivddd from=155u to=169.9u
meas tran jc avg ivddd from=215u to=229.9u
meas tran jpk max ivddd from=110u to=230u
meas tran jmin min ivddd from=110u to=230u
let ivdd_reset_ua = ir * 1e6
let ivdd_before_ua = ia * 1e6
let ivdd_absent_ua = ib * 1e6
let ivdd_after_ua = ic * 1e6
let ivdd_peak_ua = ipk * 1e6
let ivddd_before_ua = ja * 1e6
let ivddd_absent_ua = jb * 1e6
let ivddd_after_ua = jc * 1e6
let ivddd_peak_ua = jpk * 1e6
let ivddd_back_ua = -jmin * 1e6
let ivdd_spike_ua = ivdd_peak_ua - ivdd_after_ua

* VDD current in 1 us windows: the gate charge when the code flips is a spike of a few
* ns, a crowbar or a runaway loop a lasting surge
let iwin = vector(476)
let k = 0
while k < 476
  let ta = 110u + k * 0.25u
  let tb = ta + 1u
  meas tran iw avg ivdd from=$&ta to=$&tb
  let iwin[k] = iw
  let k = k + 1
end
* the first 8 windows against the current before the loss, the rest against that after
* the return
let surge_fall = vecmax(iwin[0,7]) * 1e6 - ivdd_before_ua
let surge_rest = vecmax(iwin[8,475]) * 1e6 - ivdd_after_ua
let ivdd_surge_ua = (surge_fall + surge_rest + abs(surge_fall - surge_rest)) / 2

echo "code_trim = $&c1"
echo "code_absent = $&c2"
echo "code_return = $&c3"
echo "half_return = $&h3"
echo "drv_reset_errors = $&drv_reset_errors"
echo "latch_q_before_v = $&qa"
echo "latch_q_return_v = $&qb"
echo "latch_split_v = $&latch_split_v"
echo "trim_step_mv = $&trim_step_mv"
echo "dvout_absent_mv = $&dvout_absent_mv"
echo "dvout_return_mv = $&dvout_return_mv"
echo "ivdd_reset_ua = $&ivdd_reset_ua"
echo "ivdd_before_ua = $&ivdd_before_ua"
echo "ivdd_absent_ua = $&ivdd_absent_ua"
echo "ivdd_after_ua = $&ivdd_after_ua"
echo "ivdd_peak_ua = $&ivdd_peak_ua"
echo "ivdd_spike_ua = $&ivdd_spike_ua"
echo "ivdd_surge_ua = $&ivdd_surge_ua"
echo "ivddd_before_ua = $&ivddd_before_ua"
echo "ivddd_absent_ua = $&ivddd_absent_ua"
echo "ivddd_after_ua = $&ivddd_after_ua"
echo "ivddd_peak_ua = $&ivddd_peak_ua"
echo "ivddd_back_ua = $&ivddd_back_ua"
.endc
.end
