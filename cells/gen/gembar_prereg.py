#!/usr/bin/env python3
import sys

UNIT_W, UNIT_L = "4u", "8u"
QA_UNITS = 24
RS_UNITS, RT_UNITS, RES_L = 8, 8, "200e-6"

lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
count = [0]
OFFSET = {
    "nmos": dict(d=(20, -30), g=(-20, 0), s=(20, 30), b=(20, 0)),
    "pmos": dict(s=(20, -30), g=(-20, 0), d=(20, 30), b=(20, 0)),
    "npn": dict(c=(20, -30), b=(-20, 0), e=(20, 30), s=(20, 0)),
    "two": dict(p=(0, -30), m=(0, 30)),
}
position = [0, -500]


def text(words, x, y, size=0.2):
    lines.append("T {%s} %d %d 0 0 %s %s {}" % (words, x, y, size, size))


def row():
    position[0], position[1] = 0, position[1] + 200


def device(kind, symbol, props, nets, why):
    x, y = position
    position[0] += 160
    if position[0] > 2400:
        position[0] = 0
        position[1] += 200
    lines.append("C {%s} %d %d 0 0 {%s}" % (symbol, x, y, props))
    for pin, net in nets.items():
        dx, dy = OFFSET[kind][pin]
        count[0] += 1
        lines.append("C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" % (x + dx, y + dy, count[0], net))
    if why:
        text("why: " + why, x - 40, y + 50, 0.12)


def nmos(name, d, g, s, w, l, why=None):
    device("nmos", "sg13g2_pr/sg13_hv_nmos.sym",
           "name=%s l=%s w=%s ng=1 m=1 model=sg13_hv_nmos spiceprefix=X" % (name, l, w),
           dict(d=d, g=g, s=s, b="VSS"), why)


def pmos(name, d, g, s, b, w, l, ng=1, why=None):
    device("pmos", "sg13g2_pr/sg13_hv_pmos.sym",
           "name=%s l=%s w=%s ng=%d m=1 model=sg13_hv_pmos spiceprefix=X" % (name, l, w, ng),
           dict(d=d, g=g, s=s, b=b), why)


def npn(name, c, b, e, why=None):
    device("npn", "sg13g2_pr/npn13G2.sym",
           'name=%s model="npn13G2 selft=0" spiceprefix=X Nx=1' % name,
           dict(c=c, b=b, e=e, s="VSS"), why)


def rppd(name, a, b, w, l, why=None):
    device("two", "sg13g2_pr/rppd.sym",
           "name=%s w=%s l=%s model=rppd body=VSS spiceprefix=X b=0 m=1" % (name, w, l),
           dict(p=a, m=b), why)


def cmim(name, a, b, w, l, why=None):
    device("two", "sg13g2_pr/cap_cmim.sym",
           "name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X" % (name, w, l), dict(p=a, m=b), why)


def wire(name, net, c):
    device("two", "sg13g2_pr/cap_cpara.sym", "name=%s model=cparasitic C=%s spiceprefix=X" % (name, c),
           dict(p=net, m="VSS"), "estimated wire load on " + net)


def chain(prefix, a, b, n, l, why):
    nets = [a] + ["%s_%d" % (prefix, i) for i in range(1, n)] + [b]
    for i in range(n):
        rppd("%s%d" % (prefix, i + 1), nets[i], nets[i + 1], "0.5e-6", l, why if i == 0 else None)


def bank(prefix, n, d, g, s, b, why):
    for i in range(n):
        pmos("%s[%d]" % (prefix, i), d, g, s, b, UNIT_W, UNIT_L, why=why if i == 0 else None)


text("gembar_prereg: the pseudo-supply VPS from VDD and the PTAT bias I0 = V_T ln2 / R2 = 2 uA. "
     "Typed out by cells/gen/gembar_prereg.py (make schematics-check).", 0, -700, 0.3)
text("The PTAT pair (QA %d units, QB %d units, R2) runs from VPS. Its mirror line VGP comes from the stack "
     "MPR + RS + RT + QD, so VPS = VSG(MPR) + I_R (RS + RT) + V_BE(QD)." % (QA_UNITS, 2 * QA_UNITS), 0, -665, 0.3)
text("The error node XA drives the pass mirror (MPPD:MPPASS = 1:50) through MNC and RDEG; RZ and CC on XA "
     "compensate the loop.", 0, -630, 0.3)
text("Start-up: CK lifts K on a VDD ramp and MPK holds it up while VPS is absent; MS then lifts XA and the pass "
     "turns on. The I0 copy MKD pulls K to VSS once I0 is up.", 0, -595, 0.3)
for i, port in enumerate(["VDD", "VSS", "VPS", "IBUF", "ICMP", "XA", "XAG"]):
    lines.append("C {iopin.sym} %d -480 0 0 {name=p%d lab=%s}" % (i * 150, i + 1, port))
text("IBUF sources 2 uA (pin 0.5-1.3 V); ICMP sinks 2 uA (pin 1.0 V to VDD - 0.6 V, or at VSS with the "
     "preamplifier off)", 0, -440)
text("XA is the error node and XAG the gate of MNC: the macro ties them, the loop bench probes between them.",
     0, -410)

row()
pmos("MPPD", "PG", "PG", "VDD", "VDD", "0.8u", "2u",
     why="pass mirror input, I_pass / 50; PG follows VDD, so the pass is a current source to VDD ripple")
