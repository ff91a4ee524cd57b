gembar_buf and gembar_filt: offset, supply current, VPS rejection, tracking range, filter attenuation and time constant
* The buffer in unity gain (OUT tied to INN) drives gembar_filt, 10 pF at VOUT and the comparator's 0.5 pF.
* VPS follows the preregulator's corner span: 2.3 V + (vdd - 3.3 V)/2 = 2.15 / 2.30 / 2.45 V at slow_cold / tt / fast_hot,
* from a source through 1 kOhm with 10 pF (its output impedance). IBIAS: 2 uA in (outside world).
* VCORE: 1.2 V through 5 kOhm with 0.2 pF (the core's in-loop output node).
* Printed: offset_mv = OUT - INP (signed, mV); idd_ua = VPS current; vtail_v = headroom across the tail source;
* psrr_vps_1k_db, psrr_vps_10m_db = -20 log |v(VOUT)/v(VPS)|; track_err_mv = worst |OUT - INP| for VCORE 1.1 to 1.3 V;
* filt_db_10m = -20 log |v(VOUT)/v(OUT)| at 10 MHz with the real loads; tau_us = 1/(2 pi f-3dB) of v(VOUT)/v(OUT).

.param vps_dc = {2.3 + 0.5*(vdd - 3.3)}
Vs vs 0 dc {vps_dc} ac 0
Rs vs vps 1k
XCs1 vps 0 cap_cmim w=58e-6 l=58e-6 m=1
XCs2 vps 0 cap_cmim w=58e-6 l=58e-6 m=1
Ib 0 ib 2u
Vc vc 0 dc 1.2 ac 0
Rc vc inp 5k
XCc inp 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xdut vps 0 inp out out ib gembar_buf
xf out vout 0 gembar_filt
XCl1 vout 0 cap_cmim w=58e-6 l=58e-6 m=1
XCl2 vout 0 cap_cmim w=58e-6 l=58e-6 m=1
XCcmp vout 0 cap_cmim w=18.3e-6 l=18.3e-6 m=1

.option method=gear
.save v(vps) v(inp) v(out) v(vout) i(vs) v(xdut.tail)

.control
op
let offset = 1000*(v(out) - v(inp))
let idd = -1e6*i(vs)
let vtail = v(xdut.tail)
echo "offset_mv = $&offset"
echo "idd_ua = $&idd"
echo "vtail_v = $&vtail"
* supply rejection: VPS ripple to VOUT
alter Vs acmag = 1
ac dec 20 10 100meg
let hps = db(v(vout)/v(vps))
meas ac hps1k find hps at=1e3
meas ac hps10m find hps at=10e6
let psrr1k = -hps1k
let psrr10m = -hps10m
echo "psrr_vps_1k_db = $&psrr1k"
echo "psrr_vps_10m_db = $&psrr10m"
* filter with its loads, driven by the buffer from VCORE
alter Vs acmag = 0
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
* tracking range: VCORE 1.1 to 1.3 V
dc Vc 1.1 1.3 0.01
let err = abs(v(out) - v(inp))*1000
meas dc trk max err
echo "track_err_mv = $&trk"
.endc
.end
