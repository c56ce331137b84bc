"""bpf260 z-domain ladder model: the charge balance of each integrator's summing node, one clock period at a time.

Six fully differential SC integrators, positions k = 1..6. Integrator k has Ci between its summing node and its
output y_k; its summing node sits at v_k = -y_k / A_k (+ the OTA's input-referred noise e_k). Phase plan: I1, I4,
I6 settle in p1; I2, I3, I5 settle in p2. Every path into k is a capacitor normalised to Ci_k, g = +-Ceff / Ci_k:

    direct     unswitched, source in k's phase:                   node charge  c v_k + g y_src  (always)
    switched   sampled at the end of the other phase, dumped in k's phase:  -g y_src(sampled), then c v_k
    zerodelay  charged in k's phase from the new source value:     0, then c v_k + g y_src(new)

(c = |g| + shunt: the node side of a path also sees its T-network's shunt to vcm.) Between k's settling phases
the node holds its charge, so the charge at the end of k's settling phase n equals the charge just before it:

    alpha_k v_k[n] - y_k[n] + sum_dz g y_src[n] = beta_k v_k[n-1] - y_k[n-1] + sum_d g y_src[n-1] - sum_s g y_src(sampled)

    alpha_k = 1 + Cp_k/Ci_k + sum over every path into k of c     (what the node sees at the end of the phase)
    beta_k  = 1 + Cp_k/Ci_k + sum over direct paths into k of c   (what it kept from the phase before)

With v = -y/A: y[n] (1 + alpha/A) - sum_dz g y_src[n] = y[n-1] (1 + beta/A) - sum_d g y_src[n-1] + sum_s g y_src.
Solved for the integrators of one phase at once (the direct and zero-delay paths join integrators of the same
phase), this is the target; an integrator that settles incompletely ends at y = target + eps (y[n-1] - target).
The input u[n] is sampled at the end of p2 of period n-1 onto a p1 integrator. A period is p1, then p2.

The ideal ladder (every A infinite, Cp 0, eps 0) is the lossless-discrete ladder of the design script; each
non-ideality below is a term that is ideal when not given.
"""

import dataclasses
import math

import numpy as np

FCLK = 4.000e6
T = 1 / FCLK
PHASE = {1: "p1", 2: "p2", 3: "p2", 4: "p1", 5: "p2", 6: "p1"}
ROLE = {1: "X1", 2: "Z1", 3: "X2", 4: "Z2", 5: "Z3", 6: "X3"}
RESONATOR = {1: 1, 2: 1, 3: 2, 4: 2, 5: 3, 6: 3}
OUTPUT = 6
POSITIONS = (1, 2, 3, 4, 5, 6)
BOLTZMANN = 1.380649e-23
KINDS = ("direct", "switched", "zerodelay")


def unit_farad(w=5.0, l=5.0):
    """cap_mim_m3_1 of the kit at typical: 2 fF/um2 on (w + dw)(l + dw), dw = 0.15 um."""
    return 2e-15 * (w + 0.15) * (l + 0.15)


# ---- paths --------------------------------------------------------------------------------------------------
@dataclasses.dataclass
class Branch:
    """One capacitor path into integrator dest. kind: 'direct' (unswitched: y_dest += g v_src),
    'switched' (sampled at the end of the other phase, dumped in dest's phase: dy = g v_src(sampled)),
    'zerodelay' (charged in dest's phase from the new value: dy = g v_src(new)). src is 1..6 or 'in'.
    shunt: the path's node-side capacitance to vcm over Ci (a T-network's b c / (a + b + c), bottom plates);
    it only counts where the summing node moves (finite gain)."""

    name: str
    dest: int
    src: object
    kind: str
    g: float
    doubled: bool = False
    units: dict = None
    shunt: float = 0.0

    @property
    def ratio(self):
        return abs(self.g)


def check_phases(paths):
    """Every direct and zero-delay path joins integrators that settle in the same phase (the phase plan)."""
    for p in paths:
        if p.kind not in KINDS:
            raise ValueError(f"{p.name}: unknown kind {p.kind!r}")
        if p.dest not in POSITIONS or (p.src != "in" and p.src not in POSITIONS):
            raise ValueError(f"{p.name}: I{p.src} -> I{p.dest} is not a path between positions 1..6")
        if not (math.isfinite(p.g) and math.isfinite(p.shunt) and p.shunt >= 0):
            raise ValueError(f"{p.name}: g {p.g!r}, shunt {p.shunt!r}")
        if p.src == "in" and (p.kind != "switched" or PHASE[p.dest] != "p1"):
            raise ValueError(f"{p.name}: the input must be sampled onto a p1 integrator")
        if p.kind in ("direct", "zerodelay") and PHASE[p.src] != PHASE[p.dest]:
            raise ValueError(f"{p.name}: {p.kind} path from I{p.src} ({PHASE[p.src]}) into I{p.dest} ({PHASE[p.dest]})")


