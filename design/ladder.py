"""bpf260 design script: from the elliptic lowpass prototype to the unit-capacitor array of the SC leapfrog ladder.

    python3 -m design.ladder            # prints the design table, writes cells/tnet.spice and design/units.json

The chain, each step an equation below:

1. Prototype. Third-order doubly terminated elliptic LC lowpass (Rs = RL = 1, ripple band edge 1 rad/s):
   shunt C1, series L2 bridged by C2, shunt C3. 0.5 dB ripple (reflection 33%), 60 dB stopband from
   Omega_s = 5.68, finite zero at Omega_z = 1/sqrt(L2 C2).
2. Lowpass to bandpass, s_lp = (s^2 + w0^2) / (B s), written as a coupled-resonator leapfrog. With X the
   prototype's states (V1, I2, V3) and M its capacitance matrix, M s_lp X = A X + b Vin becomes
       s M X = B (A X + b u) - w0 M Z,     s Z = w0 X,
   so each prototype state is a resonator of two integrators (X_r and its quadrature Z_r) and every coupling
   (B/s) X_j is the direct, unswitched path (B/w0) Z_j. The bridge C2 gives direct paths k X3 -> X1 and
   k X1 -> X3 (k = C2/(C1+C2)) and, to keep Z = (w0/s) X in the couplings, direct paths -k Z3 -> Z1 and
   -k Z1 -> Z3, with the X2 couplings scaled by (1 - k). Input 2u for 0 dB passband gain.
3. Sampled data. Every integrator is lossless-discrete (LDI): s <-> (z^1/2 - z^-1/2)/T, exact for the resonator
   loops (Cs/Ci = w0a T with w0a = (2/T) sin(w0 T/2), the pre-warped centre) and for every direct path that joins
   two integrators that settle in the same phase. Phase plan: I1 (X1), I4 (Z2), I6 (X3) settle in p1; I2 (Z1),
   I3 (X2), I5 (Z3) settle in p2 (resonator 2 swapped against 1 and 3), so every direct path joins same-phase
   integrators. The terminations -(B/s) X1 and -(B/s) X3 have no same-phase quadrature: each is half a
   zero-delay damping capacitor (x[n+1]) and half a full-delay one (x[n]), whose mean is x[n+1/2] cos(wT/2);
   the cos(w0 T/2) is divided out. The ladder's z-domain equations (the charge balance of each phase) are the
   model's (model/ladder.py); this script builds its paths and reads its response.
4. Dynamic-range scaling: resonators 1 and 2 are scaled so that their peak over frequency, in both ranges,
   equals the output's; Cs/Ci stays the same in every resonator.
5. Range select: wide doubles B in the couplings, the terminations and the input; the zero paths keep k.
6. Units: one cap_mim_m3_1 unit for the whole array; Ci = 37 units, Cs = 15 units; every other path is
   a T-network of units (a from the source, b to the summing node, c to vcm), Ceff = a b / (a + b + c).
   A path that doubles with bw has a ground leg of c_w units plus a switched leg of (a + b + c_w) units,
   in circuit for narrow (to vcm) and shorted for wide (to the centre), so wide is exactly twice narrow.
"""

import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402
from model import ladder as zmodel  # noqa: E402
from model.ladder import (FCLK, T, PHASE, ROLE, RESONATOR, OUTPUT, Branch, check_phases, effective,  # noqa: E402,F401
                          paths_from_units, pole_radius, response, state_matrices, unit_farad)

# ---- 1. Prototype -------------------------------------------------------------------------------------------
# Element values of the third-order elliptic lowpass, family C03 of R. Saal, "The design of filters using the
# catalogue of normalized low-pass filters" (translated title), Telefunken, 1961, elliptic (Cauer) part, n = 3,
# reflection coefficient 33% (0.5 dB), Omega_s = 5.68. The table itself was not available here: these values are
# the plan of record's, and tests/test_design.py shows that they give the elliptic response (equiripple 0.5 dB
# passband, 60 dB from Omega_s, zero at Omega_z).
C1 = 1.579
L2 = 1.078
C2 = 0.0216
C3 = 1.579
RS = RL = 1.0

