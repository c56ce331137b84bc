"""Measurement functions of bpf260, as the sign-off specification defines the figures.

Frequencies are in Hz, times in s and magnitudes in dB unless a name says otherwise
(centre_frequency_khz, bandwidth_khz). Every function raises MeasureError on missing,
garbled, NaN, non-monotonic or too-short input and wherever the answer is undecided;
nothing is extrapolated beyond the data.
"""
import math
from numbers import Real
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A figure could not be measured from the given data."""


def _curve(x, y, name="x", min_len=3):
    """Return x, y as float arrays: same length, finite, x strictly increasing."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1:
        raise MeasureError("expected one-dimensional arrays")
    if x.size != y.size:
        raise MeasureError(f"length mismatch: {name} has {x.size}, values have {y.size}")
    if x.size < min_len:
        raise MeasureError(f"too few points: {x.size} < {min_len}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("NaN or infinite value in input")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return x, y


def _band(band, x):
    """Return a caller's band (f_lo, f_hi) as floats, checked: finite, ordered, inside the data."""
    try:
        f_lo, f_hi = (float(b) for b in band)
    except (TypeError, ValueError):
        raise MeasureError(f"band must be two numbers (f_lo, f_hi), got {band!r}") from None
    if not (math.isfinite(f_lo) and math.isfinite(f_hi)):
        raise MeasureError("band limits must be finite")
    if not f_lo < f_hi:
        raise MeasureError(f"band limits out of order: ({f_lo}, {f_hi})")
    if f_lo < x[0] or f_hi > x[-1]:
        raise MeasureError(f"band ({f_lo}, {f_hi}) is not inside the data ({x[0]}, {x[-1]})")
    return f_lo, f_hi


def _crossing(x0, y0, x1, y1, level):
    """x where the straight line through (x0, y0), (x1, y1) reaches level."""
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


HALF_POWER_DB = 10 * math.log10(2)  # the "3 dB" of a -3 dB edge: half power, 3.0103 dB


def band_edges(f, mag_db, drop_db=HALF_POWER_DB):
    """Lower and upper -3 dB edges (Hz), referred to the passband maximum.

    Searching outward from the maximum, each edge is the first point where the
    magnitude falls to drop_db (half power) below the maximum, found by linear
    interpolation of the dB curve between the two samples that bracket the crossing.
    """
    f, m = _curve(f, mag_db, "f")
    k = int(np.argmax(m))
    level = m[k] - drop_db
    below = np.nonzero(m[k:] <= level)[0]
    above = np.nonzero(m[:k + 1] <= level)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("a -3 dB edge is not inside the data")
    i = k + below[0]
    j = above[-1]
    f_hi = _crossing(f[i - 1], m[i - 1], f[i], m[i], level)
    f_lo = _crossing(f[j], m[j], f[j + 1], m[j + 1], level)
    return f_lo, f_hi


def centre_frequency_khz(f, mag_db):
    """Centre frequency (kHz): the geometric mean of the -3 dB edges."""
    f_lo, f_hi = band_edges(f, mag_db)
    return math.sqrt(f_lo * f_hi) / 1e3


def bandwidth_khz(f, mag_db):
    """-3 dB bandwidth (kHz): upper minus lower -3 dB edge, referred to the passband maximum."""
    f_lo, f_hi = band_edges(f, mag_db)
    return (f_hi - f_lo) / 1e3


def ripple_db(f, mag_db, band):
    """Passband ripple (dB): max minus min of the magnitude over band = (f_lo, f_hi).

    The curve is taken at the band limits (linear interpolation in dB) and at every
    sample between them; the band must hold at least three samples.
    """
    f, m = _curve(f, mag_db, "f")
    f_lo, f_hi = _band(band, f)
    inside = m[(f >= f_lo) & (f <= f_hi)]
    if inside.size < 3:
        raise MeasureError(f"only {inside.size} samples inside the ripple band")
    values = np.concatenate([inside, np.interp([f_lo, f_hi], f, m)])
    return float(values.max() - values.min())


def passband_ripple_db(f, mag_db, prominence_db=0.005):
    """Passband ripple (dB) of an equiripple passband: max minus min of the magnitude between its outermost
    local maxima inside the -3 dB band (the ripple and ripple bandwidth of the 1982 chip's evaluation,
    Table II). Returns (ripple, (f_lo, f_hi)), the band between those maxima. A maximum counts when it stands
    prominence_db above the valleys on both sides; a passband with a single maximum has no ripple band and
    raises, since its ripple is then undecided (the caller falls back to ripple_db over a given band).
    """
    f, m = _curve(f, mag_db, "f")
    lo, hi = band_edges(f, m)
    idx = np.nonzero((f >= lo) & (f <= hi))[0]
    if idx.size < 5:
        raise MeasureError(f"only {idx.size} samples inside the -3 dB band")
    seg = m[idx]
    peaks = [i for i in range(1, seg.size - 1) if seg[i] >= seg[i - 1] and seg[i] > seg[i + 1]]
    kept = [i for i in peaks
            if seg[i] - seg[:i].min() >= prominence_db and seg[i] - seg[i + 1:].min() >= prominence_db]
    if len(kept) < 2:
        raise MeasureError(f"{len(kept)} passband maximum found: no ripple band")
    a, b = kept[0], kept[-1]
    return float(seg[a:b + 1].max() - seg[a:b + 1].min()), (float(f[idx[a]]), float(f[idx[b]]))


def rejection_db(f, mag_db, fc, offset=20e3):
    """Rejection (positive dB) from offset outward: (attenuation, frequency of the worst point).

    The attenuation is the passband maximum (the largest magnitude with |f - fc| <
    offset) minus the magnitude, and the figure is its smallest value over all
    frequencies with |f - fc| >= offset in the data, the curve at fc -+ offset
    (linear interpolation in dB) included. Both sides must hold data at or beyond
    the offset.
    """
    f, m = _curve(f, mag_db, "f")
    if not (math.isfinite(fc) and math.isfinite(offset) and offset > 0):
        raise MeasureError("fc and offset must be finite, offset > 0")
    f_lo, f_hi = fc - offset, fc + offset
    if f[0] > f_lo or f[-1] < f_hi:
        raise MeasureError(f"no data at or beyond {offset} Hz from {fc} Hz on both sides")
    passband = m[np.abs(f - fc) < offset]
    if passband.size == 0:
        raise MeasureError("no passband data within the offset of fc")
    outside = np.abs(f - fc) >= offset
    fs = np.concatenate([f[outside], [f_lo, f_hi]])
    ms = np.concatenate([m[outside], np.interp([f_lo, f_hi], f, m)])
    k = int(np.argmax(ms))
    return float(passband.max() - ms[k]), float(fs[k])


def notch_frequency(f, mag_db, window):
    """Notch frequency (Hz): the deepest point of the magnitude inside window = (f_lo, f_hi).

    The discrete minimum is refined by a parabola through the dB values of it and its
    two neighbours; a minimum at the window's edge raises.
    """
    f, m = _curve(f, mag_db, "f")
    f_lo, f_hi = _band(window, f)
    idx = np.nonzero((f >= f_lo) & (f <= f_hi))[0]
    if idx.size < 3:
        raise MeasureError(f"only {idx.size} samples inside the notch window")
    k = idx[int(np.argmin(m[idx]))]
    if k in (idx[0], idx[-1]):
        raise MeasureError("the minimum lies at the window's edge")
    x0, x1, x2 = f[k - 1:k + 2]
    y0, y1, y2 = m[k - 1:k + 2]
    den = (x1 - x0) * (y1 - y2) - (x1 - x2) * (y1 - y0)
    if den == 0:
        raise MeasureError("flat minimum: notch frequency undecided")
    return float(x1 - 0.5 * ((x1 - x0) ** 2 * (y1 - y2) - (x1 - x2) ** 2 * (y1 - y0)) / den)


def _mean(t, v):
    """Time-weighted (trapezoidal) mean of v over t."""
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / (2 * (t[-1] - t[0])))


