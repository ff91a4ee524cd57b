GEMBAR core alone: 10 us ramp of VPS, reset code 10000 with HALF in
* VPS as regulated at this supply
.param vsupply = {vdd}
.param vps = {2.15 + 0.25*(vsupply - 3.0)/0.6}
vvps vpss 0 pwl(0 0 10u {vps})
rvps vpss vps 100
cvps vps 0 5p

* code 10000, HALF in
rg4 g4 0 1k
rg3 vps g3 1k
rg2 vps g2 1k
rg1 vps g1 1k
rg0 vps g0 1k
rgh gh 0 1k
xc vps 0 vbg fbt fb g4 g3 g2 g1 g0 gh lx lx gembar_core
* buffer stand-in at FBT and FB
vfbt fbts 0 pwl(0 0 10u 1.2)
rfbt fbts fbt 1k
cfb fb 0 0.3p
cbg vbg 0 0.2p

.control
option trtol=1
tran 20n 150u 0 50n uic
meas tran v12 find v(vbg) at=12u
meas tran v60 find v(vbg) at=60u
meas tran v150 find v(vbg) at=150u
meas tran lx150 find v(lx) at=150u
let settle = 100*abs(v60 - v150)/v150
echo "settle_pct = $&settle"
echo "vbg_12us_v = $&v12"
echo "vbg_end_v = $&v150"
echo "lx_end_v = $&lx150"
.endc
.end
