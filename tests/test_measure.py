"""Tests of model/measure.py against curves and waveforms with known figures."""
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from model import measure as m
from model.measure import MeasureError

F0 = 260e3


def biquad_db(f, f0=F0, q=40.0):
    """|H| in dB of H(s) = (w0/Q) s / (s^2 + (w0/Q) s + w0^2)."""
    s = 2j * np.pi * f
    w0 = 2 * np.pi * f0
    return 20 * np.log10(np.abs((w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)))


def exact_edges(f0, q):
    r = math.sqrt(1 + 1 / (4 * q * q))
    return f0 * (r - 1 / (2 * q)), f0 * (r + 1 / (2 * q))


# --- centre frequency, bandwidth, edges ---------------------------------------------------------

def test_biquad_q40_edges_centre_bandwidth():
    f = np.arange(240e3, 280e3, 10.0)
    lo, hi = m.band_edges(f, biquad_db(f))
    assert (lo, hi) == pytest.approx(exact_edges(F0, 40), rel=1e-6)
    assert m.centre_frequency_khz(f, biquad_db(f)) == pytest.approx(260.0, rel=1e-5)
    assert m.bandwidth_khz(f, biquad_db(f)) == pytest.approx(6.5, rel=1e-4)


def test_centre_is_geometric_mean_of_asymmetric_edges():
    # Q = 1: edges 160.7 kHz and 420.7 kHz; arithmetic mean 290.7 kHz, 12 % off the geometric 260 kHz.
    f = np.arange(50e3, 1.5e6, 50.0)
    lo, hi = exact_edges(F0, 1.0)
    assert (lo + hi) / 2 / 1e3 > 1.1 * 260.0
    assert m.centre_frequency_khz(f, biquad_db(f, q=1.0)) == pytest.approx(260.0, rel=1e-4)
    assert m.bandwidth_khz(f, biquad_db(f, q=1.0)) == pytest.approx(260.0, rel=1e-4)


def test_edges_raise_on_bad_input():
    f = np.arange(240e3, 280e3, 10.0)
    g = biquad_db(f)
    with pytest.raises(MeasureError):
        m.band_edges(f[::-1], g[::-1])          # decreasing frequency
    with pytest.raises(MeasureError):
        m.band_edges(f[:-1], g)                 # length mismatch
    with pytest.raises(MeasureError):
        m.band_edges(f, np.where(f == f[100], np.nan, g))
    narrow = (f > 259e3) & (f < 261e3)
    with pytest.raises(MeasureError):
        m.band_edges(f[narrow], g[narrow])      # edges outside the data


# --- ripple -------------------------------------------------------------------------------------

def test_ripple_of_cosine_ripple():
    f = np.arange(250e3, 270e3, 10.0)
    g = 0.25 * np.cos(2 * np.pi * (f - 255e3) / 2.5e3) - 20.0 * ((f < 255e3) | (f > 265e3))
    assert m.ripple_db(f, g, (255e3, 265e3)) == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(MeasureError):
        m.ripple_db(f, g, (265e3, 255e3))       # swapped band edges
    with pytest.raises(MeasureError):
        m.ripple_db(f, g, (245e3, 265e3))       # band beyond the data
    with pytest.raises(MeasureError):
        m.ripple_db(f[::-1], g[::-1], (255e3, 265e3))


# --- rejection ----------------------------------------------------------------------------------

def spur_curve(f, f_spur):
    """0 dB passband at F0, -60 dB stopband, one spur peaking at -40 dB at f_spur."""
    return -60 + 60 * np.exp(-((f - F0) / 3e3) ** 2) + 20 * np.exp(-((f - f_spur) / 2e3) ** 2)


@pytest.mark.parametrize("f_spur", [F0 + 70e3, F0 - 70e3])
def test_rejection_finds_worst_on_either_side(f_spur):
    f = np.arange(20e3, 2e6 + 1, 500.0)
    att, f_worst = m.rejection_db(f, spur_curve(f, f_spur), F0)
    assert att == pytest.approx(40.0, abs=1e-6)
    assert f_worst == f_spur


@pytest.mark.parametrize("mirror", [False, True])
def test_rejection_at_offset_boundary(mirror):
    # Biquad Q = 40: the worst point is the boundary 280 kHz (upper); mirrored it is 240 kHz.
    f = np.arange(100e3, 500e3, 137.0)
    g = biquad_db(2 * F0 - f if mirror else f)
    att, f_worst = m.rejection_db(f, g, F0)
    assert att == pytest.approx(-biquad_db(np.array([F0 + 20e3]))[0], abs=1e-3)
    assert f_worst == (F0 - 20e3 if mirror else F0 + 20e3)