# ---- T-networks: a units from the source, b to the summing node, c to vcm ----------------------------------
def tee(units, wide=False, centre_f=0.0, ab_f=0.0, fringe_f=0.0, bottom_f=0.0, unit_f=None):
    """(Ceff, shunt) in units of a realised path: Ceff from source to node, shunt from node to vcm. centre_f on
    the centre, ab_f from the a-leg net to the b-leg net, fringe_f beside each unit, bottom_f under each unit's
    bottom plate (farads). A doubled path's switched leg s is in the ground leg for narrow, shorted for wide."""
    unit_f = unit_farad() if unit_f is None else unit_f
    k = 1 + fringe_f / unit_f                                         # every leg carries its units' fringe
    if "plain" in units:                                              # one capacitor, top plate on the node
        return units["plain"] * k + ab_f / unit_f, 0.0
    c = (units["c"] + (0 if wide or "s" not in units else units["s"])) * k + centre_f / unit_f
    a, b = units["a"] * k, units["b"] * k
    ceff = a * b / (a + b + c) + ab_f / unit_f                        # Ceff = a b / (a + b + c), plus a-to-b
    shunt = b * c / (a + b + c) + units["b"] * bottom_f / unit_f      # node to vcm: b c / (a + b + c), b's plates
    return ceff, shunt


def effective(units, wide=False):
    """Ceff in units of a realised path, narrow or wide, without parasitics."""
    return tee(units, wide)[0]


def effective_wired(units, wide=False, centre_f=0.0, ab_f=0.0, fringe_f=0.0):
    """Ceff in units of a realised path with centre_f on its centre, ab_f from a to b and fringe_f beside each unit."""
    return tee(units, wide, centre_f, ab_f, fringe_f)[0]


def paths_from_units(data, wide):
    """The realised ladder, read back from the unit table (design/units.json): every path's g = sign Ceff / Ci."""
    ci = data["ci_units"]
    return [Branch(r["name"], r["dest"], r["src"], r["kind"], r["sign"] * effective(r["units"], wide) / ci, "s" in r["units"])
            for r in data["paths"]]


# ---- non-idealities -----------------------------------------------------------------------------------------
def _position(key):
    """A position key as given (3, '3' or 'I3') as the integer 3."""
    text = str(key)
    text = text[1:] if text[:1] in "Ii" else text
    if not text.isdigit() or int(text) not in POSITIONS:
        raise ValueError(f"position {key!r} is not one of I1..I6")
    return int(text)


def _per_position(name, table, check):
    """{position: value} checked, keys as integers; None for an absent table."""
    if table is None:
        return {}
    if not isinstance(table, dict):
        raise ValueError(f"{name}: expected a dict by position, got {type(table).__name__}")
    out = {}
    for key, value in table.items():
        k = _position(key)
        if k in out:
            raise ValueError(f"{name}: position I{k} given twice")
        out[k] = check(f"{name}[I{k}]", value)
    return out


def _number(name, value, lo=None, lo_open=False, hi=None):
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(x) or (lo is not None and (x <= lo if lo_open else x < lo)) or (hi is not None and x >= hi):
        raise ValueError(f"{name}: {x!r} out of range")
    return x


def _curve(name, value):
    """(v_out, gain): at least two points, v_out strictly increasing, gain positive, all finite."""
    try:
        v, a = (np.asarray(x, dtype=float) for x in value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: expected two arrays (v_out, gain)") from None
    if v.ndim != 1 or a.ndim != 1 or v.size != a.size or v.size < 2:
        raise ValueError(f"{name}: two one-dimensional arrays of equal length, at least two points")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(a))) or np.any(np.diff(v) <= 0) or np.any(a <= 0):
        raise ValueError(f"{name}: v_out must rise strictly and every gain be positive and finite")
    return v, a


