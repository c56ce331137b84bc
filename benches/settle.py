"""settle bench (row settle_ns; the design review, R8, R9 and R13): each of the six integrator positions settles a
0.5 V differential output step to 0.1 % with its own bias copy, its real switches, the real clock generator and its
place's ladder load in each phase (benches/positions.py; I6 with the tone detector's 1 pF), in the narrow range
(both ranges were run for design review D6 and agree within 0.4 ns: see RANGES), with steps about vcm and steps that end at the swing's edge, vcm +-0.45 V a side (design review D7).

One transient a corner and range, of the cells as the sign-off netlist gives them (clkgen, bias, six integ cells):
- clk: 4.000 MHz from a 50 Ohm source, 1 ns edges, rising 10 ns after each k T; the clkgen cell makes the phases
  for all six integrators, its lines loaded by their switches, the load switches below and an estimated 0.3 pF of
  wire each. iref: 10 uA into the pin, 10 MOhm and 1 pF beside the source. rst: high for the first period.
- integrator k is wired as in the top level (settles in p1: I1 I4 I6; in p2: I2 I3 I5), with vbnK vbpK vbcmK.
  Its Cs samples a bench source (two PWL sources at vdd/2 +- v/2, 1 ns edges, 1 kOhm a side) that stands in for
  the partner's output; the source moves while Cs is off it (mid settling phase), so the next sampling phase
  sees it settled.
- loads, per side, from positions.loads(k): kit cap_mim_m3_1 units (whole units plus one plate for the fraction,
  so that they follow the corner's capacitance as Ci and Cs do): on the summing node (both phases); on the
  right-plate node rp/rn (the switched paths' b legs, which the integrator's own early switch puts on the summing
  node while it settles); on the output (both phases); and the output's phase loads (the next integrators' Cs and
  the switched T-networks' a legs) on a node that a default tgate puts on the output in that phase and another
  ties to vcm in the other, so each phase draws its charge as the sampling capacitors do. I6: plus 1 pF to ground.
- start: vcm is held at vdd/2 for the operating point (.ic), which is solved with rst high. Left to itself the
  reset state lets the twelve OTA outputs, tied to vcm, pull vcm up by 0.2 V (tt) to 0.3 V (ff_cold), and the
  recovery after the release would take most of the run; how the filter comes out of reset is the startup
  bench's. Even so vcm and the common modes creep by a few mV over the run (printed), so the steps are measured
  late and checked for steadiness.
- the steps: after IDLE periods, each sample moves the differential output from one level of LEVELS to the next
  (sample = level step x Ci/Cs; a 0.5 V step takes 1.233 V): first 20 steps of +-0.5 V between +-0.25 V about
  vcm, then between +0.4 and +0.9 V (the top edge, vcm +0.45 V a side), then between -0.4 and -0.9 V (the bottom
  edge). Measured (MEASURED): the last eight about vcm, four of each sign, and the last four at each edge (two
  steps out to the edge, two back). Every measured step must end within LEVEL_TOL of its nominal level, and the
  bench must be steady: vcm and every output common mode over the period of the last measured step within
  CM_DRIFT of their values over the period of the first (the bench's own creep), or the run fails. How far each
  group's last two steps to the same level end apart is printed: an integrator that does not settle in its phase
  walks there, and its settling time, not a refusal, is then the figure.
settle time of one step: from the rise of the position's early settling phase (p1e or p2e) through vdd/2 until
v(outp) - v(outn) stays within 0.1 % of the step of its final value, the final value being the output at the end
of the phase: where the early phase starts to fall (its falling crossing of 90 % of vdd), before the opening switch
injects charge (measure.settling_time, the step from the last sample before the rise).

Prints settle_ns (the worst of the six positions in the ranges run, measure.worst), settle_iK_ns (each position's
worst of its measured steps, narrow range; settle_iK_wide_ns wide), the worst of each step group (centre, top,
bottom) as comments, step_v (the smallest |differential step| measured) and step_max_v; any failed run or
measurement exits non-zero.
"""

import math
import os
import re
from pathlib import Path

import numpy as np

from run import ROOT, YIELD, RunError, folder, ngspice_all, signoff_netlist
from netlist import UNIT_TT, instance as _instance, mim as _mim, position_loads  # noqa: F401 (tests)
import positions
from model import measure

T = 250e-9
RESET = 1             # period with rst high
IDLE = 17             # periods after the release with no input step: the common modes' recovery from reset
                      # (vcm 148 mV over vdd/2 after the release at ss_cold) has a tail of tens of periods,
                      # which the steadiness check must not see: with 1 idle period the outputs' common modes
                      # moved up to 2.80 mV over the measured periods, with 17 at most 1.05 to 1.38 mV a
                      # corner (settle, extracted, signoff sim of 2026-12-24 15:40)
