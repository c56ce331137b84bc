"""Tests of model/poles.py (the ring-down bench's fit) on damped sines with known poles: recovery, order, matching
and the worst distance, the standard error in white and coloured noise, the comparison's resolution, short and
garbled records."""

import cmath
import dataclasses
import math

import numpy as np
import pytest

from model import poles
from model.measure import MeasureError

T = 250e-9                    # 4.000 MHz
# three pairs (frequency of the pole's angle, radius, amplitude V, phase rad), as the narrow range rings
SET = [(252e3, 0.9985, 0.10, 0.3), (260e3, 0.9996, 0.20, -1.1), (268e3, 0.9990, 0.15, 2.0)]
OFFSET = 3e-3
N = 750


def z_of(f, r):
    return r * cmath.exp(2j * math.pi * f * T)


def ring(modes, n=N, offset=OFFSET):
    """x[n] = offset + sum a r^n cos(2 pi f n T + phase), the modes added in the given order."""
    k = np.arange(n)
    x = np.full(n, offset)
    for f, r, a, ph in modes:
        x = x + a * r ** k * np.cos(2 * math.pi * f * k * T + ph)
    return x


def test_recovers_three_pairs_and_their_order():
    fit = poles.fit(ring(SET), 3, T)
    assert [p.freq_hz for p in fit] == sorted(p.freq_hz for p in fit)         # sorted by frequency
    for p, (f, r, a, _) in zip(fit, SET):
        # 1 - r is 4e-4 to 1.5e-3: a factor of 2 in it moves r by 2e-4 or more; +-8 kHz swapped moves f by 16 kHz
        assert p.radius == pytest.approx(r, abs=1e-9)
        assert abs(p.z - z_of(f, r)) < 1e-9
        assert p.amplitude == pytest.approx(a, rel=1e-6)
        assert p.error < 1e-9                                                   # noise-free: no error
    s = [cmath.log(z_of(f, r)) / T for f, r, _, _ in SET]
    assert [p.freq_hz for p in fit] == pytest.approx([abs(x) / (2 * math.pi) for x in s], abs=1e-3)
    assert [p.q for p in fit] == pytest.approx([abs(x) / (-2 * x.real) for x in s], rel=1e-6)


def test_q_and_frequency_of_an_s_plane_pole():
    """A pole of s^2 + (w0/Q) s + w0^2, mapped by z = exp(s T), comes back as f0 and Q."""
    f0, q = 259e3, 120.0
    w0 = 2 * math.pi * f0
    s = complex(-w0 / (2 * q), w0 * math.sqrt(1 - 1 / (4 * q * q)))
    p = poles.pole(cmath.exp(s * T), T)
    assert p.freq_hz == pytest.approx(f0, rel=1e-12) and p.q == pytest.approx(q, rel=1e-9)


def test_same_set_in_another_order_gives_the_same_result():
    a = poles.fit(ring(SET), 3, T)
    b = poles.fit(ring(SET[::-1]), 3, T)
    c = poles.fit(ring([SET[1], SET[2], SET[0]]), 3, T)
    for p, q, r in zip(a, b, c):
        assert abs(p.z - q.z) < 1e-12 and abs(p.z - r.z) < 1e-12
    assert poles.worst_distance(a, b)[0] < 1e-12


def test_match_and_worst_distance_in_both_orders():
    ref = [poles.pole(z_of(f, r), T) for f, r, _, _ in SET]
    # the 260 kHz pair off by 3e-4 in radius, the others by 1e-5 and 2e-5 along the circle
    moved = [poles.pole(z_of(252e3, 0.9985) * cmath.exp(1e-5j), T), poles.pole(z_of(260e3, 0.9993), T),
             poles.pole(z_of(268e3, 0.9990) * cmath.exp(-2e-5j), T)]
    for a, b in ((ref, moved), (moved, ref), (ref[::-1], moved), (ref, moved[::-1]), (moved[::-1], ref[::-1])):
        d, pa, pb = poles.worst_distance(a, b)
        assert d == pytest.approx(3e-4, rel=1e-3)
        assert {round(pa.freq_hz, -2), round(pb.freq_hz, -2)} == {260e3}
        pairs = poles.match(a, b)
        assert all(abs(p.freq_hz - q.freq_hz) < 100 for p, q in pairs)    # each with its own pair
    # a pair far off in frequency is still matched to its neighbour, not swapped round
    shifted = [poles.pole(z_of(f + 1.5e3, r), T) for f, r, _, _ in SET]
    d, pa, pb = poles.worst_distance(shifted, ref)
    assert d == pytest.approx(2 * math.pi * 1.5e3 * T * 0.9996, rel=1e-3)
    assert all(abs(p.freq_hz - q.freq_hz - 1.5e3) < 100 for p, q in poles.match(shifted, ref))


def coloured(n, seed, rms):
    """White noise through a resonator at 250 kHz, Q 60 (as a solver's error rings in the ladder), rms given."""
    e = np.random.default_rng(seed).standard_normal(n)
    z = z_of(250e3, 1 - math.pi * 250e3 * T / 60)
    a1, a2 = 2 * z.real, -abs(z) ** 2
    y = np.zeros(n)
    for k in range(n):
        y[k] = e[k] + a1 * (y[k - 1] if k >= 1 else 0) + a2 * (y[k - 2] if k >= 2 else 0)
    return rms * y / np.std(y)


