"""The model bench's own measurements (benches/zdomain.py: THD and the 1% search) and the tone bench's model run
(benches/tone.py: its sampling convention), on known answers."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tone  # noqa: E402
import zdomain  # noqa: E402
from model import ladder as zl  # noqa: E402
from model import measure  # noqa: E402


@pytest.fixture(scope="module")
def data():
    return json.loads((ROOT / "design/units.json").read_text())


def fake_run(harmonics):
    """A stand-in for the model's time run: output I6 = the input's cosine plus the given harmonics (relative
    amplitudes), so THD has a known answer."""
    def run(_ladder, u):
        n = np.arange(len(u))
        amp = np.max(np.abs(u))
        w = 2 * np.pi * zdomain.F_TONE * n * zl.T
        y = amp * np.cos(w) + sum(amp * a * np.cos(h * w + 0.3 * h) for h, a in harmonics.items())
        out = np.zeros((6, len(u)))
        out[zl.OUTPUT - 1] = y
        return out
    return run


@pytest.mark.parametrize("harmonics, expected", [({3: 0.02}, 0.02), ({2: 0.01, 3: 0.02}, math.sqrt(5) * 0.01),
                                                 ({5: 0.04}, 0.04), ({}, 0.0)])
def test_thd_known_answers(monkeypatch, harmonics, expected):
    monkeypatch.setattr(zl, "run", fake_run(harmonics))
    value, rms = zdomain.thd(None, 0.5)
    assert value == pytest.approx(expected, abs=1e-6)                 # a factor of 2 on any harmonic shows
    assert rms == pytest.approx(0.5 / math.sqrt(2), rel=1e-6)


def test_thd_past_the_gain_curve_is_clipping(monkeypatch):
    def outside(_ladder, _u):
        raise ValueError("I3 at +1.5000 V is outside its compression curve (0 to 1.4 V)")
    monkeypatch.setattr(zl, "run", outside)
    assert zdomain.thd(None, 2.0)[0] == math.inf

    def other(_ladder, _u):
        raise ValueError("u: one finite value a period")
    monkeypatch.setattr(zl, "run", other)
    with pytest.raises(ValueError):                                   # any other error is not a figure
        zdomain.thd(None, 2.0)


def test_input_at_thd_finds_the_crossing_and_says_whether_it_was_reached(monkeypatch):
    # THD = (amp / 1.2 V)^2 x 1%: the 1% point is at 1.2 V
    monkeypatch.setattr(zdomain, "thd", lambda _l, amp: (0.01 * (amp / 1.2) ** 2, amp / math.sqrt(2)))
    amp, reached = zdomain.input_at_thd(None, 0.05, 2.0)
    assert amp == pytest.approx(1.2, rel=1e-3) and amp < 1.2 and reached
    amp, reached = zdomain.input_at_thd(None, 0.05, 0.5)             # hi too low: doubled until past 1%
    assert amp == pytest.approx(1.2, rel=1e-3) and reached
    # under 1% everywhere, then past the curve's end at 1.4 V: taken at the curve's end, flagged
    monkeypatch.setattr(zdomain, "thd", lambda _l, amp: (0.004, 1.0) if amp < 1.4 else (math.inf, math.nan))
    amp, reached = zdomain.input_at_thd(None, 0.05, 2.0)
    assert amp == pytest.approx(1.4, rel=1e-3) and amp < 1.4 and not reached
    # over 1% already at the low end: no figure
    monkeypatch.setattr(zdomain, "thd", lambda _l, amp: (0.02, 1.0))
    with pytest.raises(measure.MeasureError):
        zdomain.input_at_thd(None, 0.05, 2.0)


def test_tone_model_run_is_sampled_as_the_filter_is(data):
    """The model's tone run: the ideal ladder's output over the last 20 cycles has the ideal response's amplitude
    and phase at 260 kHz (from the z-domain response, with the sampling instant's delay), within 1% (the ring-up is
    not quite done at 200 cycles) and 0.5 deg; a one-period slip in the convention would move the phase by 23 deg."""
    lad = zl.from_units(data, False)
    tau, y = tone.model_run(lad)
    (amp, phase), = measure.tones_sampled(tau, y, [tone.FREQ], tau[-1] - 20 / tone.FREQ, tau[-1])
    h = zl.response(lad, np.array([tone.FREQ]))[zl.OUTPUT - 1, 0]
    # input sin(w (t + SAMPLE_S)) sampled at m T, output of period m read at (m + 1) T: against cos(w tau),
    # the phase is arg H - 90 deg + w SAMPLE_S - w T
    w = 2 * np.pi * tone.FREQ
    want = math.degrees(np.angle(h)) - 90 + math.degrees(w * (tone.SAMPLE_S - zl.T))
    assert amp == pytest.approx(tone.AMP * abs(h), rel=0.01)           # the ring-up is not quite done
    assert abs(measure.phase_difference(phase, want)) < 0.5
