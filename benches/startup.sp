GEMBAR start-up: 10 us VDD ramp with VDDD absent, VDDD arriving later
.include $ROOT/cells/gembar.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vvdd vdds 0 pwl(0 0 10u {vdd})
rvdd vdds vdd 10
vvddd vddds 0 pwl(0 0 120u 0 121u {vddd})
rvddd vddds vddd 10
vreft vrefts 0 0
rreft vrefts vreft 1k
* logic in reset
rl4 vddd lc4 100
vl0 lz 0 0
xg vdd vddd 0 vout vreft cmp_out done co4 co3 co2 co1 co0 lc4 lz lz lz lz lz lz lz lz gembar
cload vout 0 10p

.control
save v(vout) v(vdd) i(vvdd) i(vvddd) v(xg.xcore.c11) v(xg.xcore.e11) v(xg.xcore.c12) v(xg.xcore.e12)
+ v(xg.xpre.ca) v(xg.xpre.vb) v(xg.xpre.eb) v(xg.xpre.qdc)
* gear stopped with its time step too small at the preregulator's QD when VDDD arrived
* (ff, wcs passives, 3.6 V, 125 C); a tighter truncation tolerance carries it
option trtol=1
tran 20n 200u 0 100n uic
meas tran v60 find v(vout) at=60u
meas tran v115 find v(vout) at=115u
meas tran v200 find v(vout) at=200u
let ivdd = -i(vvdd) - i(vvddd)
meas tran iavg avg ivdd from=180u to=200u
let vce1 = v(xg.xcore.c11) - v(xg.xcore.e11)
let vce2 = v(xg.xcore.c12) - v(xg.xcore.e12)
let vce3 = v(xg.xpre.ca)
let vce4 = v(xg.xpre.vb) - v(xg.xpre.eb)
let vce5 = v(xg.xpre.qdc)
meas tran c1 max vce1
meas tran c2 max vce2
meas tran c3 max vce3
meas tran c4 max vce4
meas tran c5 max vce5
let settle = 100*abs(v60 - v115)/v115
let idd = iavg*1e6
let step = 1000*(v200 - v115)
let cmax = max(max(max(c1, c2), max(c3, c4)), c5)
echo "settle_pct = $&settle"
echo "vout_end_v = $&v200"
echo "idd_ua = $&idd"
echo "vout_untrim_v = $&v115"
echo "vddd_step_mv = $&step"
echo "vce_max_v = $&cmax"
.endc
.end
