import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import gembar_run as gr  # noqa: E402
import prereg_loop as pl  # noqa: E402

TOP = os.path.join(os.path.dirname(__file__), "..", "cells", "gembar.spice")


def top_text():
    with open(TOP) as f:
        return f.read()


def test_probe_macro_splits_only_the_loop_pins():
    before = top_text().splitlines()
    after = pl.probe_macro(top_text()).splitlines()
    header_end = next(i for i, line in enumerate(before) if i and not line.startswith("+"))
    assert after[header_end] == "+ PXA PXAG"
    del after[header_end]
    changed = {a: b for a, b in zip(before, after) if a != b}
    assert len(after) == len(before) and len(changed) == 3
    assert changed[before[0]] == before[0].replace(".subckt gembar ", ".subckt gembar_probe ")
    assert changed[".ends gembar"] == ".ends gembar_probe"
    xpre = next(line for line in before if line.startswith("xpre"))
    assert changed[xpre].split() == xpre.split()[:-2] + ["PXAG", "gembar_prereg"]


def test_probe_macro_ports_follow_the_macro():
    probe = pl.probe_macro(top_text())
    ports = []
    for line in probe.splitlines():
        if line.startswith(".subckt"):
            ports += line.split()[2:]
        elif ports and line.startswith("+"):
            ports += line[1:].split()
        elif ports:
            break
    assert ports[-2:] == ["PXA", "PXAG"]
    assert len(ports) == 23


def test_probe_macro_refuses_another_top():
    text = top_text()
    with pytest.raises(gr.RunError):
        pl.probe_macro(text.replace("PXA PXA gembar_prereg", "PXA PXB gembar_prereg"))
    with pytest.raises(gr.RunError):
        pl.probe_macro(text.replace(".ends gembar\n", ""))
    tied = next(line for line in text.splitlines() if line.startswith("xpre"))
    with pytest.raises(gr.RunError):
        pl.probe_macro(text.replace(tied, tied + "\n" + tied.replace("xpre", "xpre2", 1)))
