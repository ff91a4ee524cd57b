GEMBAR supply rejection: VDD to VOUT, 10 pF load, comparator off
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

* the preregulator's zero-current state is also a DC solution: start near the working one
.nodeset v(xg.vps)=2.3 v(xg.pxa)=1.25 v(xg.xpre.k)=0
.nodeset v(xg.vbg)=1.04 v(xg.lx)=1.9 v(xg.vbuf)=1.2 v(vout)=1.2 v(xg.fb)=1.04

* buffer nodes: without them gmin stepping at ss and -40 C misses the working point
.nodeset v(xg.xbuf.inf)=1.04 v(xg.xbuf.ri)=1.04 v(xg.xbuf.tail)=0.24 v(xg.xbuf.x1)=0.53
.nodeset v(xg.xbuf.x2)=0.53 v(xg.xbuf.nc)=0.53 v(xg.xbuf.nz)=0.53 v(xg.xbuf.vcn)=1.38
.nodeset v(xg.xbuf.nd)=1.29 v(xg.xbuf.n1)=1.24 v(xg.xbuf.pd)=1.3 v(xg.xbuf.bf)=0.78
.nodeset v(xg.g0)=2.35 v(xg.g1)=2.35 v(xg.g2)=2.35 v(xg.g3)=2.35 v(xg.g4)=0 v(xg.gh)=0

.control
* a failed operating point stops the run instead of falling back to a transient one
optran 1 1 1 0 10u 0
option gminfactor=3

op
let vop = v(vout)
echo "vout_op_v = $&vop"

ac dec 40 10 100meg
let rej = -db(v(vout)/v(vdd))
meas ac db_100 find rej at=100
meas ac db_1k find rej at=1k
meas ac db_100k find rej at=100k
meas ac db_10m find rej at=10meg
wrdata psrr_curve.txt rej
echo "db_1k = $&db_1k"
echo "db_10m = $&db_10m"

* lowest rejection from 10 Hz to 10 MHz
let freq = real(frequency)
let band = (freq ge 10) * (freq le 10e6)
let db_min = vecmin(rej + 1000*(1 - band))
let fmin = vecmax(freq * band * (rej le db_min))
echo "db_min = $&db_min"
echo "fmin_hz = $&fmin"
.endc
.end