def settling_time(t, v, t_step, tol=1e-3, v_final=None, hold=None):
    """Settling time (s) to tol (0.1 %) after a step at t_step.

    The time after t_step from which |v - v_final| stays within tol*|step| until the
    end of the record, the entry found by linear interpolation between samples.
    step = v_final - v_initial; v_initial is the last sample before t_step; v_final is
    the caller's value or the time-weighted mean of v over the last hold window.
    hold (default 20 % of the record after t_step) is also the least time the record
    must run on after the entry: a shorter record, or one that never enters the band,
    raises.
    """
    t, v = _curve(t, v, "t")
    before = np.nonzero(t < t_step)[0]
    if before.size == 0 or t[-1] <= t_step:
        raise MeasureError("the record does not span the step time")
    if not 0 < tol < 1:
        raise MeasureError(f"tol out of range: {tol}")
    if hold is None:
        hold = 0.2 * (t[-1] - t_step)
    if not 0 < hold < t[-1] - t_step:
        raise MeasureError(f"hold {hold} s does not fit in the record after the step")
    if v_final is None:
        last = t >= t[-1] - hold
        if np.count_nonzero(last) < 2:
            raise MeasureError("fewer than two samples in the final hold window")
        v_final = _mean(t[last], v[last])
    v_final = _number(v_final, "v_final")
    step = v_final - v[before[-1]]
    band = tol * abs(step)
    if band == 0:
        raise MeasureError("zero step")
    after = np.nonzero(t >= t_step)[0]
    out = after[np.abs(v[after] - v_final) > band]
    if out.size == 0 or out[-1] == t.size - 1:
        raise MeasureError("the waveform does not stay inside the settling band")
    k = out[-1]
    edge = v_final + math.copysign(band, v[k] - v_final)
    t_in = _crossing(t[k], v[k], t[k + 1], v[k + 1], edge)
    if t[-1] - t_in < hold:
        raise MeasureError(f"record ends {t[-1] - t_in:.3g} s after settling, short of the hold {hold:.3g} s")
    return float(t_in - t_step)