pmos("MPPASS", "VPS", "PG", "VDD", "VDD", "40u", "2u", 4,
     why="pass, 50 x MPPD; 12-40 uA with V_SD >= 0.25 V at 3.0 V, 125 C and VPS 4 sigma high")
nmos("MNC", "PG", "XAG", "SC", "1u", "2u", why="error node to pass control current; long device")
chain("RDEG", "SC", "VSS", 7, RES_L, "degeneration 0.73 MOhm bounds the loop gain and lifts XA to about 1.2 V")
chain("RZ", "XA", "XZ", 2, "350e-6",
      "zero at about 110 kHz, under the crossover; 0.36 MOhm also sets the loop gain past the zero, "
      "which holds the supply rejection from 100 to 300 kHz")
cmim("CC", "XZ", "VSS", "51.6e-6", "51.6e-6",
     why="dominant pole on XA, 4 pF; sized on the macro's VPS load, whose buffer supply current stops "
         "following VPS above about 60 kHz and leaves VPS on its capacitors alone near crossover")
cmim("CVPS", "VPS", "VSS", "58e-6", "58e-6", why="VPS decoupling 5 pF, rejection at 10 MHz")
cmim("CK", "VDD", "K", "14e-6", "14e-6", why="start-up: K follows a VDD ramp while I0 is absent")
nmos("MS", "VDD", "K", "XA", "2u", "1u", why="start-up follower lifts XA while K is high; off with K at VSS")
pmos("MPK", "K", "VPS", "VDD", "VDD", "0.3u", "100u",
     why="start-up hold: pulls K up while VPS is absent (VSG = VDD); with VPS up it sources under 20 nA, far "
         "below MKD's 125 nA, and gives every node a defined current for the operating point")
nmos("MKD", "K", "NG", "VSS", "0.5u", "4u",
     why="I0 copy (a quarter of MND) pulls K to VSS once I0 passes about half")

row()
pmos("MPR", "VGP", "VGP", "VPS", "VPS", UNIT_W, UNIT_L,
     why="mirror unit, 0.5 uA, 32 um2 for matching; its VSG is part of VPS")
chain("RS", "VGP", "VCP", RS_UNITS, RES_L, "sets VCP = VGP - 0.42 V for the mirror cascodes")
chain("RT", "VCP", "QDC", RT_UNITS, RES_L,
      "RS + RT = 1.7 MOhm: the PTAT drop I_R (RS + RT) sets VPS near 2.4 V at 27 C")
npn("QD", "QDC", "QDC", "VSS", why="V_BE of the reference stack")

row()
bank("MPA", 4, "PA", "VGP", "VPS", "VPS", "4 units, 2 uA into QA")
pmos("MPCA", "XA", "VCP", "PA", "VPS", "4u", "1u", why="cascode, XA up to about 1.8 V")
bank("MPB", 4, "PB", "VGP", "VPS", "VPS", "4 units, 2 uA into QB")
pmos("MPCB", "XB", "VCP", "PB", "VPS", "4u", "1u", why="cascode")

row()
nmos("MNCB", "XB", "XB", "VB", "4u", "1u", why="diode through the cascode: XB = VB + V_GS")
nmos("MNCA", "XA", "XB", "CA", "4u", "1u", why="holds V_CE(QA) = V_CE(QB) = V_BE")
for i in range(QA_UNITS):
    npn("QA[%d]" % i, "CA", "VB", "VSS",
        why="QA %d units: the IS draw of each unit averages out, so VPS spreads about 30 mV (sigma)" % QA_UNITS
        if i == 0 else None)

row()
for i in range(2 * QA_UNITS):
    npn("QB[%d]" % i, "VB", "VB", "EB", why="QB %d units, emitter ratio 2" % (2 * QA_UNITS) if i == 0 else None)
rppd("R2", "EB", "VSS", "1e-6", "35.3e-6", why="R2 = V_T ln2 / 2 uA, about 9 kOhm")

row()
bank("MPIB", 4, "PI", "VGP", "VPS", "VPS", "IBUF 4 units, 2 uA")
pmos("MPCIB", "IBUF", "VCP", "PI", "VPS", "4u", "1u", why="cascode, IBUF pin 0.5-1.3 V")
pmos("MPD", "PD", "VGP", "VPS", "VPS", UNIT_W, UNIT_L, why="0.5 uA into the NMOS reference MND")
pmos("MPCD", "NG", "VCP", "PD", "VPS", "2u", "1u", why="cascode")
nmos("MND", "NG", "NG", "VSS", "2u", "4u", why="NMOS unit 0.5 uA, gate line NG")

row()
for i in range(4):
    nmos("MNCMP[%d]" % i, "NI", "NG", "VSS", "2u", "4u", why="ICMP 4 units, 2 uA" if i == 0 else None)
nmos("MNCCMP", "ICMP", "XB", "NI", "4u", "1u", why="cascode; the pin at VSS only turns the pair off")

row()
for net, c in [("VPS", "50f"), ("VGP", "20f"), ("VCP", "20f"), ("XB", "20f"), ("NG", "20f"), ("PG", "20f")]:
    wire("CW_" + net, net, c)

open(sys.argv[1], "w").write("\n".join(lines) + "\n")
