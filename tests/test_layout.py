import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def schematic_sizes():
    text = (ROOT / "cells" / "hrlp16t.sch").read_text()
    found = re.findall(r"name=M([NP]\d+) model=\S+ w=([\d.]+)u l=([\d.]+)u", text)
    return {name: (float(w), float(l)) for name, w, l in found}


def layout_sizes():
    text = (ROOT / "layout" / "athrix_column.tcl").read_text()
    block = re.search(r"array set size \{(.*?)\n\}", text, re.S).group(1)
    found = re.findall(r"([NP]\d+) \{([\d.]+) ([\d.]+)\}", block)
    return {name: (float(w), float(l)) for name, w, l in found}


def test_layout_sizes_follow_the_schematic():
    sizes = schematic_sizes()
    assert len(sizes) == 16
    assert layout_sizes() == sizes
