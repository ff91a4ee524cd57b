GEMBAR steps: VOUT after a trim code step and after a 100 mV VDD step, comparator off
.include $ROOT/cells/gembar.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, then a 100 mV VDD step
vvdd vdds 0 pwl(0 0 10u {vdd} 150u {vdd} 150.01u {vdd+0.1})
rvdd vdds vdd 10
vvddd vddds 0 pwl(0 0 10u {vddd})
rvddd vddds vddd 10
vreft vrefts 0 1.2
rreft vrefts vreft 1k

* code 10000, then 11000 at 100 us
rl4 vddd lc4 100
vl3 lc3s 0 pwl(0 0 100u 0 100.001u {vddd})
rl3 lc3s lc3 100
vl0 lz 0 0
xg vdd vddd 0 vout vreft cmp_out done co4 co3 co2 co1 co0 lc4 lc3 lz lz lz lz lz lz lz gembar
cload vout 0 10p

.save v(vout) v(vdd)

.control
* start from power-up (uic) as the trim run does: no operating point to converge
tran 10n 190u uic

* code step
meas tran vc0 avg v(vout) from=95u to=100u
meas tran vc1 avg v(vout) from=146u to=148u
let err = abs(v(vout) - vc1)
meas tran tset when err=50u fall=last from=100u to=148u
meas tran v116 find v(vout) at=116u
let code_residue_16us_uv = 1e6*(v116 - vc1)
let code_step_mv = 1000*(vc1 - vc0)
let code_settle_us = 1e6*(tset - 100u)
meas tran vdrift find v(vout) at=90u
let drift_uv = 1e6*(vc0 - vdrift)
echo "code_step_mv = $&code_step_mv"
echo "code_settle_us = $&code_settle_us"
echo "code_residue_16us_uv = $&code_residue_16us_uv"
echo "predrift_uv = $&drift_uv"

* VDD step
let dv = 1e6*(v(vout) - vc1)
meas tran vdd_step_max_uv max dv from=150u to=190u
meas tran vdd_step_min_uv min dv from=150u to=190u
meas tran vdd_step_end_uv avg dv from=188u to=190u
.endc
.end