EDGE = 0.9            # differential output at the swing's edge: vcm +-0.45 V a side
# differential output level (V) after each dump: 20 steps about vcm, then out to the top edge and back four
# times, then to the bottom edge and back four times; the steps into 0.4 V and -0.4 V from 0.25 and -0.1 V are
# approaches, not measured
LEVELS = ([0.25 * (-1) ** n for n in range(20)] + [0.25, 0.4] + [EDGE, 0.4] * 4 +
          [-0.1, -0.4] + [-EDGE, -0.4] * 4)
STEPS = len(LEVELS) - 1
MEASURED = {"centre": range(12, 20), "top": range(26, 30), "bottom": range(36, 40)}
CM_DRIFT = 3e-3       # V: vcm and the output common modes over the first and the last measured period
LEVEL_TOL = 0.05      # V: every measured step ends this close to its nominal level
# bw and the figure-name suffix. Both ranges' loads were run (design review D6) and gave the same worst within
# 0.4 ns: narrow / wide 70.79 / 70.51 ns tt, 78.50 / 78.27 ss_cold, 79.32 / 79.67 ss_hot, 57.85 / 57.47 ff_cold
# (settle, extracted, the records of the sign-off run of 2026-12-24 02:53 measured by this bench); for CI's time
# the bench runs the narrow range only: add 1: "_wide" to run both.
RANGES = {0: ""}
RSRC = 1e3            # the bench source's resistance a side
CI_UNITS, CS_UNITS = 37, 15
STEP_V = 0.5
VX = STEP_V * CI_UNITS / CS_UNITS                       # differential sample that moves the output by 0.5 V
TEDGE = 1e-9
END_GUARD = 1e-9     # the final value is read this long before the early phase's fall crosses 90% of vdd: at ff_cold
                     # the phase's complement lines and the first of the opening edge already kick the output by
                     # 0.5 mV (the whole settling band) 0.1 ns before that crossing (settle, ff_cold, extracted)
TMAX = 0.5e-9         # largest time step: at 0.2 ns the figures move by under 0.1 ns (settle, tt, schematic)


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v}" for t, v in points) + ")"


def step_level(n):
    """Differential sample (V) for dump n: the output's step from LEVELS[n - 1] (0 before the first) to LEVELS[n],
    times Ci/Cs; 0 before the first dump and after the last."""
    if n < 0 or n > STEPS:
        return 0.0
    return (LEVELS[n] - (LEVELS[n - 1] if n else 0.0)) * CI_UNITS / CS_UNITS


def settle_start(k_phase, j):
    """Nominal start of the settling phase of period j (the clock rises at 10 ns + j T: p1, falls: p2)."""
    return 10e-9 + j * T + (0 if k_phase == "p1" else T / 2)


