GEMBAR buffer loop: return ratio of the output buffer's loop with its real load
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vvdd vdds 0 {vdd}
rvdd vdds vdd 10
vvddd vddd 0 {vddd}
xpre vdd 0 vps ibuf icmp pxa pxa gembar_prereg
xcore vps 0 vbg fbt fb g4 g3 g2 g1 g0 gh lx lx gembar_core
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
* Tian probe between the buffer's output and the divider's top
vp vbuf fbt dc 0 ac 1
ip 0 vbuf dc 0 ac 0
* nodesets at the typical point: with fewer, each DC solution took gmin stepping
.nodeset v(vps)=2.39 v(pxa)=1.33 v(ibuf)=0.71 v(lx)=1.82 v(vbg)=1.04 v(fb)=1.04 v(fbt)=1.2
.nodeset v(vbuf)=1.2 v(vout)=1.2
.nodeset v(xpre.ca)=0.6 v(xpre.eb)=0.018 v(xpre.k)=0 v(xpre.ng)=0.72 v(xpre.pa)=2.03
.nodeset v(xpre.pb)=2.03 v(xpre.pd)=1.98 v(xpre.pg)=2.33 v(xpre.pi)=2.03 v(xpre.qdc)=0.65
.nodeset v(xpre.sc)=0.47 v(xpre.vb)=0.6 v(xpre.vcp)=1.06 v(xpre.vgp)=1.47
.nodeset v(xcore.c11)=1.036 v(xcore.c12)=1.042 v(xcore.d11)=1.47 v(xcore.e11)=0.468
.nodeset v(xcore.e12)=0.42 v(xcore.su)=0 v(xcore.sub)=2.39
.nodeset v(xbuf.bf)=0.71 v(xbuf.n1)=1.3 v(xbuf.nc)=0.65 v(xbuf.nd)=1.36 v(xbuf.pd)=1.36
.nodeset v(xbuf.tail)=0.29 v(xbuf.vcn)=1.45 v(xbuf.x1)=0.65 v(xbuf.x2)=0.65

.control
* no transient operating point: a point that does not converge voids the run
optran 1 1 1 0 10u 0
option gminfactor=3

op
* with the 10 pF load
alter cload c=10p
alter vp acmag=1
alter ip acmag=0
ac dec 20 1 1g
alter vp acmag=0
alter ip acmag=1
ac dec 20 1 1g
let t = -1/(1 - 1/(2*(ac1.i(vp)*v(vbuf) - ac1.v(vbuf)*i(vp)) + ac1.v(vbuf) + i(vp)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac gdc find tdb at=10
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let pm = 180 + phu
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "gain_db = $&gdc"

* 10 pF load taken off
alter cload c=1f
alter vp acmag=1
alter ip acmag=0
ac dec 20 1 1g
alter vp acmag=0
alter ip acmag=1
ac dec 20 1 1g
let t = -1/(1 - 1/(2*(ac3.i(vp)*v(vbuf) - ac3.v(vbuf)*i(vp)) + ac3.v(vbuf) + i(vp)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac gdc find tdb at=10
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let pm = 180 + phu
echo "pm_nocl_deg = $&pm"
echo "ugf_nocl_hz = $&ugf"
.endc
.end
