"""Poles of a sampled free ring (the once-a-period output after the input is off), and the matching of two pole sets.

A linear sampled system ringing freely, read once a period T, with an offset c0 on its output:

    x[n] = c0 + sum_k c_k z_k^n,   n = 0 .. N-1,   the z_k in complex-conjugate pairs

The first difference drops the offset and keeps every pole:

    d[n] = x[n+1] - x[n] = sum_k c_k (z_k - 1) z_k^n

Matrix pencil (Y. Hua and T. K. Sarkar, IEEE Trans. ASSP 38(5), 1990), for a start: the Hankel matrix of d, rows
d[i] .. d[i+L] (L a third of d's length), has rank M = 2 pairs without noise, and its M leading right singular
vectors V span the modes' columns (1, z_k, .., z_k^L). V1 (V without its last row) and V2 (without its first)
satisfy V2 = V1 Psi, and the poles are the eigenvalues of Psi = pinv(V1) V2. The record resolves M modes when its
M-th singular value stands SEPARATION times over the next, the largest of what noise and misfit leave; else the
fit raises (too short a record, or too few modes in it).

Least squares, from there: with the pencil's poles, c0 and the c_k by linear least squares on x (the constant term
carries the offset); then Gauss-Newton steps on the whole model, theta = (c0, Re z_k, Im z_k, Re c_k, Im c_k),

    x^[n] = c0 + sum_k 2 Re(c_k z_k^n),   J = dx^/dtheta:  dx^/dRe z_k = 2 Re(c_k n z_k^(n-1)),
    dx^/dIm z_k = -2 Im(c_k n z_k^(n-1)),  dx^/dRe c_k = 2 Re(z_k^n),  dx^/dIm c_k = -2 Im(z_k^n),  dx^/dc0 = 1,
    theta <- theta + J^+ (x - x^)   while the residual falls (at most GAUSS_NEWTON steps).

Standard errors, for a residual e = x - x^ that the resonators colour (least squares' sandwich form): with P = J^+
and R the residual's autocovariance r(k) = sum e[n] e[n+k] / (N - 4 pairs - 1), tapered by 1 - k / (L + 1) out to
L = LAG N,

    cov = P R P^T        (for a white residual: sigma^2 (J^T J)^-1, sigma^2 = r(0)),

and a pole's error is the rms of its distance, sqrt(var Re z + var Im z). It reads the noise from the residual,
which lacks what the modes took up, so it reads low for a residual coloured at the poles themselves: 2.5 to 3.2
times for noise ringing within 2 kHz of a pole at Q 20 to 60, where the white form reads 9 to 13 times low. A
pole is resolved when K_SIGMA errors lie within SPACING of its distance to the nearest other pole of the fit: the
fit tells it from its neighbours.

Each pole of the upper half plane stands for its pair. With s = ln(z) / T:

    radius r = |z|,   frequency f = |s| / (2 pi),   Q = |s| / (-2 Re s)

Two sets are matched one to one by the assignment of least total distance |z_a - z_b| over every assignment (a
few pairs: all of them are tried); worst_distance is the largest |z_a - z_b| over the matched pairs. compare()
takes the largest distance over the pairs resolved in both sets, and raises unless the slowest measured pair
(largest radius) is among them and the figure is decided against a limit: some counted pair's distance less
K_SIGMA combined errors sqrt(e_a^2 + e_b^2) over the limit, or every one's plus them under it.
Every function raises MeasureError on missing, garbled or too short input and wherever the answer is undecided.
"""

import dataclasses
import itertools
import math

import numpy as np

from model.measure import MeasureError

SEPARATION = 10       # the M-th singular value over the next: the record resolves M modes
GAUSS_NEWTON = 5      # steps of the least-squares fit after the pencil (each must lower the residual)
LAG = 0.5             # the residual's autocovariance out to this share of the record
K_SIGMA = 3           # standard errors that a resolved pole and a decided figure allow for
SPACING = 0.1         # a resolved pole: K_SIGMA errors within this share of its distance to the nearest pole


@dataclasses.dataclass(frozen=True)
class Pole:
    """One pole pair: z (upper half plane), radius, frequency (Hz), Q, the pair's peak amplitude at the record's
    first sample (2 |c_k|), the standard error of z (a distance in the z-plane) and whether it is resolved; the
    last three from fit(), nan and False for a pole given as a number."""

    z: complex
    radius: float
    freq_hz: float
    q: float
    amplitude: float = math.nan
    error: float = math.nan
    resolved: bool = False


