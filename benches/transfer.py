"""The clocked charge transfer of every path of the ladder, from one transient of the whole filter with the
ladder cut open: each integrator's output drives only its own Ci and its loads, and every net that feeds a path
(the six outputs as the capacitor array and the Cs of the next integrator see them, and the input) is a bench
source that steps once a period. The cell is the sign-off netlist's (the drawn integ extracted, the corner, the
mismatch seed), under the real clock generator, bias and range select, at the whole-filter solver set.

    decks(includes, text) -> [(deck, data file)] for narrow and wide; read(data, paths) -> {"g": {path: g'},
    "offset": {k: V a period}, "leak": {k: per period}, "fit_rms": {k: V}}; model_terms(fit, paths) -> the
    model's ({path: g}, {k: A})

What a path does is the charge it leaves on its integrator's Ci in that integrator's settling phase, over Ci, per
volt of its source; the z-domain model (model/ladder.py) writes it as

    y_k[n] (1 + alpha_k/A_k) = y_k[n-1] (1 + beta_k/A_k) + sum over paths into k of g r[n]
    r[n] = X[n]              zero-delay: the source's value in k's phase
           X(sampled)        switched (Cs, input, full-delay terminations): the value at the end of the phase
                             before k's (the period before for a p1 integrator; for a p2 integrator the same
                             period's value of a p1 source, the period before's of a p2 source)
           X[n] - X[n-1]     direct: the change over the period

with X[n] the value that the source takes early in its own settling phase in period n (STEP_DELAY after the
clock's rise for p1, after its fall for p2), as an integrator's output does. Each source steps between +AMP and -AMP in pairs of
periods (+- or -+, each source's pairs a row of a Hadamard matrix: orthogonal sources), so every path's sum of r
stays within its swing and every integrator stays within about 0.3 V of rest, with plus and minus of every source in every
pair: offset and injection are the same in both and cancel in the fit. For each integrator k, least squares over
the measured periods:

    y_k[n] - y_k[n-1] = sum over paths into k of g' r[n] + leak_k y_k[n-1] + offset_k

fits g' = g / (1 + alpha_k/A_k), the leak (beta - alpha)/A / (1 + alpha/A) and the period's offset (offset and
charge injection); model_terms takes A from the leak and g from g' (the finite gain taken out), so the model
loses what the clocked cell loses a period.
The fit's rms residual must stay under FIT_RMS of AMP, or the call fails: a path that the deck does not have, a
wrong phase or a source that clips would show there.

Each output is read at the end of its integrator's settling phase, where the model's y[n] is defined: a p1
integrator at k T + T/2 (10 ns before the clock's fall), a p2 integrator at k T (10 ns before its rise). While an
integrator holds, its output also carries the charge that its Cs's left plate puts through the cell's stray
coupling onto the summing node as the plate follows its source (design review E1); the dump takes it back, so it
is not in the value at the end of the settling phase, and the fit must not read the output in the hold phase.
"""

import math
import re

import numpy as np

import run
from run import RunError
from netlist import joined, subckt_ports, position_loads
import positions
from filter import SOLVER
from model import ladder as zl
from model import measure

T = zl.T
CLK_DELAY = 10e-9         # the clock rises 10 ns after each k T, as in the whole-filter decks
RESET = 10                # periods of reset: the output common modes settle in about 2.2 us (startup bench); a
                          # slower drift of vcm moves no differential figure (the fit has an offset term)
LEAD = 2                  # periods after the release before the sources move
MEASURED = 16             # periods of the fit: 8 pairs a source (a Hadamard row of order 8: 7 sources), at most 8
                          # unknowns an integrator; CI runs the deck 48 times (the model bench's four nominal runs
                          # in both ranges, its 40 mismatch samples' runs in the narrow one)
AMP = 0.2                 # V, differential, each source (+-0.1 V a side): the tone's peaks in the filter are
                          # 0.2 to 0.3 V
EDGE = 20e-9              # a source's ramp: an OTA output's step takes tens of ns
STEP_DELAY = 10e-9        # a source steps this long after the clock edge that starts its phase: the phase before
                          # has ended (its switches open some ns after the edge), so no path that samples the
                          # source in that phase takes part of the step
