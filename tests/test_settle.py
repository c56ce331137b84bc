"""The settle bench's own pieces (benches/settle.py): edge crossings, the step sequence, the load capacitors and
the port mapping; the settling figure itself is measure.settling_time (tests/test_measure.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import settle  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from run import RunError  # noqa: E402


def test_crossings_of_a_triangle():
    # 0 -> 1 V in 10 ns, back to 0 at 20 ns, up again to 0.5 V at 25 ns: through 0.4 V up at 4 ns and 24 ns,
    # down at 16 ns; through 0.9 V down at 11 ns (the early phase's end is read there)
    t = np.array([0, 10, 20, 25]) * 1e-9
    v = np.array([0, 1, 0, 0.5])
    assert settle.crossings(t, v, 0.4, True) == pytest.approx([4e-9, 24e-9])
    assert settle.crossings(t, v, 0.4, False) == pytest.approx([16e-9])
    assert settle.crossings(t, v, 0.9, False) == pytest.approx([11e-9])


def test_one_crossing_needs_exactly_one():
    times = np.array([4e-9, 24e-9])
    assert settle.one_crossing(times, 0, 10e-9, "x") == 4e-9
    for lo, hi in ((5e-9, 20e-9), (0, 30e-9)):
        with pytest.raises(MeasureError):
            settle.one_crossing(times, lo, hi, "x")


def test_step_sequence_walks_the_levels():
    # the samples, times Cs/Ci and summed, walk the output through LEVELS: about vcm first, then to each edge
    samples = [settle.step_level(n) for n in range(-1, settle.STEPS + 2)]
    assert samples[0] == 0 and samples[-1] == 0
    assert samples[1:4] == pytest.approx([settle.VX / 2, -settle.VX, settle.VX])
    assert settle.VX * settle.CS_UNITS / settle.CI_UNITS == pytest.approx(0.5)
    out = np.cumsum(samples[1:-1]) * settle.CS_UNITS / settle.CI_UNITS
    assert out == pytest.approx(settle.LEVELS)
    assert max(settle.LEVELS) == pytest.approx(0.9) and min(settle.LEVELS) == pytest.approx(-0.9)


def test_measured_steps_are_half_volt_and_reach_both_edges():
    for group, dumps in settle.MEASURED.items():
        for n in dumps:
            assert abs(settle.LEVELS[n] - settle.LEVELS[n - 1]) == pytest.approx(0.5), (group, n)
    ends = {g: sorted({round(settle.LEVELS[n], 6) for n in d}) for g, d in settle.MEASURED.items()}
    assert ends == {"centre": [-0.25, 0.25], "top": [0.4, 0.9], "bottom": [-0.9, -0.4]}


def test_steady_catches_a_creeping_node_in_either_order():
    first = {"vcm": 0.9, "cm_i1": 0.905, "cm_i6": 0.91}
    assert settle.steady(first, dict(first))[1] == 0.0
    for key in ("vcm", "cm_i6"):                     # the first or the last name moved by 4 mV
        for sign in (1, -1):
            last = dict(first)
            last[key] += sign * 4e-3
            with pytest.raises(MeasureError):
                settle.steady(first, last)
    with pytest.raises(MeasureError):
        settle.steady(first, {"vcm": 0.9})


def test_level_walk_reads_the_last_two_steps_to_each_level():
    d = list(settle.MEASURED["top"])
    ends = {n: settle.LEVELS[n] for n in d}
    assert settle.level_walk(ends, "top") == pytest.approx(0)
    ends[d[-1]] += 2e-3
    assert settle.level_walk(ends, "top") == pytest.approx(2e-3)