def _record(x, min_len):
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("expected a one-dimensional record of numbers") from None
    if x.ndim != 1:
        raise MeasureError("expected a one-dimensional record of numbers")
    if x.size < min_len:
        raise MeasureError(f"record too short: {x.size} samples, the pencil needs at least {min_len}")
    if not np.all(np.isfinite(x)):
        raise MeasureError("NaN or infinite value in the record")
    return x


def _count(pairs):
    if isinstance(pairs, bool) or not isinstance(pairs, int) or pairs < 1:
        raise MeasureError(f"pairs must be a positive whole number, got {pairs!r}")
    return pairs


def _positive(value, name):
    if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def min_samples(pairs):
    """The shortest record x the pencil takes: L >= M, with d one sample shorter and L a third of it, M = 2 pairs."""
    return 3 * 2 * _count(pairs) + 2


def pencil(d, modes):
    """The `modes` poles of a record d (no offset) by the matrix pencil, as complex numbers; raises unless the
    record resolves that many modes (SEPARATION)."""
    lag = (d.size - 1) // 3
    hankel = np.lib.stride_tricks.sliding_window_view(d, lag + 1)        # rows d[i .. i + L]
    _, sv, vh = np.linalg.svd(hankel, full_matrices=False)
    if not sv[modes - 1] >= SEPARATION * sv[modes]:
        raise MeasureError(f"the record does not resolve {modes} modes: singular value {modes} is "
                           f"{sv[modes - 1] / sv[modes]:.3g} times the next, under {SEPARATION}")
    v = vh[:modes].conj().T                                              # (L + 1, M): the modes' columns
    return np.linalg.eigvals(np.linalg.pinv(v[:-1]) @ v[1:])


def pole(z, period):
    """The pole z as its pair's radius, frequency f = |s| / 2 pi and Q = |s| / (-2 Re s), s = ln(z) / T."""
    s = complex(np.log(z)) / _positive(period, "period")
    q = math.inf if s.real == 0 else abs(s) / (-2 * s.real)
    return Pole(complex(z), float(abs(z)), abs(s) / (2 * math.pi), q)


def _order(poles):
    return sorted(poles, key=lambda p: (p.freq_hz, p.radius))


def _amplitudes(x, zs):
    """Least-squares c0 and c_k of x[n] = c0 + sum (c_k z_k^n + conj) for the poles zs."""
    n = np.arange(x.size)
    both = np.concatenate([zs, zs.conj()])
    basis = np.column_stack([np.ones(x.size), both[None, :] ** n[:, None]])
    coef, *_ = np.linalg.lstsq(basis, x.astype(complex), rcond=None)
    return coef[0].real, coef[1:zs.size + 1]


def _modes(x, c0, zs, cs):
    """The fitted record c0 + sum 2 Re(c_k z_k^n) and its derivatives J by c0, Re z_k, Im z_k, Re c_k, Im c_k."""
    n = np.arange(x.size)[:, None]
    power = zs[None, :] ** n                                              # z_k^n
    slope = cs[None, :] * n * zs[None, :] ** np.maximum(n - 1, 0)         # c_k n z_k^(n-1)
    jac = np.column_stack([np.ones(x.size), 2 * slope.real, -2 * slope.imag, 2 * power.real, -2 * power.imag])
    return c0 + 2 * (power @ cs).real, jac


def _least_squares(x, zs):
    """Gauss-Newton steps on the whole fit from the pencil's poles: (zs, cs, standard errors of the zs)."""
    k = zs.size
    c0, cs = _amplitudes(x, zs)
    fitted, jac = _modes(x, c0, zs, cs)
    for _ in range(GAUSS_NEWTON):
        step = np.linalg.lstsq(jac, x - fitted, rcond=None)[0]
        t0 = c0 + step[0]
        tz = zs + step[1:1 + k] + 1j * step[1 + k:1 + 2 * k]
        tc = cs + step[1 + 2 * k:1 + 3 * k] + 1j * step[1 + 3 * k:]
        trial, trial_jac = _modes(x, t0, tz, tc)
        if np.sum((x - trial) ** 2) >= np.sum((x - fitted) ** 2):
            break                                                         # no better: keep the last fit
        c0, zs, cs, fitted, jac = t0, tz, tc, trial, trial_jac
    e = x - fitted
    n, lag = x.size, int(x.size * LAG)
    r = np.array([e[:n - j] @ e[j:] for j in range(lag + 1)]) / (n - jac.shape[1])
    r *= 1 - np.arange(lag + 1) / (lag + 1)                               # Bartlett taper
    col = np.zeros(n)
    col[:lag + 1] = r
    cov_r = col[np.abs(np.arange(n)[:, None] - np.arange(n)[None, :])]   # R, Toeplitz
    pinv = np.linalg.pinv(jac)
    var = np.einsum("ij,jk,ik->i", pinv, cov_r, pinv)                     # diag of P R P^T
    return zs, cs, np.sqrt(var[1:1 + k] + var[1 + k:1 + 2 * k])