F0 = 260e3             # centre: geometric mean of the ripple band edges, digital frequency
B_RIPPLE = 5.55e3      # ripple bandwidth, narrow range (the plan's, which reproduces the 1982 chip's)
CI_UNITS = 37          # integrating capacitor, units per side
CS_UNITS = 15          # sampling capacitor: 15/37 = 0.4054 against w0a T = 0.4056
UNIT_W = UNIT_L = 5.0  # unit cap_mim_m3_1, um (2 fF/um2 on (w + 0.15)(l + 0.15): 53 fF)
TEE_LIMIT = 1 / 50     # a path under Ci/50 becomes a T-network
TEE_TOL = 0.01         # largest relative error of a T-network's Ceff (3% moves the ripple under 0.1 dB)


def prototype_gain(omega):
    """V3/Vin of the prototype, times 2 (0 dB passband), at normalised angular frequencies omega."""
    out = []
    for w in np.atleast_1d(omega):
        s = 1j * w
        y = 1 / (s * L2) + s * C2
        a = np.array([[1 / RS + s * C1 + y, -y], [-y, 1 / RL + s * C3 + y]])
        out.append(2 * np.linalg.solve(a, [1 / RS, 0])[1])
    return np.array(out)


# ---- 2./3. Branches of the SC ladder (Branch: model/ladder.py) -------------------------------------------
def warp(f):
    """LDI frequency mapping: the analog frequency that a digital one stands for, (1/(pi T)) sin(pi f T)."""
    return np.sin(np.pi * np.asarray(f) * T) / (np.pi * T)


def plan(f0=F0, b_ripple=B_RIPPLE):
    """Pre-warped analog centre and bandwidth: the digital ripple band edges, geometric about f0, through warp()."""
    half = b_ripple / 2
    f_lo = -half + math.sqrt(half * half + f0 * f0)
    f_hi = f_lo + b_ripple
    a_lo, a_hi = warp(f_lo), warp(f_hi)
    return 2 * math.pi * math.sqrt(a_lo * a_hi), 2 * math.pi * (a_hi - a_lo)


def branches(w0a, ba, wide=False, cs_ratio=None):
    """The ladder's paths, unscaled, for one range. Coefficients are normalised to Ci (g = C/Ci, signed)."""
    bw = ba * (2 if wide else 1)
    c = (w0a * T) if cs_ratio is None else cs_ratio
    ca, cb = C1 + C2, C3 + C2
    k1, k3 = C2 / ca, C2 / cb
    damp = bw * T / math.cos(w0a * T / 2)  # the LDI mean of the two dampings carries cos(wT/2): divided out
    q = bw / w0a
    paths = [
        # resonators: X integrates -w0 Z, Z integrates +w0 X (Cs inside each integ cell)
        Branch("cs1", 1, 2, "switched", -c), Branch("cs2", 2, 1, "switched", +c),
        Branch("cs3", 3, 4, "switched", -c), Branch("cs4", 4, 3, "switched", +c),
        Branch("cs6", 6, 5, "switched", -c), Branch("cs5", 5, 6, "switched", +c),
        # input, doubled for 0 dB: (B/s)(2/Ca) u, sampled onto I1
        Branch("input", 1, "in", "switched", 2 * bw * T / ca, doubled=True),
        # terminations: -(B/s)(1/Ca) X1 and -(B/s)(1/Cb) X3, each half zero-delay, half full-delay
        Branch("term1z", 1, 1, "zerodelay", -damp / (2 * ca), doubled=True),
        Branch("term1f", 1, 1, "switched", -damp / (2 * ca), doubled=True),
        Branch("term3z", 6, 6, "zerodelay", -damp / (2 * cb), doubled=True),
        Branch("term3f", 6, 6, "switched", -damp / (2 * cb), doubled=True),
        # couplings, (B/w0) Z_j into the X summing nodes
        Branch("c21", 1, 4, "direct", -q / ca, doubled=True),          # -I2 into node 1
        Branch("c12", 3, 2, "direct", +q * (1 - k3) / L2, doubled=True),  # +V1 into the inductor
        Branch("c32", 3, 5, "direct", -q * (1 - k1) / L2, doubled=True),  # -V3 into the inductor
        Branch("c23", 6, 4, "direct", +q / cb, doubled=True),          # +I2 into node 3
        # finite zero: the bridge C2 (unchanged by bw)
        Branch("zx31", 1, 6, "direct", +k1), Branch("zx13", 6, 1, "direct", +k3),
        Branch("zz31", 2, 5, "direct", -k1), Branch("zz13", 5, 2, "direct", -k3),
    ]
    return paths