def tone(t, v, f, n_cycles, t_end=None, points_per_cycle=None):
    """Amplitude (peak) and phase (deg) of the tone f in v, with v = A cos(2 pi f t + phi).

    A one-bin DFT (least-squares fit of cos, sin and an offset) over exactly n_cycles
    whole cycles counted back from t_end (default: the end of the record), after
    linear interpolation onto a uniform grid (points_per_cycle, default at least 256
    and at least twice the data density).
    """
    t, v = _curve(t, v, "t")
    if not (math.isfinite(f) and f > 0):
        raise MeasureError(f"bad frequency {f}")
    if isinstance(n_cycles, bool) or int(n_cycles) != n_cycles or n_cycles < 1:
        raise MeasureError(f"n_cycles must be a positive whole number, got {n_cycles}")
    n_cycles = int(n_cycles)
    t_end = t[-1] if t_end is None else t_end
    if not t[0] < t_end <= t[-1]:
        raise MeasureError(f"end time {t_end} outside the record")
    t0 = t_end - n_cycles / f
    if t0 < t[0]:
        raise MeasureError(f"the record holds fewer than {n_cycles} whole cycles before {t_end}")
    if points_per_cycle is None:
        density = np.count_nonzero((t >= t0) & (t <= t_end)) / n_cycles
        points_per_cycle = max(256, int(math.ceil(2 * density)))
    n = n_cycles * int(points_per_cycle)
    tu = t0 + np.arange(n) * (n_cycles / f) / n
    w = 2 * math.pi * f * tu
    basis = np.column_stack([np.cos(w), np.sin(w), np.ones(n)])
    (a, b, _), *_ = np.linalg.lstsq(basis, np.interp(tu, t, v), rcond=None)
    return float(math.hypot(a, b)), float(math.degrees(math.atan2(-b, a)))


def entry_time(t, v, v_final, band, min_hold):
    """The time from which |v - v_final| stays within an absolute band (V) to the end of the record (start-up:
    20 mV of the final common mode). The entry is interpolated between samples; a record that is never inside,
    or that ends less than min_hold (s) after the entry, raises (undecided)."""
    t, v = _curve(t, v, "t")
    v_final, band, min_hold = _number(v_final, "v_final"), _number(band, "band"), _number(min_hold, "min_hold")
    if band <= 0 or min_hold <= 0:
        raise MeasureError("band and min_hold must be positive")
    out = np.nonzero(np.abs(v - v_final) > band)[0]
    if out.size == 0:
        t_in = float(t[0])
    elif out[-1] == t.size - 1:
        raise MeasureError("the record ends outside the band")
    else:
        k = out[-1]
        t_in = _crossing(t[k], v[k], t[k + 1], v[k + 1], v_final + math.copysign(band, v[k] - v_final))
    if t[-1] - t_in < min_hold:
        raise MeasureError(f"the record ends {t[-1] - t_in:.3g} s after entering the band, short of {min_hold:.3g} s")
    return float(t_in)


