gembar_prereg: operating point, supply rejection and start-up

* supply, ramped later by the control section
Vsup vsup 0 dc {vdd} ac 0 pwl(0 {vdd} 1 {vdd})
Rsrc vsup vdd 10
xdut vdd 0 vps ibuf icmp xa xa gembar_prereg
VL vps vl 0
XRL vl 0 0 rppd w=0.5e-6 l=221e-6 m=1 b=0
XCL vps 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
VIB ibuf ibm 0
XMB ibm ibm 0 0 sg13_hv_nmos w=8u l=4u ng=1 m=1
VIC icp icsw 0
Rsw icsw icmp 1
Roff icmp 0 1e9
XMP icp icp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
* replica of R2, sized as in the cell
Iref 0 rr 1u
XRref rr 0 0 rppd w=1e-6 l=35.3e-6 m=1 b=0
.option method=gear reltol=1e-4
* a starting guess only: the cell has one DC solution with VDD up
.nodeset v(vps)=2.3 v(xa)=1.25 v(xdut.k)=0
.save v(rr) v(vps) v(vdd) v(vsup) i(vsup) i(vl) i(vib) i(vic) v(ibuf) v(icmp) v(xdut.eb) v(xdut.vb) v(xdut.ca) v(xdut.qdc) v(xa) v(xdut.k)
.control
* no transient operating point: a point that does not converge voids the run
optran 1 1 1 0 10u 0
option gminfactor=3


* operating point
op
let vps_v = v(vps)
let vdd_v = v(vsup)
set s_vdd = "$&vdd_v"
let r2_ohm = v(rr)/1e-6
* I0 = V_T ln2 / R2, mirrored to QA, IBUF and ICMP
let i0_ua = 1e6*v(xdut.eb)/r2_ohm
let ibuf_ua = 1e6*i(vib)
let icmp_ua = 1e6*i(vic)
let ibuf_pin_v = v(ibuf)
let icmp_pin_v = v(icmp)
let headroom_v = v(vdd) - v(vps)
echo "vps_v = $&vps_v"
echo "i0_ua = $&i0_ua"
let r2_kohm = r2_ohm/1000
echo "r2_kohm = $&r2_kohm"
echo "ibuf_ua = $&ibuf_ua"
echo "icmp_ua = $&icmp_ua"
echo "ibuf_pin_v = $&ibuf_pin_v"
echo "icmp_pin_v = $&icmp_pin_v"
echo "vdd_minus_vps_v = $&headroom_v"

* start-up devices after release
let i_pullup = abs(@n.xdut.xmpk.nsg13_hv_pmos[ids])
let i_mkd = abs(@n.xdut.xmkd.nsg13_hv_nmos[ids])
let i_ms = abs(@n.xdut.xms.nsg13_hv_nmos[ids])
let i_pullup_na = 1e9*i_pullup
let i_mkd_na = 1e9*i_mkd
let i_ms_na = 1e9*i_ms
* start-up leakage from VDD
let startup_leak_na = i_pullup_na + i_ms_na
let k_v = v(xdut.k)
echo "i_pullup_na = $&i_pullup_na"
echo "i_mkd_na = $&i_mkd_na"
echo "i_ms_na = $&i_ms_na"
echo "startup_leak_na = $&startup_leak_na"
echo "k_v = $&k_v"

* ICMP path opened
alter Rsw resistance=1e12
op
let dvps_icmp_off_mv = 1000*(v(vps) - op1.vps_v)
let icmp_off_pin_v = v(icmp)
echo "dvps_icmp_off_mv = $&dvps_icmp_off_mv"
echo "icmp_off_pin_v = $&icmp_off_pin_v"
alter Rsw resistance=1

* VDD to VPS rejection
op
let vps_v = v(vps)
alter Vsup acmag=1
ac dec 20 10 100meg
let h = db(v(vps)/v(vsup))
meas ac h1k find h at=1e3
meas ac h10m find h at=10e6
let psrr_vps_1k_db = -h1k
let psrr_vps_10m_db = -h10m
* rejection only at the working point: the zero-current point gives none
if op3.vps_v > 1.5
  echo "psrr_vps_1k_db = $&psrr_vps_1k_db"
  echo "psrr_vps_10m_db = $&psrr_vps_10m_db"