# ---- 4. dynamic-range scaling -------------------------------------------------------------------------------
def scale(narrow, wide, f):
    """Scale resonators 1 and 2 so their peaks (both integrators, both ranges) equal the output's.
    Scaling resonator r by a (its outputs become a times larger) multiplies the paths into it by a and the paths
    out of it into other resonators by 1/a; paths inside it are unchanged."""
    peaks = {}
    for paths in (narrow, wide):
        h = np.abs(response(paths, f))
        for i in range(6):
            peaks[i + 1] = max(peaks.get(i + 1, 0), h[i].max())
    factor = {r: peaks[OUTPUT] / max(peaks[i] for i in range(1, 7) if RESONATOR[i] == r) for r in (1, 2)}
    factor[3] = 1.0
    for paths in (narrow, wide):
        for p in paths:
            into = factor[RESONATOR[p.dest]]
            out_of = 1.0 if p.src == "in" else factor[RESONATOR[p.src]]
            p.g *= into / out_of
    return factor, peaks


# ---- 6. units -----------------------------------------------------------------------------------------------
def tee_table(max_ab=6, max_c=40):
    """Every T-network of a, b (legs) and c (ground leg) units: Ceff = a b / (a + b + c), with its unit count."""
    rows = []
    for a in range(1, max_ab + 1):
        for b in range(1, a + 1):
            for c in range(0, max_c + 1):
                rows.append((a * b / (a + b + c), a + b + c, a, b, c))
    return rows


def realise(ratio, doubled):
    """Units for a path of Ceff = ratio * Ci (narrow value if doubled). Plain units where a whole number of units
    is exact to TEE_TOL and at least Ci/50; otherwise the smallest T-network within TEE_TOL."""
    target = ratio * CI_UNITS
    if not doubled and ratio >= TEE_LIMIT and abs(round(target) - target) <= TEE_TOL * target:
        return {"plain": int(round(target))}
    best = None
    for ceff, total, a, b, c in TEE_TABLE:
        if doubled:  # narrow: ground leg c + switched (a + b + c); wide: c only (Ceff doubles)
            ceff, total = a * b / (2 * (a + b + c)), 2 * (a + b + c)
        err = abs(ceff / target - 1)
        if err <= TEE_TOL and (best is None or (total, err) < (best[0], best[1])):
            best = (total, err, a, b, c)
    if best is None:
        raise ValueError(f"no T-network within {TEE_TOL:.1%} for {target:.4f} units")
    _, _, a, b, c = best
    units = {"a": a, "b": b, "c": c}
    if doubled:
        units["s"] = a + b + c
    return units


TEE_TABLE = tee_table()