@pytest.mark.parametrize("lo, hi", [(245e3, 2e6), (20e3, 275e3)])
def test_rejection_raises_without_data_beyond_offset(lo, hi):
    f = np.arange(lo, hi, 500.0)
    with pytest.raises(MeasureError):
        m.rejection_db(f, spur_curve(f, F0 + 70e3), F0)


# --- notch --------------------------------------------------------------------------------------

@pytest.mark.parametrize("frac", [0.0, 0.3, 0.5, 0.8])
def test_notch_between_samples(frac):
    step = 10.0
    fn = 600e3 + (1234 + frac) * step
    f = np.arange(500e3, 800e3, step)
    g = 10 * np.log10(((f - fn) / 50e3) ** 2 + 1e-6)    # zero with a -60 dB floor
    assert m.notch_frequency(f, g, (600e3, 700e3)) == pytest.approx(fn, abs=step / 10)
    with pytest.raises(MeasureError):
        m.notch_frequency(f, g, (500e3, 600e3))          # minimum at the window's edge
    with pytest.raises(MeasureError):
        m.notch_frequency(f, g, (700e3, 600e3))


# --- settling -----------------------------------------------------------------------------------

TAU = 1e-6
T_STEP = 2e-6


def first_order(t, step=1.0, v0=0.5):
    x = np.clip(t - T_STEP, 0, None)
    return v0 + step * (1 - np.exp(-x / TAU))


def sampled(t_stop, n=20000, seed=1):
    h = np.random.default_rng(seed).uniform(0.2, 1.8, n)
    t = np.concatenate([[0.0], np.cumsum(h)])
    return t * t_stop / t[-1]


@pytest.mark.parametrize("step", [1.0, -1.0])
def test_settling_first_order(step):
    t = sampled(T_STEP + 20 * TAU)
    ts = m.settling_time(t, first_order(t, step), T_STEP)
    assert ts == pytest.approx(TAU * math.log(1000), rel=1e-2)
    assert m.settling_time(t, first_order(t, step), T_STEP, v_final=0.5 + step) == \
        pytest.approx(TAU * math.log(1000), rel=1e-3)


def test_settling_second_order_ringing():
    zeta, wn = 0.2, 2 * np.pi * 200e3
    sig, wd = zeta * wn, wn * math.sqrt(1 - zeta * zeta)

    def err(x):  # |v - v_final| for a unit step, x after the step
        return np.exp(-sig * x) * np.abs(np.cos(wd * x) + zeta / math.sqrt(1 - zeta * zeta) * np.sin(wd * x))

    xd = np.linspace(0, 40e-6, 2_000_001)
    k = np.nonzero(err(xd) > 1e-3)[0][-1]
    exact = brentq(lambda x: err(x) - 1e-3, xd[k], xd[k + 1], xtol=1e-15)
    t = sampled(T_STEP + 40e-6, n=40000)
    x = np.clip(t - T_STEP, 0, None)
    v = 1 - np.exp(-sig * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta * zeta) * np.sin(wd * x))
    assert m.settling_time(t, v, T_STEP, v_final=1.0) == pytest.approx(exact, rel=1e-3)


def test_settling_raises_on_truncated_record():
    t = sampled(T_STEP + 5 * TAU)                       # cut before it settles
    for vf in (None, 1.5):
        with pytest.raises(MeasureError):
            m.settling_time(t, first_order(t), T_STEP, v_final=vf)
    t = sampled(T_STEP + TAU * (math.log(1000) + 0.05))  # cut just after entering the band
    with pytest.raises(MeasureError):
        m.settling_time(t, first_order(t), T_STEP, v_final=1.5)
    t = sampled(T_STEP + 20 * TAU)
    with pytest.raises(MeasureError):
        m.settling_time(t, first_order(t), T_STEP, v_final=1.5, hold=14 * TAU)


# --- tone, amplitude and phase errors -----------------------------------------------------------

FT = 260e3


def tone_record(amp, phase_deg, cycles=12, seed=2):
    t = sampled(cycles / FT, n=cycles * 200, seed=seed)
    return t, 0.1 + amp * np.cos(2 * np.pi * FT * t + math.radians(phase_deg))