def test_standard_error_in_white_and_coloured_noise():
    rms, misses = 20e-6, {"white": [], "coloured": []}
    for seed in range(8):
        for kind in misses:
            e = rms * np.random.default_rng(seed).standard_normal(N) if kind == "white" else coloured(N, seed, rms)
            x = ring(SET) + e
            fit = poles.fit(x, 3, T)
            assert poles.residual_rms(x, fit) < 1.1 * rms
            assert all(p.resolved and 0 < p.error < 2e-5 for p in fit)
            misses[kind] += [abs(p.z - z_of(f, r)) / p.error for p, (f, r, _, _) in zip(fit, SET)]
    assert np.sqrt(np.mean(np.square(misses["white"]))) < 1.5                 # about as stated
    assert max(misses["white"]) < poles.K_SIGMA + 0.5
    # noise ringing 2 kHz from the 252 kHz pole: the modes take up part of it, so the errors read low (see the
    # docstring), but within a few times (the white form reads 10 times low here)
    assert np.sqrt(np.mean(np.square(misses["coloured"]))) < 4


def known(poles_at, error):
    """Fitted poles with a given standard error, resolved."""
    return [dataclasses.replace(poles.pole(z, T), error=error, resolved=True) for z in poles_at]


def test_compare_decides_against_the_limit():
    zs = [z_of(f, r) for f, r, _, _ in SET]
    ref = known(zs, 0.0)
    figure, rows = poles.compare(known([z + 2e-5 for z in zs], 4e-6), ref, 1e-4)     # 2e-5 +- 1.2e-5: under
    assert figure == pytest.approx(2e-5, rel=1e-6) and all(counted for *_, counted in rows)
    far = known([z * cmath.exp(2j * math.pi * 1.5e3 * T) for z in zs], 4e-5)         # 2.36e-3 +- 1.2e-4: over
    assert poles.compare(far, ref, 1e-4)[0] == pytest.approx(2 * math.pi * 1.5e3 * T * 0.9996, rel=1e-3)
    with pytest.raises(MeasureError, match="undecided"):
        poles.compare(known([z + 1.1e-4 for z in zs], 4e-6), ref, 1e-4)               # 1.1e-4 +- 1.2e-5
    with pytest.raises(MeasureError, match="undecided"):
        poles.compare(known([z + 5e-5 for z in zs], 4e-5), ref, 1e-4)                 # 5e-5 +- 1.2e-4
    # the 252 kHz pair not resolved and far off: left out; the slowest (260 kHz, r 0.9996) counts
    mixed = known([zs[0] + 1e-3, zs[1] + 2e-5, zs[2] + 2e-5], 4e-6)
    mixed[0] = dataclasses.replace(mixed[0], resolved=False)
    figure, rows = poles.compare(mixed, ref, 1e-4)
    assert figure == pytest.approx(2e-5, rel=1e-6) and [counted for *_, counted in rows] == [False, True, True]
    mixed[1] = dataclasses.replace(mixed[1], resolved=False)
    with pytest.raises(MeasureError, match="slowest pair"):
        poles.compare(mixed, ref, 1e-4)


def test_short_record_raises():
    x = ring(SET)
    with pytest.raises(MeasureError, match="too short"):
        poles.fit(x[:poles.min_samples(3) - 1], 3, T)                         # fewer samples than the pencil needs
    for n in (60, 150):                                                       # 15 and 37.5 us in 20 uV of noise
        noisy = x[:n] + 20e-6 * np.random.default_rng(3).standard_normal(n)
        with pytest.raises(MeasureError, match="does not resolve"):
            poles.fit(noisy, 3, T)
    assert len(poles.fit(x[:300] + 20e-6 * np.random.default_rng(3).standard_normal(300), 3, T)) == 3


@pytest.mark.parametrize("bad", [[], None, "ring", np.full(N, np.nan), np.ones((2, N)), np.full(N, OFFSET)])
def test_missing_or_garbled_record_raises(bad):
    with pytest.raises(MeasureError):
        poles.fit(bad, 3, T)


def test_garbled_arguments_raise():
    x = ring(SET)
    x_nan = x.copy()
    x_nan[400] = np.nan
    with pytest.raises(MeasureError):
        poles.fit(x_nan, 3, T)
    with pytest.raises(MeasureError):
        poles.fit(x, 0, T)
    with pytest.raises(MeasureError):
        poles.fit(x, 3, -T)
    with pytest.raises(MeasureError, match="does not resolve"):
        poles.fit(ring(SET[:2]), 3, T)                                          # two pairs asked as three
    with pytest.raises(MeasureError):
        poles.compare(poles.fit(x, 3, T), poles.fit(x, 3, T), math.nan)
    with pytest.raises(MeasureError):
        poles.compare(known([1j], 0.0), poles.fit(x, 3, T), 1e-4)
    with pytest.raises(MeasureError):
        poles.match([], poles.fit(x, 3, T))
    with pytest.raises(MeasureError):
        poles.worst_distance(poles.fit(x, 3, T), poles.fit(x, 3, T)[:2])
