import re
import sys

CELL = "gembar_core"
GROUND = "VSS"


def value(text):
    number = re.match(r"[-+0-9.eE]+", text).group(0)
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(number) * scale.get(text[len(number):len(number) + 1].lower(), 1.0)


def terminals(tokens):
    names = [t for t in tokens[1:] if "=" not in t]
    return names[:-1] if tokens[0][0] in "Xx" else names[:2]


def main(source, target):
    text = open(source).read()
    start = text.index(f".subckt {CELL} ")
    end = text.index(".ends", start)
    lines = text[start:end].splitlines()
    header, body = lines[0], lines[1:]
    ports = set(header.split()[2:])

    devices = [l for l in body if l[:1] in "Xx"]
    held = {n for l in devices for n in terminals(l.split())}
    resistors = [l for l in devices if " rppd " in l]

    # join each rppd body to the net it couples to most, one of its pads, and drop its
    # capacitance to VSS, which the kit's rppd model carries: Magic leaves the body a node
    # held only by capacitors and by signoff's Rfloat lines to ground
    floating = {n for l in body if l[:1] in "Cc" for n in terminals(l.split())} - held - ports
    if len(floating) != len(resistors):
        sys.exit(f"extraction: {len(floating)} nodes held only by capacitors, "
                 f"{len(resistors)} rppd bodies expected")
    coupling = {n: {} for n in floating}
    for line in body:
        tokens = line.split()
        if tokens and tokens[0][0] in "Cc":
            a, b = tokens[1:3]
            for node, other in ((a, b), (b, a)):
                if node in floating and other not in floating and other != GROUND:
                    coupling[node][other] = coupling[node].get(other, 0.0) + value(tokens[3])
    # a dummy's pads are on VSS, and so is its body
    joined = {node: max(sorted(nets), key=nets.get) if nets else GROUND
              for node, nets in coupling.items()}

    kept, dropped_devices, total, lost = [], 0, 0.0, 0.0
    for line in body:
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].startswith("Rfloat"):
            continue
        if tokens[0][0] in "Cc":
            farad = value(tokens[3])
            total += farad
            a, b = (joined.get(n, n) for n in tokens[1:3])
            if a == b or (GROUND in (a, b) and floating & set(tokens[1:3])):
                lost += farad
                continue
            line = " ".join([tokens[0], a, b] + tokens[3:])
        elif tokens[0][0] in "Xx":
            # shorted dummies, which LVS drops too; every terminal on VSS
            if set(terminals(tokens)) == {GROUND}:
                dropped_devices += 1
                continue
            # the schematic's npn13G2 run without self-heating, which the layout can't carry
            if "npn13g2" in (t.lower() for t in tokens) and not any(t.startswith("selft=") for t in tokens):
                line += " selft=0"
        kept.append(line)

    with open(target, "w") as out:
        out.write(text[:start] + "\n".join([header] + kept) + "\n" + text[end:])
    print(f"extraction: {dropped_devices} shorted dummies dropped, {len(floating)} rppd bodies "
          f"joined to their pads, {total * 1e12:.3f} pF of wiring, {lost * 1e12:.3f} pF of it "
          f"from the bodies to {GROUND} or between joined nodes")


if __name__ == "__main__":
    main(*sys.argv[1:3])