end
alter Vsup acmag=0

* start-up, 10 us ramp
alter @vsup[pwl] = [ 0 0 10e-6 $s_vdd ]
tran 20n 100u 0 50n
let vce_qa = v(xdut.ca)
let vce_qb = v(xdut.vb) - v(xdut.eb)
let vce_qd = v(xdut.qdc)
let vbe_rev = v(xdut.eb) - v(xdut.vb)
meas tran vce_a max vce_qa
meas tran vce_b max vce_qb
meas tran vce_d max vce_qd
meas tran vbr max vbe_rev
meas tran vps_end avg v(vps) from=95u to=100u
meas tran eb_end avg v(xdut.eb) from=95u to=100u
let evps = abs(v(vps) - vps_end)/vps_end
let ei0 = abs(v(xdut.eb) - eb_end)/eb_end
* settled within 1 % from 30 us after the ramp
meas tran evps_max max evps from=40u to=100u
meas tran ei0_max max ei0 from=40u to=100u
let ok10 = 0
if evps_max < 0.01
  if ei0_max < 0.01
    let ok10 = 1
  end
end
meas tran idd_tot avg i(vsup) from=90u to=100u
meas tran iload avg i(vl) from=90u to=100u
let idd_ua = -1e6*idd_tot - 1e6*iload
let iload_ua = 1e6*iload
let vce10 = vce_a
if vce_b > vce10
  let vce10 = vce_b
end
if vce_d > vce10
  let vce10 = vce_d
end
* carried across the next run as shell variables (vectors stay with their plot)
set s_vce10 = "$&vce10"
set s_vbr = "$&vbr"
set s_ok10 = "$&ok10"
set s_vps10 = "$&vps_end"
set s_idd = "$&idd_ua"
set s_iload = "$&iload_ua"

* start-up, 1 ms ramp
alter @vsup[pwl] = [ 0 0 1e-3 $s_vdd ]
tran 200n 1.1m 0 1u
let vce_qa = v(xdut.ca)
let vce_qb = v(xdut.vb) - v(xdut.eb)
let vce_qd = v(xdut.qdc)
let vbe_rev = v(xdut.eb) - v(xdut.vb)
meas tran vce_a2 max vce_qa
meas tran vce_b2 max vce_qb
meas tran vce_d2 max vce_qd
meas tran vbr2 max vbe_rev
meas tran vps_end2 avg v(vps) from=1.09m to=1.1m
meas tran eb_end2 avg v(xdut.eb) from=1.09m to=1.1m
let evps = abs(v(vps) - vps_end2)/vps_end2
let ei0 = abs(v(xdut.eb) - eb_end2)/eb_end2
meas tran evps_max2 max evps from=1.03m to=1.1m
meas tran ei0_max2 max ei0 from=1.03m to=1.1m
let ok1m = 0
if evps_max2 < 0.01
  if ei0_max2 < 0.01
    let ok1m = 1
  end
end

* figures
let vce_max_v = $s_vce10
if vce_a2 > vce_max_v
  let vce_max_v = vce_a2
end
if vce_b2 > vce_max_v
  let vce_max_v = vce_b2
end
if vce_d2 > vce_max_v
  let vce_max_v = vce_d2
end
let vbe_rev_max_v = $s_vbr
if vbr2 > vbe_rev_max_v
  let vbe_rev_max_v = vbr2
end
let startup_ok = $s_ok10 * ok1m
let startup_10us_ok = $s_ok10
let startup_1ms_ok = ok1m
let vps_tran_v = $s_vps10
let vps_1ms_v = vps_end2
let idd_ua = $s_idd
let iload_ua = $s_iload
echo "vce_max_v = $&vce_max_v"
echo "vbe_rev_max_v = $&vbe_rev_max_v"
echo "startup_ok = $&startup_ok"
echo "startup_10us_ok = $&startup_10us_ok"
echo "startup_1ms_ok = $&startup_1ms_ok"
echo "vps_tran_v = $&vps_tran_v"
echo "vps_1ms_v = $&vps_1ms_v"
echo "idd_ua = $&idd_ua"
echo "iload_ua = $&iload_ua"
.endc
.end