@dataclasses.dataclass
class NonIdeal:
    """The ladder's non-idealities by position (keys 1..6, '3' or 'I3'); a position not given is ideal.

    gain         OTA differential DC gain A_k (V/V)
    cp           summing-node parasitic capacitance to vcm, Cp_k (F; needs the ladder's Ci)
    settle       residual eps_k: the fraction of its step that output k has not made at the end of its phase
                 (negative: an overshoot left at the phase's end), -1 < eps < 1
    compression  (v_out, gain): DC gain against differential output voltage (V), two arrays; a curve whose
                 v_out are all >= 0 is read at |y|. The time run reads it at the output's present value, the
                 frequency response at 0. Replaces gain for its position. Not extrapolated: outside it, an error.
    ota_noise    the OTA's input-referred differential noise, variance per sample (V^2), sampled at the end of
                 its settling phase
    temp_c       temperature of the kT/C noise (C)
    """

    gain: dict = None
    cp: dict = None
    settle: dict = None
    compression: dict = None
    ota_noise: dict = None
    temp_c: float = 27.0

    def __post_init__(self):
        self.gain = _per_position("gain", self.gain, lambda n, x: _number(n, x, 0, lo_open=True))
        self.cp = _per_position("cp", self.cp, lambda n, x: _number(n, x, 0))
        self.settle = _per_position("settle", self.settle, lambda n, x: _number(n, x, -1, lo_open=True, hi=1))
        self.compression = _per_position("compression", self.compression, _curve)
        self.ota_noise = _per_position("ota_noise", self.ota_noise, lambda n, x: _number(n, x, 0))
        self.temp_c = _number("temp_c", self.temp_c, -273.15, lo_open=True)
        both = set(self.gain) & set(self.compression)
        if both:
            raise ValueError(f"gain and compression both given for I{sorted(both)[0]}")

    def inverse_gain(self, k, y=0.0):
        """1/A_k at differential output y (0 where ideal)."""
        if k in self.compression:
            v, a = self.compression[k]
            x = abs(y) if v[0] >= 0 else y
            if not v[0] <= x <= v[-1]:
                raise ValueError(f"I{k} at {y:+.4f} V is outside its compression curve ({v[0]:g} to {v[-1]:g} V)")
            return 1 / float(np.interp(x, v, a))
        return 1 / self.gain[k] if k in self.gain else 0.0


@dataclasses.dataclass
class Ladder:
    """The paths (g = +-Ceff / Ci of the destination), each position's Ci in farads (needed only by Cp and the
    noise), and the non-idealities."""

    paths: list
    ci: dict = None
    nonideal: NonIdeal = dataclasses.field(default_factory=NonIdeal)

    def __post_init__(self):
        check_phases(self.paths)
        self.ci = _per_position("ci", self.ci, lambda n, x: _number(n, x, 0, lo_open=True)) if self.ci else None
        if self.ci is not None and set(self.ci) != set(POSITIONS):
            raise ValueError(f"ci: every position I1..I6 needed, got {sorted(self.ci)}")
        if self.ci is None and (self.nonideal.cp or self.nonideal.ota_noise):
            raise ValueError("Cp or noise given without the ladder's Ci in farads")


def as_ladder(ladder):
    """A Ladder, or a list of paths taken as the ideal ladder."""
    return ladder if isinstance(ladder, Ladder) else Ladder(list(ladder))


# ---- constructors -------------------------------------------------------------------------------------------
def _rows(topology):
    """The topology rows (name, dest, src, kind, sign, doubled), checked."""
    rows = topology["paths"] if isinstance(topology, dict) else topology
    for r in rows:
        missing = {"name", "dest", "src", "kind", "sign", "doubled"} - set(r)
        if missing:
            raise ValueError(f"topology row {r.get('name', r)!r}: missing {sorted(missing)}")
        if r["sign"] not in (1, -1):
            raise ValueError(f"{r['name']}: sign {r['sign']!r}")
    return rows


