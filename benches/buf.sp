gembar_buf and gembar_filt: offset, supply current, VPS rejection, tracking range, filter attenuation and time constant

vvdd vdds 0 dc {vdd} ac 0
rvdd vdds vdd 10
xpre vdd 0 vps ib icmp xa xa gembar_prereg
xic icmp icmp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
* VPS load of the core and drivers
xrl vps 0 0 rppd w=0.5e-6 l=221e-6 m=1 b=0
.nodeset v(vps)=2.3 v(xa)=1.25 v(xpre.k)=0 v(out)=1.2 v(vout)=1.2
Vc vc 0 dc 1.2 ac 0
Rc vc inp 5k
XCc inp 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xdut vps 0 inp out out ib gembar_buf
xf out vout 0 gembar_filt
XCl1 vout 0 cap_cmim w=58e-6 l=58e-6 m=1
XCl2 vout 0 cap_cmim w=58e-6 l=58e-6 m=1
XCcmp vout 0 cap_cmim w=18.3e-6 l=18.3e-6 m=1

.option method=gear
.save v(vps) v(inp) v(out) v(vout) i(vvdd) v(xdut.tail) v(vdd)

.control
optran 1 1 1 0 10u 0
option gminfactor=3

op
let offset = 1000*(v(out) - v(inp))
let idd = -1e6*i(vvdd)
let vtail = v(xdut.tail)
echo "offset_mv = $&offset"
echo "idd_vdd_ua = $&idd"
echo "vtail_v = $&vtail"

* VPS rejection to VOUT
alter vvdd acmag = 1
ac dec 20 10 100meg
let hps = db(v(vout)/v(vps))
meas ac hps1k find hps at=1e3
meas ac hps10m find hps at=10e6
let psrr1k = -hps1k
let psrr10m = -hps10m
echo "psrr_vps_1k_db = $&psrr1k"
echo "psrr_vps_10m_db = $&psrr10m"
let hband = hps - 1000*(frequency gt 10e6)
let psrrmin = -vecmax(real(hband))
echo "psrr_vps_min_db = $&psrrmin"

* filter response with its loads
alter vvdd acmag = 0
alter Vc acmag = 1
ac dec 40 1e3 100meg
let hf = db(v(vout)/v(out))
meas ac hf10m find hf at=10e6
meas ac hf1k find hf at=1e3
meas ac f3db when hf=-3.0103 fall=1
let filt = -hf10m
let tau = 1e6/(2*pi*f3db)
echo "filt_db_10m = $&filt"
echo "tau_us = $&tau"

* tracking range
dc Vc 1.1 1.3 0.01
let err = abs(v(out) - v(inp))*1000
meas dc trk max err
echo "track_err_mv = $&trk"
.endc
.end
