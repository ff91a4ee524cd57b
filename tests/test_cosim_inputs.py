import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
COUNTERS = ["clk_rise", "clk_fall", "slow_rise", "slow_fall"]
# a 1 MHz clock with 5 ns edges and a slow pin with 1 us edges, over 40.2 us
EXPECTED = {"clk_rise": 40, "clk_fall": 40, "slow_rise": 5, "slow_fall": 5}
VDDD = [1.08, 1.2, 1.32]


def cosim_decks():
    return sorted(p for p in (ROOT / "benches").glob("*.sp") if "d_cosim" in p.read_text())


def logic_decks():
    return [p for p in cosim_decks() if "gembar_sar.vvp" in p.read_text()]


def bridge_models(deck):
    return [line.strip() for line in deck.read_text().splitlines()
            if re.match(r"\.model\s+\S+\s+adc_bridge\b", line.strip(), re.I)]


def deck_param(deck, name):
    found = re.findall(rf"\b{name}\s*=\s*(\d+)", deck.read_text(), re.I)
    assert len(found) == 1, f"{deck.name}: {name} given {len(found)} times"
    return int(found[0])


def rtl_param(name):
    text = (ROOT / "rtl" / "gembar_sar.sv").read_text()
    return int(re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text).group(1))


def count_edges(model, vddd, folder):
    name = model.split()[1]
    vvp = folder / "edge_count.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp),
                    str(ROOT / "tests" / "fixtures" / "edge_count.v")], check=True)
    outs = [f"{c}{b}" for c in COUNTERS for b in range(7, -1, -1)]
    lines = [
        "edge count through the logic's input bridge",
        f".param vddd={vddd}",
        "vclk clks 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)",
        "rclk clks clk 1k",
        "vslow slows 0 pulse(0 {vddd} 1u 1u 1u 2u 8u)",
        "rslow slows slow 1k",
        model,
        ".model count_dac dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n",
        f'.model counter d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f"abridge [clk slow] [dclk dslow] {name}",
        "acount [dclk dslow] [" + " ".join("d" + o for o in outs) + "] counter",
        "adac [" + " ".join("d" + o for o in outs) + "] [" + " ".join(outs) + "] count_dac",
    ]
    for c in COUNTERS:
        lines.append(f"b{c} {c} 0 V={{" + " + ".join(f"{1 << b}*v({c}{b})" for b in range(8)) + "}")
    # the 1 ns step puts time points inside every clock edge, where a band would show
    lines += [".control", "set num_threads=1", "tran 1n 40.2u 0 1n"]
    for c in COUNTERS:
        lines += [f"meas tran {c}_v find v({c}) at=40.2u", f'echo "{c} = $&{c}_v"']
    lines += [".endc", ".end"]
    deck = folder / "edge_count.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    counts = {}
    for line in run.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = ([-+.\deE]+)", line.strip())
        if m and m.group(1) in COUNTERS:
            counts[m.group(1)] = round(float(m.group(2)))
    return counts


def test_logic_decks_found():
    decks = cosim_decks()
    assert {p.name for p in logic_decks()} >= {"trim.sp", "cosim.sp"}
    for deck in decks:
        assert bridge_models(deck), f"{deck.name} feeds d_cosim without an adc_bridge"


@pytest.mark.parametrize("deck", [p.name for p in logic_decks()])
def test_deck_knows_the_search_timing(deck):
    path = ROOT / "benches" / deck
    assert deck_param(path, "power_cyc") == rtl_param("POWER_CYC")
    assert deck_param(path, "settle_cyc") == rtl_param("SETTLE_CYC")


@pytest.mark.parametrize("vddd", VDDD)
@pytest.mark.parametrize("model", sorted({m for p in cosim_decks() for m in bridge_models(p)}))
def test_bridge_passes_one_edge_per_crossing(model, vddd, tmp_path):
    assert count_edges(model, vddd, tmp_path) == EXPECTED
