import subprocess
import sys

import pytest

from conftest import ROOT

REDUCE = ROOT / "layout" / "reduce.py"

EXTRACTION = """* cell, extracted by Magic
.subckt cell D G S B
X0 D G S B sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X1 S G D B sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=5u l=1u pre_layout=0
X2 D G S B sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=2u pre_layout=0
X3 D S B rppd l=2u w=1u
C0 D float 2e-15
C1 G float 2e-15
C2 B float 4e-15
C3 D G 1e-15
Rfloat0 float 0 1e15
.ends
"""


def reduce(folder, text):
    source, output = folder / "extracted.spice", folder / "reduced.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(REDUCE), str(source), str(output)], capture_output=True, text=True)
    return result, output


def capacitors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            found[tuple(sorted(words[1:3]))] = float(words[3])
    return found


def test_fingers_merge_and_floating_nets_fold(generated):
    result, output = reduce(generated, EXTRACTION)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    lines = text.splitlines()
    assert lines[0] == "* cell, extracted by Magic"
    assert "3 MOS fingers merged into 2 devices, 1 floating nets folded" in lines[1]

    # X1 is drawn source first, so its ad and pd (3 um2 and 8 um) lie on X0's source net S
    merged = next(line for line in lines if line.startswith("X0 "))
    assert "w=1e-05 l=1u ng=2 as=5e-12 ad=2e-12 ps=1.4e-05 pd=8e-06" in merged
    assert not any(line.startswith("X1 ") for line in lines)
    assert any(line.startswith("X2 ") and "l=2u ng=1" in line for line in lines)
    body = "\n".join(lines[2:])
    assert "float" not in body

    # the star of 2, 2 and 4 fF becomes a mesh of Ca Cb / 8 fF
    found = capacitors(text)
    assert found[("D", "G")] == pytest.approx(1e-15 + 0.5e-15)
    assert found[("B", "D")] == pytest.approx(1e-15)
    assert found[("B", "G")] == pytest.approx(1e-15)


def test_a_device_on_a_floating_net_stops_it(generated):
    result, _ = reduce(generated, EXTRACTION.replace("X3 D S B rppd", "X3 D float B rppd"))
    assert result.returncode != 0
    assert "X3 has a terminal on a floating net" in result.stderr


def test_an_unread_value_stops_it(generated):
    result, _ = reduce(generated, EXTRACTION.replace("w=5u l=2u", "w=5x l=2u"))
    assert result.returncode != 0
    assert "cannot read the value '5x'" in result.stderr