# ---- T-network wire loads (design review D9), estimated until the array is drawn -----------------------------
# A T-network's centre is a high-impedance node: what hangs on it from ground adds to its c leg, and any coupling
# from its a-leg net to its b-leg net adds straight to Ceff (about 15 fF for Ci/129). The legs' bottom plates sit
# on low-impedance nets (an output, a summing node, vcm, a switch) and only load them.
WIRE_CENTRE_F = 1.5e-15    # centre: the top plates' metal-4 strap over the array, about 30 um at 0.05 fF/um
WIRE_BOTTOM_F = 1.0e-15    # per unit, bottom plate (metal 3) to substrate: 26.5 um2 of plate plus its fringe
WIRE_AB_F = 0.05e-15       # a-leg net to b-leg net of one T, straps 10 um side by side at 5 aF/um
# Every unit's own plate-to-plate fringe and strap, beside it: 3.2 fF a unit (6% of 53 fF), as the drawn integ's
# array extracts (Ci: 118.6 fF on 37 units, Cs: 50.3 fF on 15; signoff extract, tt). Ci and Cs carry it in the
# drawn cell, so the T-networks' legs, drawn alike, carry it too and the ladder's ratios stay as designed.
WIRE_FRINGE_F = 3.2e-15
AB_SWEEP_F = (0.0, 0.05e-15, 0.2e-15, 0.5e-15, 1e-15, 2e-15)   # a-to-b coupling of the sensitivity table


def effective_wired(units, wide=False, centre_f=WIRE_CENTRE_F, ab_f=WIRE_AB_F, fringe_f=WIRE_FRINGE_F):
    """Ceff in units of a realised path with the estimated wire loads (the model's T-network equation)."""
    return zmodel.effective_wired(units, wide, centre_f, ab_f, fringe_f)


def wired(paths, realisations, wide, centre_f=WIRE_CENTRE_F, ab_f=WIRE_AB_F):
    """The paths with their unit counts and the estimated wire loads (resonators' Cs left as drawn units)."""
    table = {"fclk_hz": FCLK, "ci_units": CI_UNITS, "unit_w_um": UNIT_W, "unit_l_um": UNIT_L,
             "paths": unit_rows(paths, realisations)}
    return zmodel.from_units(table, wide, centre_f, ab_f, WIRE_FRINGE_F).paths


def sensitivity(paths, realisations):
    """Rows (ab_f, range, figures) of the response against a-to-b coupling, every T and coupling path alike."""
    rows = []
    for ab in AB_SWEEP_F:
        for wide in (False, True):
            rows.append((ab, "wide" if wide else "narrow", figures(wired(paths[wide], realisations, wide, ab_f=ab), wide)))
    return rows


def quantised(paths, realisations, wide):
    """The paths with the realised (unit-count) coefficients, for the z-domain check."""
    out = []
    for p in paths:
        g = math.copysign(effective(realisations[p.name], wide) / CI_UNITS, p.g)
        out.append(dataclasses.replace(p, g=g))
    return out


# ---- figures ------------------------------------------------------------------------------------------------
def figures(paths, wide):
    """Centre, bandwidth, ripple, notches and rejection of the output (I6), as the specification defines them."""
    f = np.concatenate([np.linspace(1e3, 200e3, 400)[:-1], np.linspace(200e3, 330e3, 26001), np.linspace(330e3, 2e6, 800)[1:]])
    h = np.abs(response(paths, f)[OUTPUT - 1])
    db = 20 * np.log10(h)
    centre = measure.centre_frequency_khz(f, db)
    ripple, (r_lo, r_hi) = measure.passband_ripple_db(f, db)
    return {
        "centre_khz": centre,
        "bw_khz": measure.bandwidth_khz(f, db),
        "ripple_db": ripple,
        "ripple_bw_khz": (r_hi - r_lo) / 1e3,
        "peak_db": float(db.max()),
        "notch_hi_khz": measure.notch_frequency(f, db, (268e3, 320e3)) / 1e3,
        "notch_lo_khz": measure.notch_frequency(f, db, (200e3, 252e3)) / 1e3,
        "rejection_db": measure.rejection_db(f, db, centre * 1e3)[0],
        "at_10k_db": float(np.interp(F0 + 10e3, f, db) - db.max()),
        "pole_radius": pole_radius(paths),
    }


