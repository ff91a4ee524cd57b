#!/usr/bin/env python3
"""Second pass on gembar_prereg.sch: the loop-probe pins XA and XAG, npn13G2 without
self-heating. The PTAT pair stays the specification's (emitter ratio 2, V_T ln 2 over R2)
and so does the first cut's compensation.
Reads the first cut (argument 1) and writes cells/gembar_prereg.sch (argument 2)."""
import re
import sys
src=open(sys.argv[1]).read().splitlines()

def blocks(lines):
    """split into (head, [block]) where a block = C device line + its lab_pins + T comment"""
    out=[]; cur=None
    for l in lines:
        if l.startswith('C {sg13g2_pr/'):
            cur=[l]; out.append(cur)
        elif cur is not None and (l.startswith('C {lab_pin.sym}') or l.startswith('T {why')):
            cur.append(l)
        else:
            cur=None; out.append([l])
    return out
B=blocks(src)
def name(b):
    m=re.search(r'\{name=(\S+)',b[0]); return m.group(1) if m else None
out=[]
def settext(b,new):
    for i,l in enumerate(b):
        if l.startswith('T {why'):
            b[i]=re.sub(r'^T \{[^}]*\}','T {why: '+new+'}',l); return
    raise SystemExit('no comment in '+b[0])
for b in B:
    n=name(b) if b[0].startswith('C {sg13g2_pr/') else None
    if n=='MNC':
        b=[l.replace('lab=XA}','lab=XAG}') for l in b]
        settext(b,'error node to pass control current; long device. Gate on pin XAG: the macro ties it to XA, the loop bench breaks the loop here')
    out.extend(b)
# header text and ports
txt=[]
for l in out:
    txt.append(l)
res=[]
for l in txt:
    res.append(l)
    if l.startswith('C {iopin.sym} 600 -480 0 0 {name=p5 lab=ICMP}'):
        res.append('C {iopin.sym} 750 -480 0 0 {name=p6 lab=XA}')
        res.append('C {iopin.sym} 900 -480 0 0 {name=p7 lab=XAG}')
    if l.startswith('T {IBUF sources 2 uA'):
        res.append('T {XA: error node, XAG: gate of MNC. The macro ties XA to XAG (one net); the loop bench puts its return-ratio probe between them.} 0 -410 0 0 0.2 0.2 {}')
# npn13G2 without self-heating: at the loop's few uW the kit's thermal node would heat a
# unit by under 20 mK, and in operating-point searches it gives NaN (see design notes)
res = [l.replace('model=npn13G2 spiceprefix=X', 'model="npn13G2 selft=0" spiceprefix=X') for l in res]
open(sys.argv[2],'w').write("\n".join(res)+"\n")
