GEMBAR core loop: return ratio of the bandgap core's feedback loop, in the analog chain
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vvdd vdds 0 {vdd}
rvdd vdds vdd 10
vvddd vddd 0 {vddd}
xpre vdd 0 vps ibuf icmp pxa pxa gembar_prereg
xcore vps 0 vbg vbuf fb g4 g3 g2 g1 g0 gh lx lg gembar_core
xbuf vps 0 vbg fb vbuf ibuf gembar_buf
xfilt vbuf vout 0 gembar_filt
cload vout 0 10p
* powered-down preamplifier as VOUT's last load
vreft vreft 0 1.2
vlo lo 0 0
xpa vdd vddd 0 vout vreft pap pan lo icmp gembar_preamp
* code 10000, HALF in
vg4 g4 0 0
vgh gh 0 0
rg3 vps g3 1k
rg2 vps g2 1k
rg1 vps g1 1k
rg0 vps g0 1k
* Tian probe between LX and LG
vp lx lg dc 0 ac 1
ip 0 lx dc 0 ac 0
.nodeset v(vps)=2.3 v(pxa)=1.25 v(xpre.k)=0
.nodeset v(vbg)=1.04 v(vout)=1.2 v(fb)=1.04

.control
* no transient operating point: a point that does not converge voids the run
optran 1 1 1 0 10u 0
option gminfactor=3

op
ac dec 20 1 1g
let v1 = v(lx)
let i1 = i(vp)
alter vp acmag=0
alter ip acmag=1
ac dec 20 1 1g
let t = -1/(1 - 1/(2*(ac1.i1*v(lx) - ac1.v1*i(vp)) + ac1.v1 + i(vp)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac gain_db find tdb at=10
meas ac ugf_hz when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let pm = 180 + phu
echo "pm_deg = $&pm"
.endc
.end
