GEMBAR trim drivers: reset code with VDDD absent, on 1 ms VPS ramps

.param vps_top=2.3 vps_low=1.0
* tighter step control: with the default trtol, gear stops with 'timestep too small'
* where latches flip on a slow supply edge
.options trtol=0.05

* VPS ramps around two VDDD pulses, the first with a slow fall
Vps vpss 0 pwl(0 0 1m {vps_top} 1.17m {vps_top} 1.27m {vps_low} 1.32m {vps_low} 2.32m {vps_top})
Rps vpss vps 1k
xwps vps 0 cparasitic c=100f
Vddd vddds 0 pwl(0 0 1m 0 1.01m {vddd} 1.03m {vddd} 1.13m 0 1.15m 0 1.16m {vddd} 1.29m {vddd} 1.30m 0)
Rddd vddds vddd 10

* logic outputs opposite their reset level: 01111, HALF shorted
R4 0 i4 1k
R3 vddd i3 1k
R2 vddd i2 1k
R1 vddd i1 1k
R0 vddd i0 1k
RH vddd ih 1k
xb4 d4 i4 vddd 0 sg13g2_buf_1
xb3 d3 i3 vddd 0 sg13g2_buf_1
xb2 d2 i2 vddd 0 sg13g2_buf_1
xb1 d1 i1 vddd 0 sg13g2_buf_1
xb0 d0 i0 vddd 0 sg13g2_buf_1
xbh dh ih vddd 0 sg13g2_buf_1

xdut vddd vps 0 d4 d3 d2 d1 d0 dh g4 g3 g2 g1 g0 gh gembar_trimdrv

* one switch gate and its wiring per output
xs4 0 g4 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 m=1
xs3 0 g3 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 m=1
xs2 0 g2 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 m=1
xs1 0 g1 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 m=1
xs0 0 g0 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 m=1
xsh 0 gh 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 m=1
xw4 g4 0 cparasitic c=20f
xw3 g3 0 cparasitic c=20f
xw2 g2 0 cparasitic c=20f
xw1 g1 0 cparasitic c=20f
xw0 g0 0 cparasitic c=20f
xwh gh 0 cparasitic c=20f

.save v(vps) v(vddd) v(g4) v(g3) v(g2) v(g1) v(g0) v(gh)

.control
tran 200n 2.32m 0 1u uic

* outputs on the wrong side of VPS/2
let half = 0.5 * v(vps)
let wrong = (v(g4) gt half) + (v(g3) lt half) + (v(g2) lt half) + (v(g1) lt half) + (v(g0) lt half) + (v(gh) gt half)
let anywrong = wrong gt 0

* off the reset level by over 10 % of VPS
let errs = (v(g4) gt 0.1 * v(vps)) + (v(g3) lt 0.9 * v(vps)) + (v(g2) lt 0.9 * v(vps)) + (v(g1) lt 0.9 * v(vps)) + (v(g0) lt 0.9 * v(vps)) + (v(gh) gt 0.1 * v(vps))
meas tran errs1 find errs at=1m
meas tran errs2 find errs at=2.32m

* first ramp
let ramp1 = time le 1m
let wv1 = anywrong * ramp1 * v(vps)
let preset_vps_v = vecmax(wv1)

* opposite code at full and low VPS
let opp = (v(g4) gt 0.9 * v(vps)) * (v(g3) lt 0.1 * v(vps)) * (v(g2) lt 0.1 * v(vps)) * (v(g1) lt 0.1 * v(vps)) * (v(g0) lt 0.1 * v(vps)) * (v(gh) gt 0.9 * v(vps))
meas tran opp_full find opp at=1.03m
meas tran opp_low find opp at=1.29m
let opposite_ok = opp_full * opp_low

* VDDD rise with 01111
let rise = (time ge 1m) * (time le 1.03m)
let follow_vddd_v = vecmax(rise * (wrong lt 6) * v(vddd))

* slow VDDD fall
let fall = (time ge 1.03m) * (time le 1.15m)
let vrel = anywrong * v(vddd) + (1 - anywrong) * 10
let vrel = fall * vrel + (1 - fall) * 10
let release_vddd_v = vecmin(vrel)

* second ramp after VDDD is lost at low VPS
let ramp2 = time ge 1.29m
let wv2 = anywrong * ramp2 * v(vps)
let force_vps_v = vecmax(wv2)

let preset_errors = errs1
let force_errors = errs2
echo "preset_errors = $&preset_errors"
echo "preset_vps_v = $&preset_vps_v"
echo "opposite_ok = $&opposite_ok"
echo "follow_vddd_v = $&follow_vddd_v"
echo "release_vddd_v = $&release_vddd_v"
echo "force_vps_v = $&force_vps_v"
echo "force_errors = $&force_errors"
.endc
.end
