#!/usr/bin/env python3
"""Types out the first cut of cells/gembar_prereg.sch (xschem, label-per-pin) from the device
table below; gembar_prereg_edit.py then applies the second pass (make schematics-check)."""
import sys
OUT = sys.argv[1]
P = dict(  # tunable sizes
    PU_W="2u", PU_L="4u",          # VPS mirror unit, 0.5 uA
    RS1=7, RS2=7, RSL="200e-6",    # reference stack, units of rppd 0.5u x RSL
    R2L="35.3e-6",                   # PTAT resistor, rppd 1u wide
    RDEG=7, RZ=2, CC="36.5e-6",
    PASS_W="40u", PASS_NG=4, PD_W="0.8u", PL="2u",
    MNC_W="1u", MNC_L="2u",
)
for a in sys.argv[2:]:
    k, v = a.split("=", 1); P[k] = type(P[k])(v) if not isinstance(P[k], str) else v

lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lab = [0]
def T(text, x, y, s=0.2):
    lines.append("T {%s} %d %d 0 0 %s %s {}" % (text, x, y, s, s))
def pin(x, y, net):
    lab[0] += 1
    lines.append("C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" % (x, y, lab[0], net))
OFF = {
 "nmos": dict(d=(20, -30), g=(-20, 0), s=(20, 30), b=(20, 0)),
 "pmos": dict(s=(20, -30), g=(-20, 0), d=(20, 30), b=(20, 0)),
 "npn":  dict(c=(20, -30), b=(-20, 0), e=(20, 30), s=(20, 0)),
 "two":  dict(p=(0, -30), m=(0, 30)),
}
pos = [0, 0]
def place():
    x, y = pos
    pos[0] += 160
    if pos[0] > 2400:
        pos[0] = 0; pos[1] += 200
    return x, y
def row(y):
    pos[0] = 0; pos[1] = y
def dev(kind, sym, props, nets, why=None):
    x, y = place()
    lines.append("C {%s} %d %d 0 0 {%s}" % (sym, x, y, props))
    for p, n in nets.items():
        dx, dy = OFF[kind][p]
        pin(x + dx, y + dy, n)
    if why:
        T(why, x - 40, y + 50, 0.12)
def nm(name, d, g, s, w, l, ng=1, why=None):
    dev("nmos", "sg13g2_pr/sg13_hv_nmos.sym",
        "name=%s l=%s w=%s ng=%d m=1 model=sg13_hv_nmos spiceprefix=X" % (name, l, w, ng),
        dict(d=d, g=g, s=s, b="VSS"), why)
def pm(name, d, g, s, b, w, l, ng=1, why=None):
    dev("pmos", "sg13g2_pr/sg13_hv_pmos.sym",
        "name=%s l=%s w=%s ng=%d m=1 model=sg13_hv_pmos spiceprefix=X" % (name, l, w, ng),
        dict(d=d, g=g, s=s, b=b), why)
def q(name, c, b, e, why=None):
    dev("npn", "sg13g2_pr/npn13G2.sym", "name=%s model=npn13G2 spiceprefix=X Nx=1" % name,
        dict(c=c, b=b, e=e, s="VSS"), why)
def r(name, a, b, w, l, why=None):
    dev("two", "sg13g2_pr/rppd.sym",
        "name=%s w=%s l=%s model=rppd body=VSS spiceprefix=X b=0 m=1" % (name, w, l), dict(p=a, m=b), why)
def c(name, a, b, w, l, why=None):
    dev("two", "sg13g2_pr/cap_cmim.sym", "name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X" % (name, w, l),
        dict(p=a, m=b), why)
def cw(name, a, C, why=None):
    dev("two", "sg13g2_pr/cap_cpara.sym", "name=%s model=cparasitic C=%s spiceprefix=X" % (name, C),
        dict(p=a, m="VSS"), why)
def chain(prefix, a, b, n, w, l, why):
    nets = [a] + ["%s_%d" % (prefix, i) for i in range(1, n)] + [b]
    for i in range(n):
        r("%s%d" % (prefix, i + 1), nets[i], nets[i + 1], w, l, why if i == 0 else None)