def tones_sampled(t, v, freqs, t0, t1):
    """Amplitudes (peak) and phases (deg, v = A cos(2 pi f t + phi)) of several tones in a sampled record: one
    least-squares fit of cos and sin of every tone plus an offset to the samples with t0 <= t <= t1, used as they
    are (a clocked output read once a period, where it holds). The window should hold whole cycles of every
    tone, so the tones are orthogonal; it must hold at least 4 samples per fitted term, and the tones must be
    resolvable in it (spaced by at least 1/(t1 - t0)), or the result is undecided and raises."""
    t, v = _curve(t, v, "t")
    freqs = [float(f) for f in freqs]
    if not freqs or any(not (math.isfinite(f) and f > 0) for f in freqs):
        raise MeasureError(f"bad frequencies {freqs}")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window ({t0}, {t1}) outside the record ({t[0]}, {t[-1]})")
    sel = (t >= t0) & (t <= t1)
    ts, vs = t[sel], v[sel]
    if ts.size < 4 * (2 * len(freqs) + 1):
        raise MeasureError(f"only {ts.size} samples in the window")
    span = ts.size * float(np.median(np.diff(ts)))   # N samples stand for N sample periods
    fs = sorted(freqs)
    if any(b - a < 1 / span * (1 - 1e-6) for a, b in zip(fs, fs[1:])):
        raise MeasureError(f"tones {fs} not resolvable in a {span:.3g} s window")
    cols = []
    for f in freqs:
        w = 2 * math.pi * f * ts
        cols += [np.cos(w), np.sin(w)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols + [np.ones(ts.size)]), vs, rcond=None)
    return [(float(math.hypot(coef[2 * k], coef[2 * k + 1])), float(math.degrees(math.atan2(-coef[2 * k + 1], coef[2 * k]))))
            for k in range(len(freqs))]


def _number(x, name):
    """x as a float; raises unless it is a finite real number (bool excluded)."""
    if isinstance(x, bool) or not isinstance(x, Real) or not math.isfinite(x):
        raise MeasureError(f"{name} is not a finite number: {x!r}")
    return float(x)


def db_error(a, b):
    """Amplitude error (dB) of a against b: 20 log10 |a/b|."""
    a, b = _number(a, "a"), _number(b, "b")
    if a == 0 or b == 0:
        raise MeasureError("zero amplitude")
    return 20 * math.log10(abs(a / b))


def abs_db_error(a, b):
    """Amplitude error (dB) as a positive figure: |20 log10 |a/b||."""
    return abs(db_error(a, b))


def phase_difference(p, q):
    """Phase difference p - q (deg), wrapped to (-180, 180]."""
    d = (_number(p, "p") - _number(q, "q")) % 360.0
    return d - 360.0 if d > 180.0 else d


def worst(values, sense):
    """Worst of values (dict name -> number): (name, value); sense 'max' or 'min' is the worst direction.

    Ties go to the first name in sorted order, so the pick does not depend on dict order.
    """
    if sense not in ("max", "min"):
        raise MeasureError(f"sense must be 'max' or 'min', got {sense!r}")
    if not isinstance(values, dict) or not values:
        raise MeasureError("no values to pick from")
    items = sorted(((k, _number(x, k)) for k, x in values.items()), key=lambda kv: str(kv[0]))
    sign = -1.0 if sense == "max" else 1.0
    return min(items, key=lambda kv: sign * kv[1])


