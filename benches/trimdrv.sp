GEMBAR trim drivers on the preregulator's VPS: VDDD absent, lost and back, static current, delay

* tighter step control: with the default trtol, gear can stop with 'timestep too small'
* where latches flip on a slow supply edge
.options trtol=0.1

* supplies
Vvdd vdds 0 pwl(0 0 10u {vdd})
Rvdd vdds vdd 10
Vddd vddds 0 pwl(0 0 60u 0 62u {vddd} 150u {vddd} 152u 0 170u 0 172u {vddd})
Rddd vddds vddd 10

* the logic's cells and the preamplifier's enable inverter on a supply of their own, so
* that i(Vddd) is the drivers' current alone
Vdrv vdrvs 0 pwl(0 0 60u 0 62u {vddd} 150u {vddd} 152u 0 170u 0 172u {vddd})
Rdrv vdrvs vdrv 10

* VPS as in the macro
xpre vdd 0 vps ibuf icmp pxa pxa gembar_prereg
xcore vps 0 vbg vbuf fb g4 g3 g2 g1 g0 gh lx lx gembar_core
xbuf vps 0 vbg fb vbuf ibuf gembar_buf
xfilt vbuf vout 0 gembar_filt
cload vout 0 10p
Vreft vrefts 0 0
Rreft vrefts vreft 1k
Ren 0 cmpen 1k
xpa vdd vdrv 0 vout vreft pap pan cmpen icmp gembar_preamp
xw1 vps 0 cparasitic c=100f
xw2 vbg 0 cparasitic c=30f
xw3 vbuf 0 cparasitic c=30f
xw4 fb 0 cparasitic c=20f
xw5 vout 0 cparasitic c=50f
xw6 ibuf 0 cparasitic c=20f
xw7 icmp 0 cparasitic c=30f
xw8 g4 0 cparasitic c=20f
xw9 g3 0 cparasitic c=20f
xw10 g2 0 cparasitic c=20f
xw11 g1 0 cparasitic c=20f
xw12 g0 0 cparasitic c=20f
xw13 gh 0 cparasitic c=20f

* code every 20 us from 80 us: 11111, 00000, 11111, 01111, HALF with bit 0
Vp4 p4 0 pwl(0 1 100u 1 100.001u 0 120u 0 120.001u 1 140u 1 140.001u 0 160u 0 160.001u 1)
Vp0 p0 0 pwl(0 0 80u 0 80.001u 1 100u 1 100.001u 0 120u 0 120.001u 1 160u 1 160.001u 0)
Bi4 i4s 0 V=v(p4)*v(vdrv)
Bi0 i0s 0 V=v(p0)*v(vdrv)
Ri4 i4s i4 1k
Ri3 i0s i3 1k
Ri2 i0s i2 1k
Ri1 i0s i1 1k
Ri0 i0s i0 1k
RiH i0s ih 1k
xb4 d4 i4 vdrv 0 sg13g2_buf_1
xb3 d3 i3 vdrv 0 sg13g2_buf_1
xb2 d2 i2 vdrv 0 sg13g2_buf_1
xb1 d1 i1 vdrv 0 sg13g2_buf_1
xb0 d0 i0 vdrv 0 sg13g2_buf_1
xbh dh ih vdrv 0 sg13g2_buf_1

* drivers, VPS current through Vmps
Vmps vps vpsd 0
xdut vddd vpsd 0 d4 d3 d2 d1 d0 dh g4 g3 g2 g1 g0 gh gembar_trimdrv

.save v(vps) v(vddd) v(vdd) v(d4) v(d3) v(d2) v(d1) v(d0) v(dh) v(g4) v(g3) v(g2) v(g1) v(g0) v(gh) i(Vmps) i(Vddd) i(Vdrv)

.control
tran 2n 190u 0 20n uic

meas tran vps_v avg v(vps) from=50u to=59.9u

