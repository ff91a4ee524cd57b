GEMBAR trim-switch level shifters: VDDD-absent state, static current, delay
* gembar_trimdrv with its inputs from kit standard cells (sg13g2_buf_1 on VDDD) and each
* output loaded by one trim switch gate (hv NMOS 20/0.5 um) and 10 fF of wiring.
* The outside world: VPS from a source through 1 kOhm at the preregulator's level for the
* corner's VDD, 2.3 V + 0.5 * (VDD - 3.3 V) (2.15 / 2.3 / 2.45 V); VDDD from {vddd}; the logic
* pattern from ideal sources at VDDD levels, 1 ns edges, through 1 kOhm into the cells.
* Phases:
*   0-10 us   VPS ramps 0 -> {vps_dc}, VDDD = 0 (absent)
*   20-22 us  VDDD ramps 0 -> {vddd}; inputs hold the reset code 10000, DH = 0
*   30 us     D = 11111, DH = 1      50 us  D = 00000, DH = 0      70 us  D = 11111, DH = 1
* Figures:
*   vddd_absent_ok  1 if, with VDDD = 0, G4 and GH stay below 10 % of VPS over 0-19.9 us
*                   and G3..G0 are above 90 % of VPS at 10 us and 19.9 us; else 0
*   vddd_late_ok    1 if the same reset levels hold from 20 us to 29.9 us, after VDDD arrives
*   idd_static_na   largest of VPS + VDDD supply current, averaged over the last 5 us of each
*                   held state (reset code; 11111/DH 1; 00000/DH 0), gembar_trimdrv alone;
*                   the components follow, and idrv_cells_na is the six driver cells' own
*   delay_ns        worst delay from D crossing VDDD/2 to G crossing VPS/2, all switching edges

.param vdd=3.3 vddd=1.2
.param vps_dc={2.3+0.5*(vdd-3.3)}
.options method=gear reltol=1e-4

Vps   vpss 0 PWL(0 0 10u {vps_dc})
Rps   vpss vps 1k
Vddd  vddd 0 PWL(0 0 20u 0 22u {vddd})
* the standard cells of the logic have a supply source of their own, so that the figures
* hold the level shifters' current alone
Vdrv  vdrv 0 PWL(0 0 20u 0 22u {vddd})

* logic pattern (1 = high), then VDDD levels through 1 kOhm into the standard cells
Vp4   p4 0 PWL(0 1 50u 1 50.001u 0 70u 0 70.001u 1)
Vp0   p0 0 PWL(0 0 30u 0 30.001u 1 50u 1 50.001u 0 70u 0 70.001u 1)
Bi4   i4s 0 V=v(p4)*v(vdrv)
Bi0   i0s 0 V=v(p0)*v(vdrv)
Ri4   i4s i4 1k
Ri3   i0s i3 1k
Ri2   i0s i2 1k
Ri1   i0s i1 1k
Ri0   i0s i0 1k
RiH   i0s ih 1k
xb4 d4 i4 vdrv 0 sg13g2_buf_1
xb3 d3 i3 vdrv 0 sg13g2_buf_1
xb2 d2 i2 vdrv 0 sg13g2_buf_1
xb1 d1 i1 vdrv 0 sg13g2_buf_1
xb0 d0 i0 vdrv 0 sg13g2_buf_1
xbh dh ih vdrv 0 sg13g2_buf_1

xdut vddd vps 0 d4 d3 d2 d1 d0 dh g4 g3 g2 g1 g0 gh gembar_trimdrv

* loads: one trim switch gate and its wiring each
xs4 0 g4 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 m=1
xs3 0 g3 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 m=1
xs2 0 g2 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 m=1
xs1 0 g1 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 m=1
xs0 0 g0 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 m=1
xsh 0 gh 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 m=1
xw4 g4 0 cparasitic c=10f
xw3 g3 0 cparasitic c=10f
xw2 g2 0 cparasitic c=10f
xw1 g1 0 cparasitic c=10f
xw0 g0 0 cparasitic c=10f
xwh gh 0 cparasitic c=10f