def read_wrdata(path, n_vectors):
    """Read an ngspice wrdata file holding n_vectors real vectors: (x, [y1, y2, ...]).

    Columns are x y1 x y2 ...; every x column must be equal. An exact repeat of the
    previous x is dropped (ngspice repeats the last time point); a decreasing x, a
    wrong column count, a non-number or NaN raises. Complex vectors are written by
    ngspice as three columns and are not accepted: write vdb()/vp() or re()/im().
    """
    if isinstance(n_vectors, bool) or not isinstance(n_vectors, int) or n_vectors < 1:
        raise MeasureError(f"n_vectors must be a positive integer, got {n_vectors!r}")
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"missing file {p}")
    rows = []
    for lineno, line in enumerate(p.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * n_vectors:
            raise MeasureError(f"{p}:{lineno}: {len(fields)} columns, expected {2 * n_vectors}")
        try:
            row = [float(s) for s in fields]
        except ValueError:
            raise MeasureError(f"{p}:{lineno}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise MeasureError(f"{p}:{lineno}: NaN or infinite value")
        rows.append(row)
    if not rows:
        raise MeasureError(f"empty file {p}")
    data = np.array(rows)
    x = data[:, 0]
    if np.any(data[:, 0::2] != x[:, None]):
        raise MeasureError(f"{p}: x columns differ")
    dx = np.diff(x)
    if np.any(dx < 0):
        raise MeasureError(f"{p}: x decreases after data row {int(np.argmax(dx < 0)) + 1}")
    keep = np.concatenate([[True], dx > 0])
    data = data[keep]
    return data[:, 0], [data[:, 2 * i + 1] for i in range(n_vectors)]


def offset_sampled(t, v, freqs, t0, t1):
    """DC offset of a sampled record together with a ring near the given frequencies: one least-squares fit of
    an offset plus cos and sin of every frequency to the samples with t0 <= t <= t1, used as they are (a clocked
    output read once a period, where it holds). Fitting the ring with the offset keeps a slowly decaying ring
    (the release from reset rings at the passband) from biasing the DC. Returns (dc, [peak amplitude of each
    frequency]). The window must hold at least 4 samples per fitted term and resolve the frequencies (spaced by
    at least 1/(t1 - t0)), or the result is undecided and raises."""
    t, v = _curve(t, v, "t")
    try:
        freqs = [float(f) for f in freqs]
    except (TypeError, ValueError):
        raise MeasureError(f"bad frequencies {freqs!r}") from None
    if not freqs or any(not (math.isfinite(f) and f > 0) for f in freqs):
        raise MeasureError(f"bad frequencies {freqs}")
    t0, t1 = _number(t0, "t0"), _number(t1, "t1")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window ({t0}, {t1}) outside the record ({t[0]}, {t[-1]})")
    sel = (t >= t0) & (t <= t1)
    ts, vs = t[sel], v[sel]
    if ts.size < 4 * (2 * len(freqs) + 1):
        raise MeasureError(f"only {ts.size} samples in the window")
    span = ts.size * float(np.median(np.diff(ts)))
    fs = sorted(freqs)
    if any(b - a < 1 / span * (1 - 1e-6) for a, b in zip(fs, fs[1:])):
        raise MeasureError(f"frequencies {fs} not resolvable in a {span:.3g} s window")
    cols = [np.ones(ts.size)]
    for f in freqs:
        w = 2 * math.pi * f * ts
        cols += [np.cos(w), np.sin(w)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), vs, rcond=None)
    return float(coef[0]), [float(math.hypot(coef[1 + 2 * k], coef[2 + 2 * k])) for k in range(len(freqs))]


def steady_mean(t, v, t0, t1, tol):
    """Mean of v over t0 <= t <= t1 (a reference taken where a figure is steady), and its spread (max - min);
    raises if the spread exceeds tol (not steady: a reference there would move with the instant chosen) or the
    window holds fewer than 3 samples."""
    t, v = _curve(t, v, "t")
    t0, t1, tol = _number(t0, "t0"), _number(t1, "t1"), _number(tol, "tol")
    if tol <= 0:
        raise MeasureError("tol must be positive")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window ({t0}, {t1}) outside the record ({t[0]}, {t[-1]})")
    vs = v[(t >= t0) & (t <= t1)]
    if vs.size < 3:
        raise MeasureError(f"only {vs.size} samples in the window")
    spread = float(vs.max() - vs.min())
    if spread > tol:
        raise MeasureError(f"not steady: spread {spread:.4g} over ({t0:.4g}, {t1:.4g}) exceeds {tol:.4g}")
    return float(np.mean(vs)), spread


def peaks(signals):
    """The largest magnitude of each record: dict name -> array becomes dict name -> max |v| (the peaks of the
    inner integrators' differential outputs, to set against their swing). Pick the worst with worst(.., 'max')."""
    if not isinstance(signals, dict) or not signals:
        raise MeasureError("no records")
    out = {}
    for name, v in signals.items():
        v = np.asarray(v, dtype=float)
        if v.ndim != 1 or v.size == 0:
            raise MeasureError(f"{name}: expected a non-empty one-dimensional record")
        if not np.all(np.isfinite(v)):
            raise MeasureError(f"{name}: NaN or infinite value")
        out[name] = float(np.max(np.abs(v)))
    return out


def mean_between(t, v, t0, t1):
    """Time-weighted mean of v from t0 to t1 (s); the record must cover [t0, t1] with points inside it."""
    t, v = _curve(t, v, "t")
    if not t0 < t1:
        raise MeasureError(f"empty window {t0:.4g} to {t1:.4g} s")
    if t[0] > t0 or t[-1] < t1:
        raise MeasureError(f"the record ({t[0]:.4g} to {t[-1]:.4g} s) does not cover {t0:.4g} to {t1:.4g} s")
    inside = (t > t0) & (t < t1)
    ts = np.concatenate([[t0], t[inside], [t1]])
    vs = np.concatenate([[np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]])
    return _mean(ts, vs)
