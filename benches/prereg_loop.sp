gembar_prereg: VPS regulator loop gain, return-ratio probe (Middlebrook, both injections)

Vsup vsup 0 dc {vdd}
Rsrc vsup vdd 10
xdut vdd 0 vps ibuf icmp xa xag gembar_prereg
* Middlebrook probe between XA and XAG, which the macro ties together
Vi xa xag dc 0 ac 0
Ii 0 xag dc 0 ac 0
* loads as in the macro
XRL vps 0 0 rppd w=0.5e-6 l=221e-6 m=1 b=0
XCL vps 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XMB ibuf ibuf 0 0 sg13_hv_nmos w=8u l=4u ng=1 m=1
XMP icmp icmp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
* noopiter starts with gmin stepping: a Newton step from all nodes at 0 V can give NaN in
* the npn13G2 thermal node; no nodeset, as the cell has one DC solution with VDD up
.option method=gear reltol=1e-4 noopiter
.control
* no transient operating point: a point that does not converge voids the run
optran 1 1 1 0 10u 0
option gminfactor=3

op
let vps_v = v(vps)
set s_vps_probe = "$&vps_v"

* voltage injection
alter Vi acmag=1
ac dec 20 0.01 1g
let tv = -v(xa)/v(xag)
set s_tvplot = $curplot

* current injection into XAG
alter Vi acmag=0
alter Ii acmag=1
ac dec 20 0.01 1g
let tvv = {$s_tvplot}.tv
let ti = -i(vi)/(1 + i(vi))
* one crossing only: the PTAT pair closes no loop of its own, only through VPS
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac ph_ugf find tph when tdb=0 fall=1
meas ac ph_dc find tph at=0.01
meas ac g_dc find tdb at=0.01
meas ac g_1k find tdb at=1e3
let pm_deg = 180 + ph_ugf - ph_dc
let ugf_hz = ugf
let gain_db = g_dc
let gain_1k_db = g_1k
let vps_v = $s_vps_probe
* figures only at the working point
if vps_v < 1.5
  echo "probed circuit not at its working point: no figures"
  quit 1
end
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "gain_db = $&gain_db"
echo "gain_1k_db = $&gain_1k_db"
echo "vps_probe_v = $&vps_v"
.endc
.end