.save v(vps) v(vddd) v(d4) v(d3) v(d2) v(d1) v(d0) v(dh) v(g4) v(g3) v(g2) v(g1) v(g0) v(gh) i(Vps) i(Vddd) i(Vdrv)

.control
tran 1n 90u 0 20n

* ---- VDDD absent: reset levels while VPS ramps and after -------------------------
meas tran vpsend find v(vps) at=19.9u
let vlo = 0.1 * vpsend
meas tran g4max max v(g4) from=0 to=19.9u
meas tran ghmax max v(gh) from=0 to=19.9u
let ok = (g4max lt vlo) & (ghmax lt vlo)
foreach t 10u 19.9u
  meas tran vpst find v(vps) at=$t
  foreach g g3 g2 g1 g0
    meas tran vgt find v($g) at=$t
    let ok = ok & (vgt gt 0.9 * vpst)
  end
end
let vddd_absent_ok = ok
echo "vddd_absent_ok = $&vddd_absent_ok"

* ---- VDDD arriving later with the reset code ----------------------------------------
meas tran g4max2 max v(g4) from=20u to=29.9u
meas tran ghmax2 max v(gh) from=20u to=29.9u
let ok = (g4max2 lt vlo) & (ghmax2 lt vlo)
meas tran vpst2 min v(vps) from=20u to=29.9u
foreach g g3 g2 g1 g0
  meas tran vgmin min v($g) from=20u to=29.9u
  let ok = ok & (vgmin gt 0.9 * vpst2)
end
let vddd_late_ok = ok
echo "vddd_late_ok = $&vddd_late_ok"

* ---- static current in each held state -----------------------------------------------
meas tran ips_r avg i(Vps) from=25u to=29.9u
meas tran idd_r avg i(Vddd) from=25u to=29.9u
meas tran ips_1 avg i(Vps) from=45u to=49.9u
meas tran idd_1 avg i(Vddd) from=45u to=49.9u
meas tran ips_0 avg i(Vps) from=65u to=69.9u
meas tran idd_0 avg i(Vddd) from=65u to=69.9u
let i_r = -(ips_r + idd_r) * 1e9
let i_1 = -(ips_1 + idd_1) * 1e9
let i_0 = -(ips_0 + idd_0) * 1e9
let imax = i_r
if i_1 gt imax
  let imax = i_1
end
if i_0 gt imax
  let imax = i_0
end
let idd_static_na = imax
let ivps_reset_na = -ips_r * 1e9
let ivps_ones_na = -ips_1 * 1e9
let ivps_zeros_na = -ips_0 * 1e9
let ivddd_ones_na = -idd_1 * 1e9
let ivddd_zeros_na = -idd_0 * 1e9
meas tran idrv_1 avg i(Vdrv) from=45u to=49.9u
let idrv_cells_na = -idrv_1 * 1e9
echo "idd_static_na = $&idd_static_na"
echo "ivps_reset_na = $&ivps_reset_na"
echo "ivps_ones_na = $&ivps_ones_na"
echo "ivps_zeros_na = $&ivps_zeros_na"
echo "ivddd_ones_na = $&ivddd_ones_na"
echo "ivddd_zeros_na = $&ivddd_zeros_na"
echo "idrv_cells_na = $&idrv_cells_na"

* ---- delay: every switching edge of every output --------------------------------------
let vdh = 0.5 * v(vddd)[length(v(vddd)) - 1]
let vph = 0.5 * v(vps)[length(v(vps)) - 1]
let dmax = 0
foreach k 3 2 1 0 h
  foreach t 29.9u 49.9u 69.9u
    meas tran dl trig v(d$k) val=$&vdh td=$t cross=1 targ v(g$k) val=$&vph td=$t cross=1
    if dl gt dmax
      let dmax = dl
    end
  end
end
foreach t 49.9u 69.9u
  meas tran dl trig v(d4) val=$&vdh td=$t cross=1 targ v(g4) val=$&vph td=$t cross=1
  if dl gt dmax
    let dmax = dl
  end
end
let delay_ns = dmax * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end
