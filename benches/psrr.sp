GEMBAR supply rejection: VDD to VOUT, 10 pF load, comparator off
* The whole macro at transistor level at its operating point (code 10000, HALF in,
* comparator powered down, VDDD present), small-signal AC from VDD. VDD enters through
* 10 Ohm; VDDD and VREFT are quiet. PSRR = -20 log10 |v(VOUT) / v(VDD)|.
* Figures: db_1k, db_10m (the rows), db_100 and db_100k (for the datasheet's curve),
* vout_op_v (the operating point, so that a zero-current solution can't pass unseen).
* The curve goes to psrr_curve.txt in the run folder (for the datasheet's plot).
.include $ROOT/cells/gembar.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vvdd vdds 0 dc {vdd} ac 1
rvdd vdds vdd 10
vvddd vddd 0 {vddd}
vreft vrefts 0 1.2
rreft vrefts vreft 1k
* the logic holding code 10000 with the comparator off
rl4 vddd lc4 100
vl0 lz 0 0
xg vdd vddd 0 vout vreft cmp_out done co4 co3 co2 co1 co0 lc4 lz lz lz lz lz lz lz lz gembar
cload vout 0 10p
* the preregulator's zero-current state is also a DC solution: start the search near the
* working one
.nodeset v(xg.vps)=2.3 v(xg.pxa)=1.25 v(xg.xpre.k)=0
.nodeset v(xg.vbg)=1.04 v(xg.lx)=1.8 v(xg.vbuf)=1.2 v(vout)=1.2 v(xg.fb)=1.04

.control
op
let vop = v(vout)
echo "vout_op_v = $&vop"
ac dec 20 10 100meg
let rej = -db(v(vout)/v(vdd))
meas ac db_100 find rej at=100
meas ac db_1k find rej at=1k
meas ac db_100k find rej at=100k
meas ac db_10m find rej at=10meg
wrdata psrr_curve.txt rej
echo "db_1k = $&db_1k"
echo "db_10m = $&db_10m"
.endc
.end