# ---------------------------------------------------------------- header and ports
T("gembar_prereg: preregulated pseudo-supply VPS (2.3 V) from VDD, PTAT bias I0 = V_T ln2 / R2 = 2 uA.", 0, -700, 0.3)
T("PTAT loop (QA 4 units, QB 8 units, R2) runs from VPS; its mirror line VGP is set by the stack MPR + RS + QD,", 0, -665, 0.3)
T("so VPS = VSG(MPR) + I_R RS + V_BE(QD): the loop compares that stack current with V_T ln2 / R2 and the error", 0, -630, 0.3)
T("node XA drives the pass mirror (MPPD:MPPASS = 1:50) through MNC + RDEG. RZ + CC on XA compensate the loop.", 0, -595, 0.3)
T("Start-up: K is lifted by CK (the VDD ramp) and by MPK1-3 (while VPS is absent); MS then lifts XA (pass on). The I0 copy MKD pulls K to VSS once I0 is up: MS off, < 1 nA left.", 0, -560, 0.3)
for i, p in enumerate(["VDD", "VSS", "VPS", "IBUF", "ICMP"]):
    lines.append("C {iopin.sym} %d -480 0 0 {name=p%d lab=%s}" % (i * 150, i + 1, p))
T("IBUF sources 2 uA (pin 0.5-1.3 V); ICMP sinks 2 uA (pin 1.0 V to VDD-0.6 V, or floating to VSS when the preamplifier is off)", 0, -440, 0.2)

# ---------------------------------------------------------------- pass device (VDD to VPS)
row(-300)
pm("MPPD", "PG", "PG", "VDD", "VDD", P["PD_W"], P["PL"], why="why: pass mirror input, I_e = I_pass/50 (0.25-0.75 uA); PG tracks VDD, so the pass is a current source to VDD ripple")
pm("MPPASS", "VPS", "PG", "VDD", "VDD", P["PASS_W"], P["PL"], P["PASS_NG"], why="why: pass, 50 x MPPD (w 40u against 0.8u); 12-37 uA with V_SD >= 0.5 V at slow_cold")
nm("MNC", "PG", "XA", "SC", P["MNC_W"], P["MNC_L"], why="why: error node XA to pass control current; long device")
chain("RDEG", "SC", "VSS", P["RDEG"], "0.5e-6", P["RSL"], "why: degeneration ~0.73 MOhm: Gm2 = 50/RDEG ~ 68 uS (bounded loop gain), lifts XA to ~1.2 V")
chain("RZ", "XA", "XZ", P["RZ"], "0.5e-6", P["RSL"], "why: compensation zero 1/(2 pi RZ CC) near the VPS pole")
c("CC", "XZ", "VSS", P["CC"], P["CC"], why="why: dominant pole on XA, 2 pF")
c("CVPS", "VPS", "VSS", "58e-6", "58e-6", why="why: VPS decoupling 5.05 pF (>= 5 pF), rejection at 10 MHz")
# start-up
c("CK", "VDD", "K", "14e-6", "14e-6", why="why: start-up: K follows the VDD ramp (0.29 pF against ~15 fF on K) while I0 is absent")
nm("MS", "VDD", "K", "XA", "2u", "1u", why="why: start-up: follower lifts XA (pass on) while K is high; off with K at VSS (V_GS < 0)")
pm("MPK1", "KP", "KP", "VDD", "VDD", "0.3u", "4u", why="why: static start-up pull-up on K: three hv PMOS from VDD, on only while VDD - VPS > ~2.4 V (VPS absent)")
pm("MPK2", "KQ", "KQ", "KP", "VDD", "0.3u", "4u", why="why: second diode of the pull-up: with VPS up, < 0.3 nA at fast_hot")
pm("MPK3", "K", "VPS", "KQ", "VDD", "0.3u", "4u", why="why: gated by VPS; gives the DC solution its only stable state")
nm("MKD", "K", "NG", "VSS", "0.5u", "4u", why="why: I0 copy (1/4 of MND, 0.12 uA) discharges K: beats the ramp's coupling (0.1 uA at 10 us) once I0 passes ~half; no current once K = 0")
# ---------------------------------------------------------------- reference stack and mirror (from VPS)
row(100)
pm("MPR", "VGP", "VGP", "VPS", "VPS", P["PU_W"], P["PU_L"], why="why: mirror unit, 0.5 uA; its VSG is part of the VPS reference")
chain("RS", "VGP", "VCP", P["RS1"], "0.5e-6", P["RSL"], "why: RS1 sets VCP = VGP - 0.36 V: the mirror units get V_SD ~ 0.3 V")
chain("RT", "VCP", "QDC", P["RS2"], "0.5e-6", P["RSL"], "why: RS = RS1 + RS2 ~ 1.46 MOhm: PTAT I_R RS ~ 0.73 V at 0.5 uA cancels the CTAT VSG + V_BE")
q("QD", "QDC", "QDC", "VSS", why="why: V_BE of the reference stack, V_CE = V_BE")
row(300)
for i in range(4):
    pm("MPA[%d]" % i, "PA", "VGP", "VPS", "VPS", P["PU_W"], P["PU_L"], why="why: 4 units = 2 uA into QA" if i == 0 else None)
