GEMBAR start-up from a 1 ms VDD ramp with VDDD absent
.include $ROOT/cells/gembar.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vvdd vdds 0 pwl(0 0 1m {vdd})
rvdd vdds vdd 10
vvddd vddds 0 0
rvddd vddds vddd 10
vreft vrefts 0 0
rreft vrefts vreft 1k
* logic in reset
rl4 vddd lc4 100
vl0 lz 0 0
xg vdd vddd 0 vout vreft cmp_out done co4 co3 co2 co1 co0 lc4 lz lz lz lz lz lz lz lz gembar
cload vout 0 10p

.control
save v(vout) v(xg.xcore.c11) v(xg.xcore.e11) v(xg.xcore.c12) v(xg.xcore.e12)
+ v(xg.xpre.ca) v(xg.xpre.vb) v(xg.xpre.eb) v(xg.xpre.qdc)
* gear stopped with its time step too small at the preregulator's QA at slow_cold (480 us);
* a tighter truncation tolerance carries it
option trtol=1
tran 100n 1.1m 0 1u uic
meas tran v1ms find v(vout) at=1.1m
let vce1 = v(xg.xcore.c11) - v(xg.xcore.e11)
let vce2 = v(xg.xcore.c12) - v(xg.xcore.e12)
let vce3 = v(xg.xpre.ca)
let vce4 = v(xg.xpre.vb) - v(xg.xpre.eb)
let vce5 = v(xg.xpre.qdc)
meas tran d1 max vce1
meas tran d2 max vce2
meas tran d3 max vce3
meas tran d4 max vce4
meas tran d5 max vce5
let vcem = max(max(max(d1, d2), max(d3, d4)), d5)
echo "vout_1ms_v = $&v1ms"
echo "vce_max_v = $&vcem"
.endc
.end
