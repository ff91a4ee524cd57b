v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {GEMBAR at the reset code (10000, HALF in, comparator off): operating point} -560 -440 0 0 0.4 0.4 {}
C {gembar.sym} 0 0 0 0 {name=xg}
N -20 -160 -20 -200 {lab=VDD}
N 20 -160 20 -200 {lab=VDDD}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=VDDD}
C {gnd.sym} 0 160 0 0 {name=l3 lab=GND}
C {lab_pin.sym} -100 -120 0 0 {name=l4 lab=VREFT}
C {lab_pin.sym} -100 -100 0 0 {name=l5 lab=VDDD}
C {lab_pin.sym} -100 -80 0 0 {name=l6 lab=GND}
C {lab_pin.sym} -100 -60 0 0 {name=l7 lab=GND}
C {lab_pin.sym} -100 -40 0 0 {name=l8 lab=GND}
C {lab_pin.sym} -100 -20 0 0 {name=l9 lab=GND}
C {lab_pin.sym} -100 0 0 0 {name=l10 lab=GND}
C {lab_pin.sym} -100 20 0 0 {name=l11 lab=GND}
C {lab_pin.sym} -100 40 0 0 {name=l12 lab=GND}
C {lab_pin.sym} -100 60 0 0 {name=l13 lab=GND}
C {lab_pin.sym} 100 -120 0 1 {name=l14 lab=VOUT}
C {lab_pin.sym} 100 -100 0 1 {name=l15 lab=CMP_OUT}
C {lab_pin.sym} 100 -80 0 1 {name=l16 lab=DONE}
C {lab_pin.sym} 100 -60 0 1 {name=l17 lab=CODE4}
C {lab_pin.sym} 100 -40 0 1 {name=l18 lab=CODE3}
C {lab_pin.sym} 100 -20 0 1 {name=l19 lab=CODE2}
C {lab_pin.sym} 100 0 0 1 {name=l20 lab=CODE1}
C {lab_pin.sym} 100 20 0 1 {name=l21 lab=CODE0}
C {vsource.sym} -480 -300 0 0 {name=VVDD value=3.3}
C {lab_pin.sym} -480 -330 0 0 {name=l22 lab=VDD}
C {gnd.sym} -480 -270 0 0 {name=l23 lab=GND}
C {vsource.sym} -360 -300 0 0 {name=VVDDD value=1.2}
C {lab_pin.sym} -360 -330 0 0 {name=l24 lab=VDDD}
C {gnd.sym} -360 -270 0 0 {name=l25 lab=GND}
C {vsource.sym} -560 -60 0 0 {name=VTESTER value=1.2}
C {lab_pin.sym} -560 -90 0 0 {name=l26 lab=TESTER}
C {gnd.sym} -560 -30 0 0 {name=l27 lab=GND}
C {res.sym} -440 -60 0 0 {name=RREFT value=1k m=1}
C {lab_pin.sym} -440 -90 0 0 {name=l28 lab=TESTER}
C {lab_pin.sym} -440 -30 0 0 {name=l29 lab=VREFT}
C {capa.sym} 320 -60 0 0 {name=CLOAD value=10p m=1}
C {lab_pin.sym} 320 -90 0 0 {name=l30 lab=VOUT}
C {gnd.sym} 320 -30 0 0 {name=l31 lab=GND}
C {devices/code_shown.sym} 460 -420 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib $::MODELS_NGSPICE/cornerMOShv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerHBT.lib hbt_typ
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
"}
C {devices/code_shown.sym} 460 -240 0 0 {name=NETLISTS only_toplevel=true
format="tcleval( @value )"
value="
.include [file normalize [xschem get current_dirname]/../../build/cells/gembar_prereg.spice]
.include [file normalize [xschem get current_dirname]/../../build/cells/gembar_core.spice]
.include [file normalize [xschem get current_dirname]/../../build/cells/gembar_buf.spice]
.include [file normalize [xschem get current_dirname]/../../build/cells/gembar_filt.spice]
.include [file normalize [xschem get current_dirname]/../../build/cells/gembar_preamp.spice]
.include [file normalize [xschem get current_dirname]/../../build/cells/gembar_latch.spice]
.include [file normalize [xschem get current_dirname]/../../build/cells/gembar_trimdrv.spice]
.include [file normalize [xschem get current_dirname]/../../cells/gembar_logic_io.spice]
.include [file normalize [xschem get current_dirname]/../../cells/gembar.spice]
.include $::PDK_ROOT/$::PDK/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
"}
C {devices/code_shown.sym} 460 20 0 0 {name=NGSPICE only_toplevel=true
value="
.options method=gear reltol=1e-4 itl1=200 itl2=1000 rshunt=1e14
* Newton from zero misses this point and gmin stepping takes about 15 s: these nets at
* their power-up values let Newton converge. A nodeset of 0 V acts as none, hence 1 mV.
.nodeset v(xg.vps)=2.39 v(xg.pxa)=1.33 v(xg.xpre.xb)=1.44
.nodeset v(xg.vbg)=1.04 v(xg.xcore.c12)=1.04 v(xg.xcore.d11)=1.47
.nodeset v(xg.vbuf)=1.2 v(xg.xbuf.x1)=0.65 v(xg.xbuf.x2)=0.65
.nodeset v(xg.pap)=1m v(xg.pan)=1m v(xg.xtd.db3)=1.2 v(xg.xtd.db4)=1m
.control
optran 1 1 1 0 10u 0
option gminfactor=3
op
print v(vout)
.endc
"}
