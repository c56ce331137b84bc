"""The solver study's own measurements (benches/convergence.py: the tone fits over two windows and ngspice's rusage),
on known answers, and the whole-filter deck's ground option (benches/filter.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import convergence  # noqa: E402
import filter as whole  # noqa: E402
from model import measure  # noqa: E402


def _record(path, amp_c10, amp_c20, phase_deg):
    """A wrdata record sampled once a period from t = 0: the tone (from RESET periods on) whose amplitude steps
    from amp_c10 to amp_c20 at cycle 20, with the given phase (cosine reference); the input column is zero."""
    n = np.arange(whole.RESET + convergence.PERIODS)
    t = n * whole.T
    tau = t - whole.RESET * whole.T
    amp = np.where(tau < 20 / convergence.FREQ, amp_c10, amp_c20)
    y = np.where(tau >= 0, amp * np.cos(2 * math.pi * convergence.FREQ * tau + math.radians(phase_deg)), 0.0)
    path.write_text("".join(f"{a:.9e} {b:.9e} {a:.9e} 0\n" for a, b in zip(t, y)))
    return path


def test_fits_give_each_window_its_own_amplitude_and_the_phase(tmp_path):
    fit = convergence.fits(_record(tmp_path / "a.txt", 0.02, 0.05, -115.0))
    assert fit["c10"][0] == pytest.approx(0.02, rel=0.01)         # cycles 10-20: the first amplitude, not the mean
    assert fit["c20"][0] == pytest.approx(0.05, rel=0.01)
    assert fit["c10"][1] == pytest.approx(-115.0, abs=0.5)
    fit = convergence.fits(_record(tmp_path / "b.txt", 0.05, 0.02, 65.0))   # the other order, the other sign
    assert fit["c10"][0] == pytest.approx(0.05, rel=0.01) and fit["c20"][0] == pytest.approx(0.02, rel=0.01)
    assert fit["c20"][1] == pytest.approx(65.0, abs=0.5)


def test_a_short_missing_or_garbled_record_fails(tmp_path):
    rec = _record(tmp_path / "c.txt", 0.02, 0.05, 0.0)
    lines = rec.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:300]) + "\n")      # ends before cycle 29
    with pytest.raises(measure.MeasureError):
        convergence.fits(tmp_path / "short.txt")
    with pytest.raises(measure.MeasureError):
        convergence.fits(tmp_path / "missing.txt")
    (tmp_path / "bad.txt").write_text("\n".join(lines[:5] + ["1e-6 x 1e-6 0"] + lines[5:]) + "\n")
    with pytest.raises(measure.MeasureError):
        convergence.fits(tmp_path / "bad.txt")


RUSAGE_LOG = """Total iterations = 9
Transient iterations = 615060
Transient timepoints = 102900
Accepted timepoints = 102885
Rejected timepoints = 15
Total analysis time (seconds) = 1158.2
Transient analysis time = 1157.9
"""


def test_rusage_reads_the_transient_lines_and_fails_without_them():
    cost = convergence.rusage(RUSAGE_LOG)
    assert cost == {"seconds": 1157.9, "points": 102885.0, "iterations": 615060.0}
    for line in ("Transient analysis time", "Accepted timepoints", "Transient iterations"):
        with pytest.raises(measure.MeasureError):
            convergence.rusage("\n".join(ln for ln in RUSAGE_LOG.splitlines() if not ln.startswith(line)))


def test_unknown_or_no_sets_are_refused():
    with pytest.raises(SystemExit):
        convergence.main([])
    with pytest.raises(SystemExit):
        convergence.main(["r3_t25", "nokit_set"])


def test_mid_ground_refers_every_bench_source_to_vss(monkeypatch):
    monkeypatch.setattr(whole, "header", lambda: ["* header"])
    plain = whole.deck("t", "t.txt", 10, tones=[(260e3, 0.2)])
    mid = whole.deck("t", "t.txt", 10, tones=[(260e3, 0.2)], mid_ground=True)
    assert "vmid 0 vss {vdd/2}" in mid and "vmid" not in plain
    assert "xdut vddip vss inp" in mid and "xdut vddip 0 inp" in plain
    for line in mid.splitlines():                      # no bench source or load left on node 0 but vmid
        tokens = line.split()
        if len(tokens) >= 3 and tokens[0][0] in "vbc" and not line.startswith(("vmid", "vmeas", ".")):
            assert "0" not in tokens[1:3], line
    assert "v(clkraw, vss)" in mid and "v(clkraw)" in plain