def deck(netlist, header, data_file, vcm_ic, bw=0):
    """The transient deck; vcm_ic is vcm's value while the operating point is solved (None: left free); bw: the
    range whose ladder loads the positions carry."""
    text = Path(netlist).read_text()
    # the integ level comes with the sign-off netlist when the bench's cell is the top; else from cells/
    parents = [] if re.search(r"(?im)^\.subckt\s+integ\s", text) else [ROOT / "cells/integ.spice"]
    text += "".join(p.read_text() for p in parents)
    lines = [f"* settle: six integrator positions, a 0.5 V differential step each settling phase, {'wide' if bw else 'narrow'} range loads",
             f".include {header}", f".include {netlist}", *(f".include {p}" for p in parents),
             "vsup vdd 0 {vdd}",
             f"vclkraw clkraw 0 pulse(0 1 10n {TEDGE:.1e} {TEDGE:.1e} {T / 2 - TEDGE:.4e} {T:.4e})",
             "bclk clks 0 v = {vdd} * v(clkraw)", "rclk clks clk 50",
             "iiref vdd iref 10u", "rir vdd iref 10meg", "cir vdd iref 1p",
             f"vrst rst 0 pwl(0 {{vdd}} {RESET * T - TEDGE:.4e} {{vdd}} {RESET * T:.4e} 0)"]
    same = {p: p for p in ("clk", "rst", "p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb", "rs", "rsb",
                           "iref", "vcn", "vcp", "vcm", "vdd")}
    same["vss"] = "0"
    lines.append(_instance(text, "xclk", "clkgen", same))
    bias = dict(same, **{f"{b}{k}": f"{b}{k}" for b in ("vbn", "vbp", "vbcm") for k in range(1, 7)})
    lines.append(_instance(text, "xbias", "bias", bias))
    # the phase lines along the six integrators: estimated wire loads (as in the clkgen bench)
    lines += [f"cw{n} {n} 0 0.3p  ; estimated wire load" for n in ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")]

    for k in positions.POSITIONS:
        ld = positions.loads(k, bw)
        d = ld["settle_phase"]
        s = positions.OTHER[d]
        nodes = dict(same, xp=f"x{k}p", xn=f"x{k}n", sp=f"s{k}p", sn=f"s{k}n", outp=f"o{k}p", outn=f"o{k}n",
                     rp=f"r{k}p", rn=f"r{k}n", s=s, sb=f"{s}b", se=f"{s}e", seb=f"{s}eb", d=d, db=f"{d}b",
                     de=f"{d}e", deb=f"{d}eb", vbn=f"vbn{ld['bias']}", vbp=f"vbp{ld['bias']}",
                     vbcm=f"vbcm{ld['bias']}")
        lines.append(f"* I{k}: settles in {d}, samples in {s}, bias copy {ld['bias']}")
        lines.append(_instance(text, f"xi{k}", "integ", nodes))
        # the source that Cs samples: moves in the middle of the settling phase before each sampling phase
        pts = {"p": [(0, "{vdd/2}")], "n": [(0, "{vdd/2}")]}
        for n in range(-1, STEPS + 1):
            t = settle_start(d, RESET + IDLE + n - 1) + 60e-9
            for side, sign in (("p", 1), ("n", -1)):
                prev = f"{{vdd/2{sign * step_level(n - 1) / 2:+.6f}}}"
                new = f"{{vdd/2{sign * step_level(n) / 2:+.6f}}}"
                pts[side] += [(t, prev), (t + TEDGE, new)]
        for side in "pn":
            lines += [f"vx{k}{side} xs{k}{side} 0 {_pwl(pts[side])}", f"rx{k}{side} xs{k}{side} x{k}{side} {RSRC:g}"]
        lines += position_loads(k, ld, d, s)
    stop = (RESET + IDLE + STEPS + 1) * T + 20e-9
    vectors = [f"v(o{k}p)-v(o{k}n)" for k in positions.POSITIONS] + ["v(p1e)", "v(p2e)"]
    vectors += [f"v(o{k}p)+v(o{k}n)" for k in positions.POSITIONS] + ["v(vcm)"]
    saves = sorted({n for v in vectors for n in re.findall(r"v\([^)]*\)", v)})
    lines += [f".ic v(vcm)={vcm_ic:.4f}" if vcm_ic is not None else "* no initial condition", ".save " + " ".join(saves),
              ".options reltol=1e-4 vntol=1e-7 abstol=1e-13",
              f".tran {TMAX:.2e} {stop:.4e} 0 {TMAX:.2e}",
              ".control", "set num_threads=1", "option numdgt=10", "run",
              f"wrdata {data_file} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(t, v, level, rising):
    """Times (s) where v crosses level upward (rising) or downward, by linear interpolation between samples."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    above = v >= level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1] == rising]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def one_crossing(times, lo, hi, what):
    """The one time in times between lo and hi; none or several raise."""
    inside = times[(times >= lo) & (times <= hi)]
    if inside.size != 1:
        raise measure.MeasureError(f"{what}: {inside.size} crossings between {lo:.4g} and {hi:.4g} s")
    return float(inside[0])


def dump(t, vd, rises, falls, d, n):
    """Settle time (s) and differential step (V) of dump n of a position that settles in phase d; rises and falls
    are its early phase's crossings (up through vdd/2, down through 90 % of vdd)."""
    t0 = settle_start(d, RESET + IDLE + n)
    t_rise = one_crossing(rises, t0 - 5e-9, t0 + 20e-9, f"rise of the early phase, dump {n}")
    t_end = one_crossing(falls, t_rise + 50e-9, t_rise + T / 2, f"fall of the early phase, dump {n}") - END_GUARD
    v_end = float(np.interp(t_end, t, vd))
    sel = (t >= t_rise - 10e-9) & (t < t_end)
    ts, vs = np.append(t[sel], t_end), np.append(vd[sel], v_end)
    step = v_end - float(vs[ts < t_rise][-1])
    if not 0.8 * STEP_V < abs(step) < 1.2 * STEP_V:
        raise measure.MeasureError(f"dump {n}: differential step {step:.4f} V, not the bench's 0.5 V")
    if abs(v_end - LEVELS[n]) > LEVEL_TOL:
        raise measure.MeasureError(f"dump {n}: ends at {v_end:.4f} V, not at its level {LEVELS[n]:+.3f} V")
    return measure.settling_time(ts, vs, t_rise, tol=1e-3, v_final=v_end, hold=0.2e-9), step, v_end


def level_walk(ends, group):
    """The largest difference (V) between a group's last two steps to the same level; ends: {dump: V}."""
    return max(abs(ends[n] - ends[n - 2]) for n in list(MEASURED[group])[-2:])


def steady(first, last):
    """Check the bench's creep: {name: V} of vcm and the output common modes over the first and the last measured
    period; any that moved more than CM_DRIFT fails the run."""
    if sorted(first) != sorted(last) or not first:
        raise measure.MeasureError("steadiness: the first and last periods do not hold the same nodes")
    moved = {k: abs(last[k] - first[k]) for k in first}
    name, worst = measure.worst(moved, "max")
    if worst > CM_DRIFT:
        raise measure.MeasureError(f"not steady: {name} moved {worst * 1e3:.2f} mV between the first and the last "
                                   "measured period")
    return name, worst


def measure_run(t, vecs, vdd, bw):
    """Each position's worst settling (s) and its groups' worsts from one run's data; returns (figures, steps)."""
    phases = {"p1": vecs[6], "p2": vecs[7]}
    figures, groups, steps = {}, {}, []
    for k in positions.POSITIONS:
        d = positions.loads(k, bw)["settle_phase"]
        rises = crossings(t, phases[d], vdd / 2, True)
        falls = crossings(t, phases[d], 0.9 * vdd, False)
        res = {n: dump(t, vecs[k - 1], rises, falls, d, n) for group in MEASURED.values() for n in group}
        for n, (x, s, v) in res.items():
            print(f"# I{k}{RANGES[bw]} step {n}: {s:+.4f} V to {v:+.4f} V, settles in {x * 1e9:.2f} ns")
        for group, dumps in MEASURED.items():
            if group == "centre" and {math.copysign(1, res[n][1]) for n in dumps} != {1.0, -1.0}:
                raise measure.MeasureError(f"I{k}: the measured steps about vcm are of one sign")
            walk = level_walk({n: res[n][2] for n in dumps}, group)
            print(f"# I{k}{RANGES[bw]} {group}: the last two steps to each level end {walk * 1e3:.2f} mV apart at most")
            groups[f"i{k}{RANGES[bw]}_{group}"] = max(res[n][0] for n in dumps) * 1e9
        figures[f"settle_i{k}{RANGES[bw]}_ns"] = max(x for x, _, _ in res.values()) * 1e9
        steps += [abs(s) for _, s, _ in res.values()]
    levels = {}
    for label, n in (("first", min(min(d) for d in MEASURED.values())), ("last", max(max(d) for d in MEASURED.values()))):
        sel = (t >= settle_start("p1", RESET + IDLE + n) - 10e-9) & (t < settle_start("p1", RESET + IDLE + n + 1) - 10e-9)
        levels[label] = {"vcm": float(np.mean(vecs[14][sel])),
                         **{f"cm_i{k + 1}": float(np.mean(vecs[8 + k][sel])) / 2 for k in range(6)}}
        print(f"# {'wide' if bw else 'narrow'} range, period of the {label} measured step: vcm {levels[label]['vcm']:.4f} V "
              f"(vdd/2 = {vdd / 2:.4f} V); output common modes " +
              " ".join(f"I{k + 1} {levels[label][f'cm_i{k + 1}']:.4f}" for k in range(6)) + " V")
    name, moved = steady(levels["first"], levels["last"])
    print(f"# {'wide' if bw else 'narrow'} range: steady, {name} moved most, {moved * 1e3:.2f} mV")
    for group in MEASURED:
        name, worst = measure.worst({g: x for g, x in groups.items() if g.endswith(group)}, "max")
        print(f"# {'wide' if bw else 'narrow'} range, {group} steps: worst {worst:.3f} ns ({name})")
    return figures, steps


def main():
    work = folder()
    env = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")}
    if not all(env.values()):
        raise RunError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set: run this bench through signoff")
    vdd = float(env["SIGNOFF_VDD"])
    netlist = signoff_netlist()
    decks = []
    for bw, tag in RANGES.items():
        deck_file = work / f"settle{tag}.sp"
        deck_file.write_text(deck(netlist, env["SIGNOFF_HEADER"], f"settle{tag}.txt", vdd / 2, bw))
        decks.append(deck_file)
    ngspice_all(decks, nice=YIELD)
    figures, steps = {}, []
    for bw, tag in RANGES.items():
        t, vecs = measure.read_wrdata(work / f"settle{tag}.txt", 15)
        f, s = measure_run(t, vecs, vdd, bw)
        figures.update(f)
        steps += s
    name, worst = measure.worst(figures, "max")
    print(f"# worst position: {name}")
    print(f"settle_ns = {worst:.3f}")
    for key in sorted(figures):
        print(f"{key} = {figures[key]:.3f}")
    print(f"step_v = {min(steps):.4f}")
    print(f"step_max_v = {max(steps):.4f}")


if __name__ == "__main__":
    main()