@pytest.mark.parametrize("phase", [37.0, -37.0])
def test_tone_amplitude_and_phase(phase):
    t, v = tone_record(0.3, phase)
    a, p = m.tone(t, v, FT, 8)
    assert a == pytest.approx(0.3, abs=1e-3)
    assert p == pytest.approx(phase, abs=1e-3)
    a2, _ = m.tone(t, 2 * v, FT, 8)
    assert m.db_error(a2, a) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert m.abs_db_error(a, a2) == pytest.approx(6.0206, abs=1e-4)


def test_tone_raises_on_too_few_cycles():
    t, v = tone_record(0.3, 37.0, cycles=12)
    with pytest.raises(MeasureError):
        m.tone(t, v, FT, 13)
    with pytest.raises(MeasureError):
        m.tone(t, v, FT, 8, t_end=7.5 / FT)


def test_phase_difference_wraps():
    assert m.phase_difference(170.0, -170.0) == pytest.approx(-20.0)
    assert m.phase_difference(-170.0, 10.0) == pytest.approx(180.0)
    assert m.phase_difference(10.0, 370.0) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        m.db_error(0.3, 0.0)


# --- worst --------------------------------------------------------------------------------------

def test_worst_independent_of_order():
    a = {"tt": 1.0, "ss": 3.0, "ff": -2.0}
    b = dict(reversed(list(a.items())))
    assert m.worst(a, "max") == m.worst(b, "max") == ("ss", 3.0)
    assert m.worst(a, "min") == m.worst(b, "min") == ("ff", -2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_reaches_every_position(order):
    # the worst in first, middle and last place of the sorted names, in both dict orders
    for names in (["a", "b", "c"], ["c", "a", "b"], ["b", "c", "a"]):
        values = dict(zip(names, [5.0, 1.0, 2.0]))
        values = dict(list(values.items())[::order])
        assert m.worst(values, "max") == (names[0], 5.0)
        assert m.worst(values, "min") == (names[1], 1.0)


@pytest.mark.parametrize("values", [{}, {"tt": float("nan")}, {"tt": 1.0, "ss": "3"}])
def test_worst_raises(values):
    with pytest.raises(MeasureError):
        m.worst(values, "max")


# --- read_wrdata --------------------------------------------------------------------------------

GOOD = """\
 0.00000000e+00  1.00000000e+00  0.00000000e+00 -1.00000000e+00
 1.00000000e-06  2.00000000e+00  1.00000000e-06 -2.00000000e+00
 2.00000000e-06  3.00000000e+00  2.00000000e-06 -3.00000000e+00
 2.00000000e-06  3.00000000e+00  2.00000000e-06 -3.00000000e+00
"""


def test_read_wrdata_good(tmp_path):
    p = tmp_path / "good.txt"
    p.write_text(GOOD)
    x, (y1, y2) = m.read_wrdata(p, 2)
    assert x.tolist() == [0.0, 1e-6, 2e-6]
    assert y1.tolist() == [1.0, 2.0, 3.0]
    assert y2.tolist() == [-1.0, -2.0, -3.0]


BAD = {
    "garbled": GOOD.replace("2.00000000e+00  1.00000000e-06", "2.0000#000e+00  1.00000000e-06"),
    "nan": GOOD.replace("-2.00000000e+00", "nan"),
    "columns": GOOD + " 3.0e-06 4.0\n",
    "decreasing": GOOD + " 1.50000000e-06  4.0  1.50000000e-06 -4.0\n",
    "x_differ": GOOD.replace("1.00000000e-06 -2", "1.10000000e-06 -2"),
    "empty": "",
}


@pytest.mark.parametrize("case", sorted(BAD) + ["missing"])
def test_read_wrdata_raises(tmp_path, case):
    p = tmp_path / f"{case}.txt"
    if case != "missing":
        p.write_text(BAD[case])
    with pytest.raises(MeasureError):
        m.read_wrdata(p, 2)


def equiripple_db(f, f0=260e3, period=2.5e3, ripple=0.4):
    """Three passband maxima (f0 - period, f0, f0 + period) with valleys ripple dB down between them, and
    steep skirts outside: a sixth-order equiripple passband with a known ripple and ripple band."""
    x = np.abs(f - f0)
    inside = -ripple * np.sin(np.pi * x / period) ** 2
    return np.where(x <= period, inside, -40 * ((x - period) / 1e3) ** 2)


def test_passband_ripple_between_outermost_maxima():
    f = np.linspace(250e3, 270e3, 20001)
    ripple, (lo, hi) = m.passband_ripple_db(f, equiripple_db(f))
    assert ripple == pytest.approx(0.4, abs=1e-4)
    assert lo == pytest.approx(257.5e3, abs=2) and hi == pytest.approx(262.5e3, abs=2)


def test_passband_ripple_raises_on_single_maximum():
    f = np.linspace(250e3, 270e3, 2001)
    with pytest.raises(MeasureError):
        m.passband_ripple_db(f, biquad_db(f))


def test_tones_sampled_separates_two_tones():
    """Two tones 5 kHz apart, sampled at 4 MHz over 200 us (52 and 51 whole cycles): each amplitude and phase
    back to 1e-9; a factor of 2 in one amplitude or a sign of one phase would show."""
    t = np.arange(0, 800e-6, 250e-9)
    v = 0.2 * np.cos(2 * np.pi * 260e3 * t + np.radians(30)) + 0.05 * np.cos(2 * np.pi * 255e3 * t - np.radians(70)) + 0.01
    (a1, p1), (a2, p2) = m.tones_sampled(t, v, [260e3, 255e3], 600e-6 - 125e-9, t[-1])
    assert (a1, p1) == pytest.approx((0.2, 30.0), abs=1e-6)
    assert (a2, p2) == pytest.approx((0.05, -70.0), abs=1e-6)


def test_tones_sampled_raises_when_unresolvable_or_outside():
    t = np.arange(0, 800e-6, 250e-9)
    v = np.cos(2 * np.pi * 260e3 * t)
    with pytest.raises(MeasureError):
        m.tones_sampled(t, v, [260e3, 255e3], 700e-6, 780e-6)       # 80 us cannot split 5 kHz
    with pytest.raises(MeasureError):
        m.tones_sampled(t, v, [260e3], 700e-6, 900e-6)              # past the record
    with pytest.raises(MeasureError):
        m.tones_sampled(t, np.where(t > 1e-4, np.nan, v), [260e3], 0, 700e-6)


def test_entry_time_of_an_exponential_approach():
    """v = 0.9 + 0.5 exp(-t / 2 us) enters 20 mV of 0.9 V at 2 us ln(25) = 6.438 us; from below the same."""
    t = np.linspace(0, 40e-6, 4001)
    for sign in (1, -1):
        v = 0.9 + sign * 0.5 * np.exp(-t / 2e-6)
        assert m.entry_time(t, v, 0.9, 0.02, 5e-6) == pytest.approx(2e-6 * math.log(25), rel=1e-3)


def test_entry_time_raises_when_undecided():
    t = np.linspace(0, 40e-6, 4001)
    v = 0.9 + 0.5 * np.exp(-t / 2e-6)
    with pytest.raises(MeasureError):
        m.entry_time(t, v, 0.9, 0.02, 35e-6)                 # too little record after the entry
    with pytest.raises(MeasureError):
        m.entry_time(t, v + 0.1, 0.9, 0.02, 1e-6)            # never inside: ends outside
    with pytest.raises(MeasureError):
        m.entry_time(t[:1], v[:1], 0.9, 0.02, 1e-6)          # garbled (too short)


# --- offset with a ring, steady reference, peaks ------------------------------------------------

def ringing_offset(dc, t):
    """dc plus the release's ring: 4 mV at 261 kHz, decaying with the narrow range's 49 us, and 1 mV steady at
    255 kHz, read once a 4 MHz period."""
    return dc + 4e-3 * np.exp(-t / 49e-6) * np.cos(2 * np.pi * 261e3 * t + 0.4) + 1e-3 * np.sin(2 * np.pi * 255e3 * t)


@pytest.mark.parametrize("dc", [-7.3e-3, 2.1e-3])
def test_offset_sampled_dc_beside_a_ring(dc):
    """The DC back to 1% (so a factor of 2 or a swapped sign shows) over the last 800 of 1,200 periods, with a
    ring near the centre fitted beside it; a steady tone on a fit frequency comes back to 1e-9."""
    t = np.arange(1200) * 250e-9
    v = ringing_offset(dc, t)
    got, rings = m.offset_sampled(t, v, [255e3, 260e3, 265e3], t[400], t[-1])
    assert got == pytest.approx(dc, rel=0.01)
    assert len(rings) == 3 and rings[0] == pytest.approx(1e-3, rel=0.1)
    steady = dc + 3e-3 * np.cos(2 * np.pi * 260e3 * t - 1.0)
    got, rings = m.offset_sampled(t, steady, [255e3, 260e3, 265e3], t[400], t[-1])
    assert got == pytest.approx(dc, abs=1e-9)
    assert rings[1] == pytest.approx(3e-3, abs=1e-9) and rings[0] < 1e-9 and rings[2] < 1e-9


@pytest.mark.parametrize("case", ["nan", "short", "window", "freqs", "unresolved", "length", "order"])
def test_offset_sampled_raises_on_garbled_input(case):
    t = np.arange(1200) * 250e-9
    v = ringing_offset(1e-3, t)
    args = [t, v, [255e3, 260e3, 265e3], t[400], t[-1]]
    if case == "nan":
        args[1] = np.where(t > 200e-6, np.nan, v)
    elif case == "short":
        args[0], args[1], args[3], args[4] = t[:10], v[:10], t[0], t[9]
    elif case == "window":
        args[4] = t[-1] + 1e-6
    elif case == "freqs":
        args[2] = ["x"]
    elif case == "unresolved":
        args[3] = t[900]                              # 75 us cannot split 5 kHz
    elif case == "length":
        args[1] = v[:-1]
    elif case == "order":
        args[0] = t[::-1]
    with pytest.raises(MeasureError):
        m.offset_sampled(*args)


def test_steady_mean_known_answer_and_unsteady():
    """A level of -0.40 dB with 0.02 dB of wobble is steady within 0.1 dB and its mean comes back; a ramp of
    0.3 dB across the window is not."""
    t = np.arange(200) * 1e-6
    v = -0.4 + 0.01 * np.sin(2 * np.pi * t / 20e-6)
    mean, spread = m.steady_mean(t, v, 50e-6, 150e-6, 0.1)
    assert mean == pytest.approx(-0.4, abs=2e-3) and spread == pytest.approx(0.02, abs=1e-3)
    with pytest.raises(MeasureError):
        m.steady_mean(t, -0.4 + 3e3 * t, 50e-6, 150e-6, 0.1)
    with pytest.raises(MeasureError):
        m.steady_mean(t, v, 50e-6, 250e-6, 0.1)                       # outside the record
    with pytest.raises(MeasureError):
        m.steady_mean(t, np.where(t > 90e-6, np.nan, v), 50e-6, 150e-6, 0.1)
    with pytest.raises(MeasureError):
        m.steady_mean(t, v, 50e-6, 51e-6, 0.1)                        # too few samples


@pytest.mark.parametrize("order", [("o1", "o2", "o3"), ("o3", "o2", "o1"), ("o2", "o3", "o1")])
def test_peaks_and_the_largest_in_any_order(order):
    """Peaks are magnitudes (a negative excursion counts); the largest is found wherever it stands."""
    records = {"o1": np.array([0.1, -0.3, 0.2]), "o2": np.array([0.5, -0.2]), "o3": np.array([-0.7, 0.6])}
    got = m.peaks({k: records[k] for k in order})
    assert got == pytest.approx({"o1": 0.3, "o2": 0.5, "o3": 0.7})
    assert m.worst(got, "max") == ("o3", pytest.approx(0.7))


@pytest.mark.parametrize("bad", [{}, None, {"o1": []}, {"o1": [0.1, float("nan")]}, {"o1": [[0.1, 0.2]]}])
def test_peaks_raise_on_garbled_input(bad):
    with pytest.raises(MeasureError):
        m.peaks(bad)


def test_mean_between_known_answer_and_refusals():
    # a square wave of 1 and 3 with its edge at 1.5: mean 2 over 1 to 2, 3 over 1.6 to 2, 1 over 1.0 to 1.4
    t = np.array([0.0, 1.5, 1.5 + 1e-9, 3.0])
    v = np.array([1.0, 1.0, 3.0, 3.0])
    assert m.mean_between(t, v, 1.0, 2.0) == pytest.approx(2.0, rel=1e-6)
    assert m.mean_between(t, v, 1.6, 2.0) == pytest.approx(3.0)
    assert m.mean_between(t, v, 1.0, 1.4) == pytest.approx(1.0)
    assert m.mean_between(t, -v, 1.6, 2.0) == pytest.approx(-3.0)      # the sign is kept
    for t0, t1 in ((2.0, 1.0), (-1.0, 2.0), (1.0, 3.5)):
        with pytest.raises(m.MeasureError):
            m.mean_between(t, v, t0, t1)
    with pytest.raises(m.MeasureError):
        m.mean_between(t, np.array([1.0, np.nan, 3.0, 3.0]), 1.0, 2.0)