* reset levels in each window
compose starts values 30e-6 62.5e-6 155e-6 175e-6
compose stops values 59.9e-6 79.9e-6 169.9e-6 189.9e-6
compose okw values 0 0 0 0
let i = 0
repeat 4
  let ta = starts[i]
  let tb = stops[i]
  meas tran vpsmin min v(vps) from=$&ta to=$&tb
  let ok = 1
  foreach g g4 gh
    meas tran gmax max v($g) from=$&ta to=$&tb
    let ok = ok * (gmax lt 0.1 * vpsmin)
  end
  foreach g g3 g2 g1 g0
    meas tran gmin min v($g) from=$&ta to=$&tb
    let ok = ok * (gmin gt 0.9 * vpsmin)
  end
  let okw[i] = ok
  let i = i + 1
end
meas tran g4rise max v(g4) from=0 to=30u
meas tran ghrise max v(gh) from=0 to=30u
let vddd_absent_ok = okw[0] * (g4rise lt 0.1 * vps_v) * (ghrise lt 0.1 * vps_v)
let vddd_late_ok = okw[1]
let vddd_lost_ok = okw[2]
let vddd_back_ok = okw[3]
echo "vddd_absent_ok = $&vddd_absent_ok"
echo "vddd_late_ok = $&vddd_late_ok"
echo "vddd_lost_ok = $&vddd_lost_ok"
echo "vddd_back_ok = $&vddd_back_ok"

* code held before VDDD is lost
meas tran g4opp find v(g4) at=149.9u
meas tran g0opp find v(g0) at=149.9u
meas tran ghopp find v(gh) at=149.9u
let opposite_ok = (g4opp gt 0.9 * vps_v) * (g0opp lt 0.1 * vps_v) * (ghopp gt 0.9 * vps_v)
echo "opposite_ok = $&opposite_ok"

* static current, VPS and VDDD
let istatic = i(Vmps) - i(Vddd)
compose starts values 75e-6 95e-6 115e-6 145e-6
let imax = 0
let i = 0
repeat 4
  let ta = starts[i]
  let tb = ta + 4.9u
  meas tran iavg avg istatic from=$&ta to=$&tb
  if iavg gt imax
    let imax = iavg
  end
  let i = i + 1
end
let idd_static_na = imax * 1e9
echo "idd_static_na = $&idd_static_na"
meas tran ivps_r avg i(Vmps) from=75u to=79.9u
meas tran ivddd_r avg i(Vddd) from=75u to=79.9u
let ivps_reset_na = ivps_r * 1e9
let ivddd_reset_na = -ivddd_r * 1e9
echo "ivps_reset_na = $&ivps_reset_na"
echo "ivddd_reset_na = $&ivddd_reset_na"

* VPS current with VDDD absent; peak through loss and return against that of writing
* 00000, which charges the same gates
meas tran ivps_a avg i(Vmps) from=160u to=169.9u
let ivps_absent_na = ivps_a * 1e9
echo "ivps_absent_na = $&ivps_absent_na"
meas tran ipk max i(Vmps) from=150u to=190u
meas tran ipc max i(Vmps) from=99.9u to=110u
let ivps_peak_loss_ua = ipk * 1e6
let ivps_peak_code_ua = ipc * 1e6
echo "ivps_peak_loss_ua = $&ivps_peak_loss_ua"
echo "ivps_peak_code_ua = $&ivps_peak_code_ua"

* delay, D at VDDD/2 to G at VPS/2
let vdh = 0.5 * v(vddd)[length(v(vddd)) - 1]
let vph = 0.5 * vps_v
let dmax = 0
foreach k 3 2 1 0 h
  foreach t 79.9u 99.9u 119.9u
    meas tran dl trig v(d$k) val=$&vdh td=$t cross=1 targ v(g$k) val=$&vph td=$t cross=1
    if dl gt dmax
      let dmax = dl
    end
  end
end
foreach t 99.9u 119.9u
  meas tran dl trig v(d4) val=$&vdh td=$t cross=1 targ v(g4) val=$&vph td=$t cross=1
  if dl gt dmax
    let dmax = dl
  end
end
let delay_ns = dmax * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end