def from_capacitances(topology, caps, wide=False, nonideal=None):
    """The ladder from measured capacitances (F): caps = {"path": {name: {"narrow": F, "wide": F}}, "ci": {k: F},
    "cs": {k: F}}. Path cs<k> is integrator k's own Cs; every other path's Ceff is caps["path"][name][range].
    g = sign Ceff / Ci of its destination. topology: the rows of the unit table (or the table itself)."""
    if not isinstance(caps, dict) or set(caps) - {"path", "ci", "cs"} or not {"path", "ci", "cs"} <= set(caps):
        raise ValueError("caps: expected exactly the keys 'path', 'ci' and 'cs'")
    farad = lambda n, x: _number(n, x, 0, lo_open=True)  # noqa: E731
    ci = _per_position("ci", caps["ci"], farad)
    cs = _per_position("cs", caps["cs"], farad)
    rng = "wide" if wide else "narrow"
    rows = _rows(topology)
    unknown = set(caps["path"]) - {r["name"] for r in rows}
    if unknown:
        raise ValueError(f"caps: paths not in the topology: {sorted(unknown)}")
    paths = []
    for r in rows:
        name = r["name"]
        if name.startswith("cs"):
            k = _position(name[2:])
            if k not in cs:
                raise ValueError(f"{name}: no Cs for I{k}")
            ceff = cs[k]
        else:
            entry = caps["path"].get(name)
            if not isinstance(entry, dict) or rng not in entry:
                raise ValueError(f"{name}: no {rng} capacitance")
            ceff = farad(f"{name} {rng}", entry[rng])
        dest = _position(r["dest"])
        if dest not in ci:
            raise ValueError(f"{name}: no Ci for I{dest}")
        src = "in" if r["src"] == "in" else _position(r["src"])
        paths.append(Branch(name, dest, src, r["kind"], r["sign"] * ceff / ci[dest], bool(r["doubled"])))
    return Ladder(paths, ci, nonideal or NonIdeal())


def from_coefficients(topology, g, ci=None, nonideal=None):
    """The ladder from measured coefficients: g = {name: g} for every path of the topology, each the charge that
    the path leaves on its destination's Ci per volt of its source, over Ci, with its sign (the clocked block
    run, benches/transfer.py, finite gain taken out). A coefficient whose sign is not the topology's is an
    error (a crossed wire, not a small coefficient). ci: {k: F}, for Cp and the noise."""
    rows = _rows(topology)
    names = {r["name"] for r in rows}
    if not isinstance(g, dict) or set(g) != names:
        raise ValueError(f"g: expected exactly the topology's paths, got {sorted(g) if isinstance(g, dict) else g!r}")
    paths = []
    for r in rows:
        x = _number(r["name"], g[r["name"]])
        if x == 0 or (x > 0) != (r["sign"] > 0):
            raise ValueError(f"{r['name']}: coefficient {x:+.6f} against the topology's sign {r['sign']:+d}")
        src = "in" if r["src"] == "in" else _position(r["src"])
        paths.append(Branch(r["name"], _position(r["dest"]), src, r["kind"], x, bool(r["doubled"])))
    return Ladder(paths, ci, nonideal or NonIdeal())


def from_units(data, wide=False, centre_f=0.0, ab_f=0.0, fringe_f=0.0, bottom_f=0.0, nonideal=None):
    """The ladder from the unit table (design/units.json) with the T-networks' parasitics (F): centre_f on every
    centre, ab_f from a to b of every path, fringe_f beside every unit (Ci and Cs too), bottom_f under every
    unit's bottom plate (on the summing node for a b leg). The resonators' Cs are the drawn units."""
    if float(data["fclk_hz"]) != FCLK:
        raise ValueError(f"unit table for {data['fclk_hz']} Hz, the model runs at {FCLK} Hz")
    unit_f = unit_farad(data["unit_w_um"], data["unit_l_um"])
    k = 1 + fringe_f / unit_f
    ci_units = data["ci_units"] * k                                   # Ci carries the fringe as every unit does
    paths = []
    for r in _rows(data):
        u = r["units"]
        if r["name"].startswith("cs"):
            ceff, shunt = effective(u, wide) * k, 0.0
        else:
            ceff, shunt = tee(u, wide, centre_f, ab_f, fringe_f, bottom_f, unit_f)
        paths.append(Branch(r["name"], r["dest"], r["src"], r["kind"], r["sign"] * ceff / ci_units, bool(r["doubled"]),
                            shunt=shunt / ci_units))
    return Ladder(paths, {i: ci_units * unit_f for i in POSITIONS}, nonideal or NonIdeal())


