"""benches/loop.py integ_probe: the break points of the loop bench in a schematic integ (ota and cmfb instances)
and in a flat, extracted one (gates moved to the probe nets); a netlist without them fails."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from run import RunError  # noqa: E402

PORTS = "xp xn sp sn outp outn vdd vss"
FLAT = f""".subckt integ {PORTS}
X1 tail sn fn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X2 tail sp fp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X3 sn cmc vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
X4 sp cmc vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
X5 sp outp sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C1 sp vss 2f
.ends integ
"""


def test_flat_integ_moves_only_the_gates():
    text = loop.integ_probe(FLAT)
    assert text.startswith(f".subckt integ_probe {PORTS} sp_g sn_g cmc cmc_o")
    assert "X1 tail sn_g fn vss" in text and "X2 tail sp_g fp vss" in text
    assert "X3 sn cmc_o vss vss" in text and "X4 sp cmc_o vss vss" in text      # channel stays on sp/sn
    assert "X5 sp outp" in text and "C1 sp vss 2f" in text


def test_flat_integ_without_an_input_gate_fails():
    with pytest.raises(RunError):
        loop.integ_probe(FLAT.replace("X2 tail sp fp", "X2 tail vss fp"))


def test_schematic_integ_breaks_at_the_ota_instance():
    text = f""".subckt integ {PORTS}
xota sn sp outp outn cmc vbn vbp vcn vcp vdd vss ota
xcmfb outp outn cmc vcm vbcm p1 p1b p2 p2b vdd vss cmfb
.ends integ
"""
    out = loop.integ_probe(text)
    assert "xota sn_g sp_g outp outn cmc_o vbn" in out
    with pytest.raises(RunError):
        loop.integ_probe(text.replace("xcmfb", "* no cmfb"))