def design():
    """The whole chain. Returns the realised design as a dict (also written to design/units.json)."""
    w0a, ba = plan()
    cs_ratio = CS_UNITS / CI_UNITS
    narrow, wide = branches(w0a, ba, cs_ratio=cs_ratio), branches(w0a, ba, wide=True, cs_ratio=cs_ratio)
    f_scan = np.linspace(200e3, 330e3, 2601)
    factor, peaks = scale(narrow, wide, f_scan)
    real = {}
    for p in narrow:
        if p.name.startswith("cs"):
            real[p.name] = {"plain": CS_UNITS}
        else:
            real[p.name] = realise(p.ratio, p.doubled)
    qn, qw = quantised(narrow, real, False), quantised(wide, real, True)
    return {"w0a": w0a, "ba": ba, "scale": factor, "peaks_before": peaks,
            "ideal": (narrow, wide), "quantised": (qn, qw), "units": real}


def node_peaks(paths):
    f = np.linspace(200e3, 330e3, 2601)
    h = np.abs(response(paths, f))
    return {f"I{i + 1}": float(h[i].max() / h[OUTPUT - 1].max()) for i in range(6)}


def unit_count(real):
    """Units per side: six Ci, six Cs (with Ci and Cs of the integ cells), and every path."""
    paths = sum(u["plain"] if "plain" in u else u["a"] + u["b"] + u["c"] + u.get("s", 0)
                for name, u in real.items() if not name.startswith("cs"))
    return 6 * (CI_UNITS + CS_UNITS) + paths


def unit_rows(paths, realisations):
    """The unit table's rows: each path's topology (name, dest, src, kind, sign, doubled) and its units."""
    return [{"name": p.name, "dest": p.dest, "src": p.src, "kind": p.kind, "sign": int(math.copysign(1, p.g)),
             "doubled": p.doubled, "units": realisations[p.name]} for p in paths]


def write_units(d, path):
    qn, _ = d["quantised"]
    rows = unit_rows(qn, d["units"])
    data = {"generated_by": "design/ladder.py; do not edit",
            "fclk_hz": FCLK, "ci_units": CI_UNITS, "cs_units": CS_UNITS, "unit_w_um": UNIT_W, "unit_l_um": UNIT_L,
            "phase": {f"I{i}": PHASE[i] for i in range(1, 7)}, "role": {f"I{i}": ROLE[i] for i in range(1, 7)},
            "output": f"I{OUTPUT}", "paths": rows}
    path.write_text(json.dumps(data, indent=1) + "\n")


# ---- cells/tnet.spice ----------------------------------------------------------------------------------------
TGATE_SMALL = "tgate wn=1.5 wp=3"  # the switch cell's small size: a T-network's left plate sees 0.1 pF or less


def doubled_paths(real):
    """The bw legs in tnet's port order: (path name, side) for every path that doubles with bw."""
    return [(name, side) for name, u in real.items() if "s" in u for side in "pn"]


def tnet_ports(real):
    ports = [f"o{i}{x}" for i in range(1, 7) for x in "pn"] + [f"s{i}{x}" for i in range(1, 7) for x in "pn"]
    ports += [f"r{i}{x}" for i in (1, 6) for x in "pn"] + ["inp", "inn", "vcm", "p1", "p1b", "p2", "p2b", "rs"]
    ports += [f"{kind}_{name}_{side}" for name, side in doubled_paths(real) for kind in ("c", "l")]
    return ports + ["vdd", "vss"]