# ---- the charge balance of one phase ------------------------------------------------------------------------
class _Phase:
    """The charge equations of the integrators that settle in one phase, on the whole state vector y (6):
        (I + diag(alpha/A) - Gnew[:, d]) y_d[n] = (I_d - Gold + Gs) y - beta * v_d[n-1] + h u + q
    where y holds every output's latest value (own phase: n-1, other phase: its last settling)."""

    def __init__(self, lad, phase):
        self.d = [i - 1 for i in POSITIONS if PHASE[i] == phase]
        n = len(self.d)
        row = {i: r for r, i in enumerate(self.d)}
        ratio = lambda k: lad.nonideal.cp.get(k + 1, 0.0) / lad.ci[k + 1] if lad.ci else 0.0  # noqa: E731
        self.alpha = np.array([1 + ratio(k) for k in self.d])        # Ci (normalised) and Cp
        self.beta = self.alpha.copy()
        self.gnew = np.zeros((n, 6))   # direct and zero-delay paths: the new source value
        self.gold = np.zeros((n, 6))   # direct paths: the source value before the phase
        self.gs = np.zeros((n, 6))     # switched paths: the source value sampled at the end of the other phase
        self.h = np.zeros(n)           # the input, sampled onto a p1 integrator
        for p in lad.paths:
            if p.dest - 1 not in row:
                continue
            r = row[p.dest - 1]
            c = abs(p.g) + p.shunt
            self.alpha[r] += c                                         # every path's node side at the phase's end
            if p.kind == "direct":
                self.beta[r] += c                                      # only the direct paths stay on the node
                self.gnew[r, p.src - 1] += p.g
                self.gold[r, p.src - 1] += p.g
            elif p.kind == "zerodelay":
                self.gnew[r, p.src - 1] += p.g
            elif p.src == "in":
                self.h[r] += p.g
            else:
                self.gs[r, p.src - 1] += p.g
        self.eps = np.array([lad.nonideal.settle.get(k + 1, 0.0) for k in self.d])
        self.keep = np.zeros((n, 6))
        self.keep[np.arange(n), self.d] = 1.0                          # y_d[n-1] out of the whole state

    def lhs(self, inv_a):
        """The new outputs' side: y (1 + alpha/A) less the direct and zero-delay paths' new source values."""
        return np.diag(1 + self.alpha * inv_a) - self.gnew[:, self.d]

    def kept(self):
        """The old values' side: y[n-1], less the direct paths' old source values, plus the sampled charges."""
        return self.keep - self.gold + self.gs

    def settle(self, target, y):
        """y = target + eps (y[n-1] - target): the step each output has not made."""
        return target + self.eps * (y[self.d] - target)

    def step(self, y, v, u, inv_a):
        """One phase of the time run: new y and v (the summing nodes) from the present ones."""
        rhs = self.kept() @ y - self.beta * v[self.d] + self.h * u     # the charge kept from before the phase
        y, v = y.copy(), v.copy()
        y[self.d] = self.settle(np.linalg.solve(self.lhs(inv_a), rhs), y)
        v[self.d] = -y[self.d] * inv_a                                 # the summing node at -y/A
        return y, v


def _phases(ladder):
    return _Phase(ladder, "p1"), _Phase(ladder, "p2")


def _inverse_gains(ladder, ph, y=None):
    return np.array([ladder.nonideal.inverse_gain(k + 1, 0.0 if y is None else y[k]) for k in ph.d])


def matrices(ladder):
    """y[n] = Phi y[n-1] + Gamma u[n] + K q[n]: the linear ladder (gains at output 0), states I1..I6 in order.
    q_k is a charge (over Ci_k) added to integrator k's equation in its settling phase."""
    lad = as_ladder(ladder)
    maps = []
    for ph in _phases(lad):
        inv_a = _inverse_gains(lad, ph)
        inv = np.linalg.inv(ph.lhs(inv_a))
        rhs = ph.kept() + np.diag(ph.beta * inv_a) @ ph.keep           # with v[n-1] = -y[n-1]/A
        f, hu, kq = np.eye(6), np.zeros(6), np.zeros((6, 6))
        done = (1 - ph.eps)[:, None]                                   # the fraction of the step made
        f[ph.d] = done * (inv @ rhs) + ph.eps[:, None] * ph.keep       # y = target + eps (y[n-1] - target)
        hu[ph.d] = done[:, 0] * (inv @ ph.h)
        kq[np.ix_(ph.d, ph.d)] = done * inv
        maps.append((f, hu, kq))
    (fa, ha, ka), (fb, hb, kb) = maps
    return fb @ fa, fb @ ha + hb, fb @ ka + kb                          # p1, then p2


def state_matrices(ladder):
    """S[n] = Phi S[n-1] + Gamma u[n], S = outputs of I1..I6 after period n (p1 then p2); u sampled at the end
    of p2 of period n-1, before p1 of period n. Returns (Phi, Gamma, order), order the positions of S."""
    phi, gamma, _ = matrices(ladder)
    return phi, gamma, list(POSITIONS)


def _transfer(phi, cols, f):
    """(I - Phi z^-1)^-1 cols at z = exp(j 2 pi f T): one (6, columns) block per frequency."""
    z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float)) * T)
    return np.array([np.linalg.solve(np.eye(6) - phi / zk, cols) for zk in z])


