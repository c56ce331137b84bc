"""benches/run.py merge_parallel: identical parallel fingers become one instance with m = mult = N, each channel
net keeping its junction area; anything not in parallel is left alone."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import run  # noqa: E402

FINGERS = """.subckt foo a b g vdd vss
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=1
X2 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=6 as=7 ps=8 w=5 l=1
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=2
X4 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X6 b a sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C1 a b 1f
.ends foo
"""


def lines_of(text):
    return [ln for ln in text.split("\n") if ln.startswith("X")]


def test_fingers_in_either_orientation_merge_with_their_junctions_by_net():
    text, before, after = run.merge_parallel(FINGERS)
    assert (before, after) == (6, 4)
    xs = lines_of(text)
    first = next(ln for ln in xs if ln.startswith("X1 "))
    p = dict(t.split("=") for t in first.split() if "=" in t)
    # net a: X1's drain (1, 2) and X2's source (7, 8); net b: X1's source (3, 4) and X2's drain (5, 6)
    assert float(p["ad"]) == pytest.approx((1 + 7) / 2) and float(p["pd"]) == pytest.approx((2 + 8) / 2)
    assert float(p["as"]) == pytest.approx((3 + 5) / 2) and float(p["ps"]) == pytest.approx((4 + 6) / 2)
    assert p["m"] == "2" and p["mult"] == "2"
    # another L is another device; the MIM units with the top plate on a merge, the reversed one does not
    assert any(ln.startswith("X3 ") and "m=" not in ln for ln in xs)
    mims = [ln for ln in xs if "cap_mim" in ln]
    assert sorted(mims) == sorted(["X4 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5 m=2 mult=2",
                                   "X6 b a sky130_fd_pr__cap_mim_m3_1 l=5 w=5"])
    assert "C1 a b 1f" in text and text.rstrip().endswith(".ends foo")


def test_a_netlist_without_parallel_devices_is_unchanged_in_count():
    text = FINGERS.replace("X2 b g a", "X2 b g vdd")
    _, before, after = run.merge_parallel(text)
    assert after == before - 1          # only the two MIM units with the same plates merge


def test_devices_already_multiplied_are_left_alone():
    text = FINGERS.replace("w=5 l=1\nX2", "w=5 l=1 m=2\nX2")
    merged, before, after = run.merge_parallel(text)
    assert "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=1 m=2" in merged
    assert (before, after) == (6, 5)