def write_tnet(d, path):
    """The capacitor paths between the integ cells as unit-cell T-networks: couplings, terminations, zero paths
    and input. Each unit is its own cap_mim_m3_1 instance (own mismatch draw), top plate (c0) on the T's centre.
    Switched paths get their left-plate switches here; their right plates join the integ cell's shared
    right-plate node (r1*, r6*), whose bottom-plate switches are in the integ cell."""
    qn, _ = d["quantised"]
    real = d["units"]
    w, l = UNIT_W, UNIT_L
    lines = [f"* generated by design/ladder.py (the bpf260 design script); do not edit. Regenerate: make design",
             "* tnet: couplings, terminations, zero paths and input of the leapfrog ladder, as unit-cell T-networks",
             f"* (a units from the source, b units to the summing or right-plate node, c units to vcm; Ceff = ab/(a+b+c)).",
             f"* Unit: sky130_fd_pr__cap_mim_m3_1 w={w} l={l} ({unit_farad() * 1e15:.1f} fF); Ci = {CI_UNITS} units.",
             "* Paths that double with bw (wide) have a switched leg of s = a+b+c units: to vcm for narrow, shorted to",
             "* the centre for wide (switches in bwsel), so wide is exactly twice narrow. Reset ties every centre to vcm.",
             "* Sign: a path into side p of integrator d comes from side p of its source when not crossed.",
             ".subckt tnet " + " ".join(tnet_ports(real))]
    count = 0
    for p in qn:
        if p.name.startswith("cs"):
            continue
        u = real[p.name]
        sign = int(math.copysign(1, p.g))
        crossed = {"direct": sign > 0, "zerodelay": sign > 0, "switched": sign < 0}[p.kind]
        dump = PHASE[p.dest]
        sample = "p2" if dump == "p1" else "p1"
        lines.append(f"* {p.name}: I{p.src} -> I{p.dest}, {p.kind}, g = {p.g:+.6f} (Ci/{1 / abs(p.g):.1f}), "
                     f"T {u['a']}-{u['b']}-{u['c']}" + (f" + {u['s']} switched by bw" if 's' in u else "")
                     + (", crossed" if crossed else ""))
        for side in "pn":
            other = "n" if side == "p" else "p"
            src_side = other if crossed else side
            src = f"in{src_side}" if p.src == "in" else f"o{p.src}{src_side}"
            centre = f"c_{p.name}_{side}"
            if p.kind == "direct":
                left, right = src, f"s{p.dest}{side}"
            else:
                left, right = f"lp_{p.name}_{side}", f"r{p.dest}{side}"
                on, off = (sample, dump) if p.kind == "switched" else (dump, sample)
                lines.append(f"xl{p.name}{side}a {src} {left} {on} {on}b vdd vss {TGATE_SMALL}")
                lines.append(f"xl{p.name}{side}b {left} vcm {off} {off}b vdd vss {TGATE_SMALL}")
            legs = [("a", left), ("b", right), ("c", "vcm")] + ([("s", f"l_{p.name}_{side}")] if "s" in u else [])
            for leg, node in legs:
                for k in range(u[leg]):
                    lines.append(f"xc{p.name}{side}{leg}{k} {centre} {node} sky130_fd_pr__cap_mim_m3_1 w={w} l={l}")
                    count += 1
            lines.append(f"xmr{p.name}{side} {centre} rs vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
                         f"ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; reset: centre to vcm (static, any Ron serves)")
            lines.append(f"cwc{p.name}{side} {centre} vss {WIRE_CENTRE_F * 1e15:g}f  ; estimated wire load: centre strap")
            lines.append(f"cwab{p.name}{side} {left} {right} {WIRE_AB_F * 1e15:g}f  ; estimated a-to-b coupling")
            for leg, node in legs:
                lines.append(f"cwf{p.name}{side}{leg} {centre} {node} {u[leg] * WIRE_FRINGE_F * 1e15:g}f  "
                             "; estimated plate fringe, as the drawn integ's array")
            for leg, node in legs:
                lines.append(f"cwb{p.name}{side}{leg} {node} vss {u[leg] * WIRE_BOTTOM_F * 1e15:g}f  "
                             "; estimated wire load: bottom plates")
    lines.append(f"* {count} unit capacitors; estimated wire loads (cw*): design/ladder.py WIRE_* (design review D9)")
    lines.append(".ends tnet")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="bpf260 design script: prints the design, writes the unit table and "
                                 "the T-network cell")
    ap.add_argument("--out", type=Path, help="folder for units.json and tnet.spice (default: design/ and cells/)")
    args = ap.parse_args(argv)
    d = design()
    qn, qw = d["quantised"]
    ni, wi = d["ideal"]
    print(f"bpf260 design: fclk {FCLK / 1e6:.3f} MHz, pre-warped f0a {d['w0a'] / 2 / math.pi / 1e3:.3f} kHz, "
          f"Ba {d['ba'] / 2 / math.pi / 1e3:.4f} kHz, Cs/Ci {CS_UNITS}/{CI_UNITS} against w0a T {d['w0a'] * T:.5f}")
    print(f"resonator scaling (R6): R1 x{d['scale'][1]:.4f}, R2 x{d['scale'][2]:.4f}, R3 x1 (output)")
    for label, paths in (("ideal narrow", ni), ("ideal wide", wi), ("units narrow", qn), ("units wide", qw)):
        fig = figures(paths, "wide" in label)
        print(f"{label:13s} " + " ".join(f"{k} {v:.4g}" for k, v in fig.items()))
    real = d["units"]
    for label, wide in (("wired narrow", False), ("wired wide", True)):
        fig = figures(wired(d["ideal"][wide], real, wide), wide)
        print(f"{label:13s} " + " ".join(f"{k} {v:.4g}" for k, v in fig.items()))
    print(f"wire loads (estimated, design review D9): centre {WIRE_CENTRE_F * 1e15:.2f} fF a T, bottom plate "
          f"{WIRE_BOTTOM_F * 1e15:.2f} fF a unit, a-to-b {WIRE_AB_F * 1e15:.2f} fF a path, plate fringe "
          f"{WIRE_FRINGE_F * 1e15:.2f} fF a unit (Ci and Cs too)")
    print("sensitivity to a-to-b coupling (every non-resonator path alike; centre wire load as above):")
    print("  a-b fF  range   centre kHz  ripple dB  notch kHz  bw kHz  rejection dB")
    for ab, rng, fig in sensitivity(d["ideal"], real):
        print(f"  {ab * 1e15:6.2f}  {rng:6s}  {fig['centre_khz']:10.3f}  {fig['ripple_db']:9.3f}  "
              f"{fig['notch_hi_khz']:9.3f}  {fig['bw_khz']:6.3f}  {fig['rejection_db']:12.2f}")
    for label, paths in (("narrow", qn), ("wide", qw)):
        print(f"node peaks / output peak, {label}: " + " ".join(f"{k} {v:.3f}" for k, v in node_peaks(paths).items()))
    print("paths (units per side; T-network a-b-c(+s switched by bw)):")
    for p in qn:
        u = d["units"][p.name]
        text = f"{u['plain']} units" if "plain" in u else f"T {u['a']}-{u['b']}-{u['c']}" + (f"+{u['s']}" if "s" in u else "")
        ideal = next(x for x in ni if x.name == p.name)
        print(f"  {p.name:7s} I{p.src}->I{p.dest} {p.kind:9s} g {ideal.g:+.5f} Ci/{1 / abs(ideal.g):7.1f} -> {text:14s}"
              f" err {abs(p.g) / abs(ideal.g) - 1:+.4f}")
    n = unit_count(d["units"])
    cu = unit_farad()
    area_mm2 = 2 * n * (UNIT_W + 2.0) * (UNIT_L + 2.0) * 1e-6
    print(f"units: {n} per side, {2 * n} in all, unit {cu * 1e15:.1f} fF; capacitor area {area_mm2:.4f} mm2 "
          f"(at a {UNIT_W + 2:.0f} um pitch)")
    if args.out:
        args.out.mkdir(parents=True, exist_ok=True)
    write_units(d, args.out / "units.json" if args.out else ROOT / "design/units.json")
    write_tnet(d, args.out / "tnet.spice" if args.out else ROOT / "cells/tnet.spice")


if __name__ == "__main__":
    main()