def fit(x, pairs, period):
    """The `pairs` pole pairs of the free ring x (one sample a period, offset allowed), sorted by frequency,
    each with its amplitude, standard error and whether it is resolved. Raises on a short or garbled record,
    where the record does not resolve 2 x pairs modes and where the pencil finds a real pole in place of a pair."""
    pairs = _count(pairs)
    period = _positive(period, "period")
    x = _record(x, min_samples(pairs))
    if np.ptp(x) == 0:
        raise MeasureError("the record is constant: no ring")
    z = pencil(np.diff(x), 2 * pairs)
    upper = z[z.imag > 0]
    if upper.size != pairs:
        raise MeasureError(f"{upper.size} of {pairs} pole pairs found (poles {np.round(z, 6)})")
    zs, cs, errors = _least_squares(x, upper)
    out = []
    for k, (zk, ck, ek) in enumerate(zip(zs, cs, errors)):
        others = np.concatenate([np.delete(zs, k), zs.conj()])            # every other pole, conjugates too
        near = float(np.min(np.abs(others - zk)))
        out.append(dataclasses.replace(pole(zk, period), amplitude=2 * abs(ck), error=float(ek),
                                       resolved=bool(K_SIGMA * ek <= SPACING * near)))
    return _order(out)


def residual_rms(x, poles):
    """The rms of what the poles' modes and the offset leave of x (least-squares amplitudes)."""
    zs = np.array([p.z for p in _poles(poles, "poles")])
    x = _record(x, 2 * zs.size + 2)
    c0, cs = _amplitudes(x, zs)
    return float(np.sqrt(np.mean((x - _modes(x, c0, zs, cs)[0]) ** 2)))


def match(a, b):
    """The poles of a and b paired one to one, [(pole of a, pole of b)] in a's sorted order: the assignment of
    least total distance |z_a - z_b| (ties: the first in the sorted order)."""
    a, b = _order(_poles(a, "a")), _order(_poles(b, "b"))
    if len(a) != len(b):
        raise MeasureError(f"{len(a)} poles against {len(b)}: no one-to-one match")
    best = min(itertools.permutations(range(len(b))),
               key=lambda perm: sum(abs(p.z - b[j].z) for p, j in zip(a, perm)))
    return [(p, b[j]) for p, j in zip(a, best)]


def worst_distance(a, b):
    """The largest |z_a - z_b| over the matched pairs of a and b, and that pair: (distance, pole of a, pole of b)."""
    pairs = match(a, b)
    pa, pb = max(pairs, key=lambda ab: abs(ab[0].z - ab[1].z))
    return float(abs(pa.z - pb.z)), pa, pb


def compare(measured, reference, limit):
    """The largest distance between a measured pole and its matched reference pole over the pairs resolved in
    both, and every pair as (pole of measured, pole of reference, distance, K_SIGMA combined errors, counted).
    Raises unless the slowest measured pair is counted and the figure is decided against limit (see above)."""
    limit = _positive(limit, "limit")
    rows = []
    for a, b in match(measured, reference):
        spread = K_SIGMA * math.hypot(a.error, b.error)
        if not math.isfinite(spread):
            raise MeasureError(f"no standard error for the pair at {a.freq_hz / 1e3:.3f} kHz")
        rows.append((a, b, abs(a.z - b.z), spread, a.resolved and b.resolved))
    slowest = max(rows, key=lambda row: row[0].radius)
    if not slowest[4]:
        raise MeasureError(f"the slowest pair ({slowest[0].freq_hz / 1e3:.3f} kHz, r {slowest[0].radius:.6f}) is "
                           f"not resolved: {K_SIGMA} standard errors {slowest[3]:.3g}")
    counted = [row for row in rows if row[4]]
    over = any(d - s > limit for _, _, d, s, _ in counted)
    under = all(d + s < limit for _, _, d, s, _ in counted)
    figure = max(d for _, _, d, _, _ in counted)
    if not (over or under):
        raise MeasureError(f"undecided: {figure:.3g} against {limit:g}, within {K_SIGMA} standard errors")
    return figure, rows


def _poles(poles, name):
    try:
        poles = list(poles)
    except TypeError:
        raise MeasureError(f"{name}: expected a list of poles") from None
    if not poles or not all(isinstance(p, Pole) and np.isfinite(p.z) for p in poles):
        raise MeasureError(f"{name}: expected a non-empty list of finite poles")
    return poles