FIT_RMS = 2e-3            # the fit's rms residual, at most this fraction of AMP (0.4 mV); the fits leave 0.4 to
                          # 4.6 uV at the four corners (model bench sims of 2026-12-25), and a source stepped
                          # while a path still sampled it left 41 uV
SOURCES = ("1", "2", "3", "4", "5", "6", "in")
OUT = {k: (f"o{k}p", f"o{k}n") for k in range(1, 6)}
OUT[6] = ("outp", "outn")


def hadamard(n):
    """Sylvester's Hadamard matrix of order n (a power of 2): rows of +-1, each pair of rows orthogonal."""
    h = np.ones((1, 1))
    while h.shape[0] < n:
        h = np.block([[h, h], [h, -h]])
    if h.shape[0] != n:
        raise RunError(f"no Sylvester Hadamard matrix of order {n}")
    return h


def pattern(periods=None):
    """{source: array of periods values (MEASURED by default)}: pairs (+AMP, -AMP) or (-AMP, +AMP), the pairs'
    signs a row of a Hadamard matrix of order periods/2, each source its own row and none the row of ones, so
    every source's sequence of pairs is orthogonal to every other's and to a constant."""
    periods = MEASURED if periods is None else periods
    if periods % 2:
        raise RunError("the pattern is made of pairs of periods")
    h = hadamard(periods // 2)
    if h.shape[0] - 1 < len(SOURCES):
        raise RunError(f"{periods} periods give {h.shape[0] - 1} orthogonal rows for {len(SOURCES)} sources")
    return {s: AMP * np.column_stack([h[i + 1], -h[i + 1]]).ravel() for i, s in enumerate(SOURCES)}


def source_phase(src):
    return "p1" if src == "in" else zl.PHASE[int(src)]


def regressor(path, x):
    """r[n] of a path (a row of design/units.json) for n = 0 .. len - 1 of the measured periods, from the source
    values x (x[n] for n >= 0, 0 before), as the docstring's table has it."""
    src = str(path["src"])
    xs = x[src]
    prev = np.concatenate([[0.0], xs[:-1]])
    if path["kind"] == "zerodelay":
        return xs.copy()
    if path["kind"] == "direct":
        return xs - prev
    if path["kind"] == "switched":
        if zl.PHASE[path["dest"]] == "p2" and source_phase(src) == "p1":
            return xs.copy()
        return prev
    raise RunError(f"path {path['name']}: unknown kind {path['kind']!r}")


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def source_lines(x, reset=RESET):
    """Bench sources: each fed net at the bench's vdd/2 plus or minus half its value, stepping at the start of
    its source's settling phase; the input around 0.9 V through 1 kOhm a side, as the whole-filter bench."""
    lines = []
    for s in SOURCES:
        start = (reset + LEAD) * T + CLK_DELAY + STEP_DELAY + (0 if source_phase(s) == "p1" else T / 2)
        pts = [(0.0, 0.0)]
        prev = 0.0
        for n, v in enumerate(x[s]):
            t = start + n * T
            pts += [(t, prev), (t + EDGE, v)]
            prev = v
        if s == "in":
            lines += [f"vdiff_in din 0 {_pwl(pts)}", "binp inp0 0 v = 0.9 + v(din)/2", "binn inn0 0 v = 0.9 - v(din)/2",
                      "rinp inp0 inp 1k", "rinn inn0 inn 1k"]
        else:
            p, n_ = OUT[int(s)]
            lines += [f"vdiff_{s} d{s} 0 {_pwl(pts)}", f"b{p} {p} 0 v = {{vdd/2}} + v(d{s})/2",
                      f"b{n_} {n_} 0 v = {{vdd/2}} - v(d{s})/2"]
    return lines


def cut_subckt(text):
    """The bpf260 subcircuit with the ladder cut: integrator k's output ports on y<k>p/y<k>n (with its output
    loads: positions.loads, the output's parts), every other use of the outputs' nets left on them (the ports
    through which the bench drives the paths)."""
    m = re.search(r"(?ims)^\.subckt\s+bpf260\s+([^\n]*)\n(.*?)^\.ends", joined(text))
    if not m:
        raise RunError("bpf260 not in the netlist")
    ports, body = m.group(1).split(), m.group(2)
    iports = subckt_ports(text, "integ")
    po, pn = iports.index("outp"), iports.index("outn")
    out_lines, seen = [], set()
    for line in body.splitlines():
        tok = line.split()
        mk = re.fullmatch(r"xi([1-6])", tok[0].lower()) if tok else None
        if mk:
            k = int(mk.group(1))
            if tok[-1] != "integ" or len(tok) != len(iports) + 2:
                raise RunError(f"bpf260: {tok[0]} is not an integ instance with every port")
            tok[1 + po], tok[1 + pn] = f"y{k}p", f"y{k}n"
            seen.add(k)
            line = " ".join(tok)
        out_lines.append(line)
    if seen != set(range(1, 7)):
        raise RunError(f"bpf260: integ instances found for {sorted(seen)}, not I1 to I6")
    for k in positions.POSITIONS:
        ld = positions.loads(k, 0)
        d = ld["settle_phase"]
        outs = dict(ld, parts=[p for p in ld["parts"] if p["node"] == "out"])
        for line in position_loads(k, outs, d, positions.OTHER[d]):
            out_lines.append(re.sub(rf"\bo{k}([pn])\b", rf"y{k}\1", line))
    yports = [f"y{k}{s}" for k in positions.POSITIONS for s in "pn"]
    fed = [n for k in range(1, 6) for n in OUT[k]]
    head = f".subckt bpf260_cut {' '.join(ports)} {' '.join(fed)} {' '.join(yports)} vcm"
    return "\n".join([head, *out_lines, ".ends bpf260_cut"])


def deck(includes, text, bw, x, data_file, options=SOLVER, reset=RESET):
    """The cut ladder's run in one range (bw 0 narrow, 1 wide) with source values x, under ngspice options
    (the whole-filter set) after reset periods of reset (a study may tighten both)."""
    periods = reset + LEAD + len(next(iter(x.values()))) + 1
    yports = [f"y{k}{s}" for k in positions.POSITIONS for s in "pn"]
    fed = [n for k in range(1, 6) for n in OUT[k]]
    vectors = [f"v(y{k}p)-v(y{k}n)" for k in positions.POSITIONS]
    lines = [f"* bpf260, the ladder cut open: every path's clocked charge transfer, {'wide' if bw else 'narrow'} range",
             *includes, cut_subckt(text),
             f"xdut vddip 0 inp inn outp outn clk iref bw rst {' '.join(fed)} {' '.join(yports)} vcmi bpf260_cut",
             "vsup vdd 0 {vdd}", "vmeas vdd vddip 0",
             f"vclkraw clkraw 0 pulse(0 1 {CLK_DELAY:.4e} 1n 1n {T / 2 - 1e-9:.4e} {T:.4e})",
             "bclk clks 0 v = {vdd} * v(clkraw)", "rclk clks clk 50",
             "iiref vdd iref 10u", "rir vdd iref 10meg", "cir vdd iref 1p",
             f"vrst rst 0 pwl(0 {{vdd}} {reset * T - 1e-9:.4e} {{vdd}} {reset * T:.4e} 0)",
             f"vbw bw 0 {'{vdd}' if bw else 0}",
             *source_lines(x, reset),
             ".save " + " ".join(f"v(y{k}{s})" for k in positions.POSITIONS for s in "pn"),
             f".options interp {options}",
             f".tran {T / 2:.4e} {periods * T:.4e} 0 {T / 25:.4e}",
             ".control", "set num_threads=1", "option numdgt=10", "run", "rusage all",
             f"wrdata {data_file} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def samples(t, vecs, reset=RESET):
    """{k: y_k[n]} for n = -1 .. MEASURED - 1 of the measured periods (n = -1: the period before the first
    step), each read at the end of k's settling phase, 10 ns before the clock edge that ends it: p1 at n T + T/2
    after the measured periods' start, p2 at (n + 1) T."""
    start = (reset + LEAD) * T
    out = {}
    for k in positions.POSITIONS:
        at = start + np.arange(-1, MEASURED) * T + (T if zl.PHASE[k] == "p2" else T / 2)
        if at[-1] > t[-1] + 1e-12:
            raise RunError(f"the run ends at {t[-1]:.4g} s, before I{k}'s last sample at {at[-1]:.4g} s")
        idx = np.searchsorted(t, at - 1e-12)
        if np.any(np.abs(t[idx] - at) > 1e-12):
            raise RunError(f"I{k}: the data has no point at its sample instants (interp, T/2 steps)")
        out[k] = vecs[k - 1][idx]
    return out


def fit(paths, x, y):
    """{"g", "offset", "leak", "fit_rms"} from the sources' values x and the outputs' samples y (see the
    docstring); every path of paths is fitted, into its own destination."""
    g, offset, leak, rms = {}, {}, {}, {}
    for k in positions.POSITIONS:
        into = [p for p in paths if p["dest"] == k]
        if not into:
            raise RunError(f"no path into I{k}")
        yk = np.asarray(y[k], dtype=float)
        if yk.size != MEASURED + 1 or not np.all(np.isfinite(yk)):
            raise RunError(f"I{k}: {yk.size} samples or not finite, {MEASURED + 1} expected")
        dy = np.diff(yk)
        a = np.column_stack([regressor(p, x) for p in into] + [yk[:-1], np.ones(MEASURED)])
        if np.linalg.matrix_rank(a) < a.shape[1]:
            raise RunError(f"I{k}: the paths into it are not separable with this pattern")
        coef, *_ = np.linalg.lstsq(a, dy, rcond=None)
        res = dy - a @ coef
        rms[k] = float(np.sqrt(np.mean(res ** 2)))
        if rms[k] > FIT_RMS * AMP:
            raise RunError(f"I{k}: the fit leaves {rms[k] * 1e3:.3f} mV rms a period (at most "
                           f"{FIT_RMS * AMP * 1e3:.2f} mV): a path or a phase the deck does not have, or a clipped output")
        for p, c in zip(into, coef):
            g[p["name"]] = float(c)
        leak[k], offset[k] = float(coef[-2]), float(coef[-1])
    return {"g": g, "offset": offset, "leak": leak, "fit_rms": rms}


def decks(includes, text):
    """[(deck path, data path)] for narrow and wide, written in the bench's folder."""
    x = pattern()
    out = []
    for bw in (0, 1):
        data = run.folder() / f"transfer_{bw}.txt"
        data.unlink(missing_ok=True)
        deck_path = run.folder() / f"transfer_{bw}.sp"
        deck_path.write_text(deck(includes, text, bw, x, data.name))
        out.append((deck_path, data))
    return out


def read(data, paths, reset=RESET):
    """The fit of one range's run (its wrdata file)."""
    try:
        t, vecs = measure.read_wrdata(data, 6)
    except measure.MeasureError as e:
        raise RunError(str(e)) from None
    return fit(paths, pattern(), samples(t, vecs, reset))


def model_terms(fit, rows):
    """({path: g}, {k: A}) for the model from one range's fit: the model's step (model/ladder.py, a ladder without
    Cp or T-network shunts) is y[n] (1 + alpha/A) = y[n-1] (1 + beta/A) + sum g r, alpha = 1 + sum over the paths
    into k of |g|, beta the same over its direct paths; the fit's leak is (beta - alpha)/A / (1 + alpha/A), so

        1/A = leak / (beta - alpha - leak alpha),    g = g' (1 + alpha/A)

    A is the clocked cell's: whatever loses charge a period (the OTA's finite gain, the right plates' and the
    T-networks' shunts at a summing node that is not at ground) is in the leak, and the model loses the same. A
    leak of the wrong sign (the charge grows a period) can't be a gain, and fails. rows: the topology's paths."""
    g, inv_a = {}, {}
    for k in positions.POSITIONS:
        into = [r for r in rows if r["dest"] == k]
        alpha = 1 + sum(abs(fit["g"][r["name"]]) for r in into)
        beta = 1 + sum(abs(fit["g"][r["name"]]) for r in into if r["kind"] == "direct")
        lam = fit["leak"][k]
        inv = lam / (beta - alpha - lam * alpha)
        if not (math.isfinite(inv) and inv > 0):
            raise RunError(f"I{k}: the clocked leak {lam:+.3e} a period is not a loss (1/A = {inv:+.3e})")
        inv_a[k] = inv
        for r in into:
            g[r["name"]] = fit["g"][r["name"]] * (1 + alpha * inv)
    return g, {k: 1 / v for k, v in inv_a.items()}