# ---- API ----------------------------------------------------------------------------------------------------
def response(ladder, f):
    """Complex response of every integrator output to the input, H_i(e^{j 2 pi f T}), rows in order I1..I6."""
    phi, gamma, _ = matrices(ladder)
    return _transfer(phi, gamma[:, None], f)[:, :, 0].T


def pole_radius(ladder):
    """The largest pole radius of the linear ladder (under 1: stable)."""
    phi, _, _ = matrices(ladder)
    return float(np.max(np.abs(np.linalg.eigvals(phi))))


def run(ladder, u):
    """The outputs (6, N) of I1..I6 at the end of each period's p2, for one input value a period (sampled at the
    end of p2 of the period before), from reset (every output and summing node at 0). A compression curve gives
    each integrator's gain at its output's present value."""
    lad = as_ladder(ladder)
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or not np.all(np.isfinite(u)):
        raise ValueError("u: one finite value a period")
    phases = _phases(lad)
    y, v = np.zeros(6), np.zeros(6)
    out = np.empty((6, u.size))
    for n, un in enumerate(u):
        for ph in phases:
            y, v = ph.step(y, v, un, _inverse_gains(lad, ph, y))
        out[:, n] = y
    return out


# ---- noise --------------------------------------------------------------------------------------------------
def noise_sources(ladder):
    """Every noise source as (name, position, w0, w1, variance): a charge w0 x[n] + w1 x[n-1] (over Ci) into
    integrator position's equation, x white with the given variance per period. A switched T-network counts
    as a plain capacitor of its Ceff (its left plate sees more than Ceff, so this is the larger figure)."""
    lad = as_ladder(ladder)
    ni = lad.nonideal
    if lad.ci is None:
        raise ValueError("noise needs the ladder's Ci in farads")
    kt = BOLTZMANN * (ni.temp_c + 273.15)
    out = []
    for p in lad.paths:
        if p.kind == "direct":
            continue                                                   # unswitched: no sampled noise
        ci = lad.ci[p.dest]
        # kT/C on each side, once where it is sampled and once where it is dumped: 2 phases x 2 sides
        out.append((f"ktc {p.name}", p.dest, 1.0, 0.0, 4 * kt * abs(p.g) / ci))
    for ph in _phases(lad):
        for r, k in enumerate(ph.d):
            if k + 1 in ni.ota_noise:
                # the node at -y/A + e: alpha e[n] at the end of the phase, beta e[n-1] kept from the one before
                out.append((f"ota I{k + 1}", k + 1, ph.alpha[r], -ph.beta[r], ni.ota_noise[k + 1]))
    return out


def noise_density(ladder, f, out=OUTPUT):
    """One-sided output noise density (V^2/Hz, differential) of position out at frequencies f, and by source:
    S(f) = 2 T var |H(f)|^2 for a white sequence of one sample a period."""
    lad = as_ladder(ladder)
    phi, _, kq = matrices(lad)
    f = np.atleast_1d(np.asarray(f, dtype=float))
    z = np.exp(2j * np.pi * f * T)
    h = _transfer(phi, kq, f)[:, out - 1, :]                          # (len f, 6): charge into k to the output
    parts = {}
    for name, k, w0, w1, var in noise_sources(lad):
        parts[name] = 2 * T * var * np.abs(h[:, k - 1] * (w0 + w1 / z)) ** 2
    total = np.sum(list(parts.values()), axis=0) if parts else np.zeros(f.size)
    return total, parts


def noise_rms(ladder, f_lo, f_hi, points=4001, out=OUTPUT):
    """Output noise rms (V, differential) over f_lo..f_hi, and its breakdown by source (rms each)."""
    if not (0 <= f_lo < f_hi <= FCLK / 2):
        raise ValueError(f"band ({f_lo}, {f_hi}) not inside 0 to fclk/2")
    f = np.linspace(f_lo, f_hi, points)
    _, parts = noise_density(ladder, f, out)
    rms = {name: math.sqrt(np.trapezoid(s, f)) for name, s in parts.items()}
    return math.sqrt(sum(r * r for r in rms.values())), rms


def passband(ladder, f=None):
    """The output's -3 dB edges (Hz), for the noise band."""
    from model import measure
    f = np.linspace(200e3, 330e3, 13001) if f is None else f
    return measure.band_edges(f, 20 * np.log10(np.abs(response(ladder, f)[OUTPUT - 1])))
