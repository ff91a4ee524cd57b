GEMBAR core alone over temperature: the zero-TC base voltage VBG0 and the slope at k
.param code=16
vvdd vdds 0 {vdd}
rvdd vdds vdd 10
xpre vdd 0 vps ibuf icmp xa xa gembar_prereg
xib ibuf ibuf 0 0 sg13_hv_nmos w=8u l=4u ng=1 m=1
xic icmp icmp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
* VPS load of the buffer and drivers
xrl vps 0 0 rppd w=0.5e-6 l=221e-6 m=1 b=0

* switch gates at VPS levels
bg4 g4s 0 v=v(vps)*(1-floor(code/16))
bg3 g3s 0 v=v(vps)*(1-(floor(code/8)-2*floor(code/16)))
bg2 g2s 0 v=v(vps)*(1-(floor(code/4)-2*floor(code/8)))
bg1 g1s 0 v=v(vps)*(1-(floor(code/2)-2*floor(code/4)))
bg0 g0s 0 v=v(vps)*(1-(code-2*floor(code/2)))
rg4 g4s g4 1k
rg3 g3s g3 1k
rg2 g2s g2 1k
rg1 g1s g1 1k
rg0 g0s g0 1k
xc vps 0 vbg fbt fb g4 g3 g2 g1 g0 0 lx lx gembar_core
vfbt fbt 0 1.2
cbg vbg 0 0.2p
.nodeset v(vbg)=1.04 v(lx)=1.8 v(vps)=2.4 v(xa)=1.25 v(xpre.k)=0

.control
optran 0 1 1 0 10u 0
option gminfactor=3

* temperature slope at codes 12 to 20
let kd = 15/13
let n = 9
let slopes = vector(9)
let vbs = vector(9)
let j = 0
while j < n
  let c = 12 + j
  alterparam code = $&c
  reset
  dc temp 26 28 1
  let slopes[j] = (v(vbg)[2] - v(vbg)[0]) / 2
  let vbs[j] = v(vbg)[1]
  let j = j + 1
end

* code of zero slope
let code0 = -1
let vb0 = 0
let j = 0
while j < n - 1
  if slopes[j] le 0
    if slopes[j+1] gt 0
      let f = -slopes[j] / (slopes[j+1] - slopes[j])
      let code0 = 12 + j + f
      let vb0 = vbs[j] + f*(vbs[j+1] - vbs[j])
    end
  end
  let j = j + 1
end
let kid = 1.2 / vb0
let vout0 = kd * vb0
let s16 = slopes[4] * 1e6
let lsb = kd * (vbs[8] - vbs[0]) / 8 * 1000
echo "vb0_v = $&vb0"
echo "k_ideal = $&kid"
echo "k_design = $&kd"
echo "code0 = $&code0"
echo "vout0_v = $&vout0"
echo "slope_uv_c = $&s16"
echo "lsb_mv = $&lsb"
.endc
.end