pm("MPCA", "XA", "VCP", "PA", "VPS", "4u", "1u", why="why: cascode, XA up to ~1.8 V")
for i in range(4):
    pm("MPB[%d]" % i, "PB", "VGP", "VPS", "VPS", P["PU_W"], P["PU_L"], why="why: 4 units = 2 uA into QB" if i == 0 else None)
pm("MPCB", "XB", "VCP", "PB", "VPS", "4u", "1u", why="why: cascode")
row(500)
nm("MNCB", "XB", "XB", "VB", "4u", "1u", why="why: diode through the cascode: XB = VB + V_GS, the NMOS cascode line falls with the loop current")
nm("MNCA", "XA", "XB", "CA", "4u", "1u", why="why: holds V_CE(QA) = V_CE(QB) = V_BE")
for i in range(4):
    q("QA[%d]" % i, "CA", "VB", "VSS", why="why: QA 4 units, error node XA at its cascode" if i == 0 else None)
row(700)
for i in range(8):
    q("QB[%d]" % i, "VB", "VB", "EB", why="why: QB 8 units, ratio 2" if i == 0 else None)
r("R2", "EB", "VSS", "1e-6", P["R2L"], why="why: R2 = V_T ln2 / 2 uA ~ 9 kOhm")
# ---------------------------------------------------------------- bias outputs
row(900)
for i in range(4):
    pm("MPIB[%d]" % i, "PI", "VGP", "VPS", "VPS", P["PU_W"], P["PU_L"], why="why: IBUF 4 units = 2 uA" if i == 0 else None)
pm("MPCIB", "IBUF", "VCP", "PI", "VPS", "4u", "1u", why="why: cascode, IBUF pin 0.5-1.3 V")
pm("MPD", "PD", "VGP", "VPS", "VPS", P["PU_W"], P["PU_L"], why="why: 0.5 uA into the NMOS reference MND")
pm("MPCD", "NG", "VCP", "PD", "VPS", "2u", "1u", why="why: cascode")
nm("MND", "NG", "NG", "VSS", P["PU_W"], P["PU_L"], why="why: NMOS unit 0.5 uA, gate line NG")
row(1100)
for i in range(4):
    nm("MNCMP[%d]" % i, "NI", "NG", "VSS", P["PU_W"], P["PU_L"], why="why: ICMP 4 units = 2 uA" if i == 0 else None)
nm("MNCCMP", "ICMP", "XB", "NI", "4u", "1u", why="why: cascode; pin at VSS only turns the pair off, no path to VPS")
# wire loads
row(1300)
for n, C in [("VPS", "50f"), ("VGP", "20f"), ("VCP", "20f"), ("XB", "20f"), ("NG", "20f"), ("PG", "20f")]:
    cw("CW_" + n, n, C, why="why: estimated wire load on %s" % n)
open(OUT, "w").write("\n".join(lines) + "\n")
