GEMBAR core, buffer and filter on a swept VPS: where VOUT starts to fall
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* the buffer's bias as the preregulator gives it at slow_cold
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vps vpss 0 2.45
rps vpss vps 10
iib vps ibuf 1.42u

xcore vps 0 vbg vbuf fb g4 g3 g2 g1 g0 gh lx lx gembar_core
xbuf vps 0 vbg fb vbuf ibuf gembar_buf
xfilt vbuf vout 0 gembar_filt
cload vout 0 10p

* powered-down preamplifier as VOUT's last load
vreft vreft 0 1.2
vlo lo 0 0
ric icmp 0 10meg
xpa vdd vddd 0 vout vreft pap pan lo icmp gembar_preamp

* code 10000, HALF in
vg4 g4 0 0
vgh gh 0 0
rg3 vps g3 1k
rg2 vps g2 1k
rg1 vps g1 1k
rg0 vps g0 1k
.nodeset v(vbg)=1.04 v(vout)=1.2 v(fb)=1.04 v(lx)=1.9

.control
optran 1 1 1 0 10u 0
option gminfactor=3

* VOUT against its value at VPS = 2.35 V
dc vps 2.45 1.90 -0.005
let vref = v(vout)[20]
let dv = 1000 * (v(vout) - vref)
meas dc vps_01mv find v(vps) when dv=-0.1 fall=1
meas dc vps_1mv find v(vps) when dv=-1 fall=1
meas dc lx_1mv find v(lx) when dv=-1 fall=1
meas dc dv_226 find dv at=2.26
let mirror_vsd_1mv_v = vps_1mv - lx_1mv
echo "vps_drop_01mv_v = $&vps_01mv"
echo "vps_drop_1mv_v = $&vps_1mv"
echo "mirror_vsd_1mv_v = $&mirror_vsd_1mv_v"
echo "dvout_vps_2v26_mv = $&dv_226"
.endc
.end
