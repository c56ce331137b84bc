"""Block simulations that give the z-domain model its parameters at the sign-off corner and mismatch seed.

Every function writes its decks in the bench's folder (run.folder()), includes the sign-off files through
run.header() (the corner's models and seed, the leaf cells, the extracted integ where it is drawn, the levels above
from cells/), runs them (at most JOBS at once, one thread each), parses what they print and raises RunError on a
failed run, a missing or non-finite figure or a failed check. Nothing is cached: every call simulates what it
returns.

    capacitances() -> {"path": {name: {"narrow": F, "wide": F}}, "ci": {k: F}, "cs": {k: F}, "cd": {k: F}}
    position_gain(detail=False) -> {k: {"gain": V/V, "residual": fraction, "settle_ns": ns}}
    swing_curve(k=6) -> (v_out_diff array V, gain array V/V)
    ota_noise(detail=False) -> {k: V^2}
    all_blocks(k_swing=6) -> the four results from one set of runs (every deck once, JOBS at once), the
        capacitances with the clocked coefficients of every path (benches/transfer.py) under "clocked"

capacitances: two decks side by side.
  tnet deck: the tnet cell with the bwsel cell on its legs (bw a static pin, so the range is set as in the filter),
  every other net held by a 0 V source from a vcm source, the clock lines static at one phase (p1 or p2, rst low).
  One source net at a time is driven (AC 1 V at F_CAP), and each path's effective capacitance is the charge into
  its destination node per volt, Im(i)/(2 pi F_CAP): the summing node s<d><side> of a direct path, the right-plate
  node r<d><side> of a switched or zero-delay one, in the phase in which its left switches take the source
  (zero-delay: the destination's settling phase; full delay and input: the other). Which paths exist, their
  source, destination, kind and sign come from design/units.json; the side of the source that feeds side p follows
  from kind and sign (sp is the inverting input: a direct or zero-delay path of sign +1, or a full-delay one of
  sign -1, comes from the source's other side), and the destination's other side must take under CROSS_MAX of the
  charge, so a crossing slip fails. Both sides are measured; the figure is their mean, each side's charge less
  the cross term on the other side (differential). Narrow: bw = 0; wide:
  bw = vdd. The resonators' Cs are the integ cell's, not tnet paths.
  integ deck: six instances of the integ cell as the netlist gives it (each its own mismatch draw), powered from
  the bias cell (copy k for instance k), outputs and inputs held at vdd/2 by 0 V sources, cmc on a bench-only DC
  path to vbcmK; clocks static with Cs's left plate on xp (s) and its right plate on the summing node (de), the
  paths of a dump. Ci: charge into sp (sn) per volt on outp (outn); Cs: per volt on xp (xn). A second deck (hold:
  Cs's right plate on vcm) gives Cd, the cell's stray coupling from xp straight to the summing node (6.2 fF at
  tt, extracted), which the Cs figure holds (see integ_caps). Every figure is differential: each side's charge
  less what the same drive puts on the other side (1.1 fF on Ci and 1.2 fF on Cs at tt), mean of both sides.

The frozen decks (gain: six positions; noise: six positions; swing: one): the bias cell and integ cells, each with
  its OTA's inputs brought out (loop.integ_probe) and a differential break in series with them, frozen in its
  settling phase: its summing-node and output loads of that phase (positions.loads, narrow range, kit MIM units),
  its own Cs as a bench capacitor of cs_units on the summing node (the cell's own switches hold both plates of its
  Cs at vcm, so no switch is inside the loop: the switches' noise is the kT/C that the model counts), I6 with the
  detector's 1 pF. DC paths, bench-only and noiseless: a copy of each output into its summing node through R_DC,
  and the output CM less vcm plus vbcmK into cmc through R_CM (the charge that the refresh leaves on the sense
  caps). vcm is the bias cell's.
  gain: |v(outp) - v(outn)| / |v(gp) - v(gn)| at the OTA's pins at F_DC, far under the output pole; the output CMs
  must sit within OP_CM_TOL of vcm.
  swing: E sources (noiseless) in the break hold a DC differential voltage x, which the DC paths' unity loop puts
  on the output; a DC sweep gives the output at each x of -SWING_MAX..SWING_MAX, an AC run the gain there. The
  curve is the mean |output| and the worse gain of +-x; it must pass EDGE_V and end GAIN_COLLAPSE_DB under its
  gain at 0, or the call fails.
  noise: .noise of v(outp, outn) against the p-side break source, so inoise is the OTA's differential
  input-referred density (its bias copy included), from NOISE_F[0] to NOISE_F[1]. The variance per sample is the
  integral of the output density over that range: the output is sampled at the end of the settling phase and the
  closed-loop bandwidth (tens of MHz) is far above fclk/2, so the whole of it folds into the sampled band as white
  noise of that variance (sampled noise). Every density must be positive and finite: the kit's trap of negative
  noise from fully-on switches would show there (none is in the loop here).

The residual deck: one transient of six integ cells with the clkgen and bias cells, each position's ladder load as
  the settle bench places it (netlist.position_loads) and its Cs fed from bench sources (RSRC a side), as in the
  settle bench. The operating point is solved with rst high and each cmc on the DC path above through a switch
  that opens in the first nanosecond (without it the SC CMFB starts from no charge and the output CMs sit near vdd
  for microseconds); rst falls at RELEASE. The outputs then step through LEVELS: to 0.4 V, then out to the top
  edge (0.9 V), 0.5 V, in a period whose two phases are STRETCH times as long. Up to the end of a normal phase the
  stretched phase is the same circuit under the same clock, so the output at the normal phase's end (the early
  phase's rise plus the duration that a normal period measures, rise through vdd/2 to fall through 90 % of vdd,
  less END_GUARD) is what the filter has at the end of its settling phase, and the output at the stretched phase's end
  is the settled value (residual^STRETCH of the step left). residual = (v_settled - v_end) / step (the largest
  |.| of the steps measured, with its sign); settle_ns is the settle bench's measure of the same step (0.1 % of the
  step, final value at the normal phase's end).
"""

import concurrent.futures
import json
import math
import os
import re
import resource
from pathlib import Path

import numpy as np

import run
from run import ROOT, RunError
from netlist import instance, mim, position_loads, subckt_ports
import positions
import loop
import settle
import transfer
from model import measure

JOBS = 2                  # ngspice runs at once, one thread each
UNITS_JSON = ROOT / "design/units.json"
SIDES = ("p", "n")
OTHER_SIDE = {"p": "n", "n": "p"}

F_CAP = 1e5               # Hz: Im(i)/(2 pi f); the largest switch time constant (12.5 kOhm x 0.1 pF) turns the
                          # phase by 1e-3 rad here
CROSS_MAX = 0.1           # the destination's other side takes less than this fraction of a path's charge
CD_FLOOR = 1e-17          # F: a stray coupling Cd this close to zero is zero (the schematic cell has none; its AC
                          # charge reads some 1e-20 F either side), under 0.2% of the drawn cell's 6 fF
F_DC = 1.0                # Hz: DC gain, far under the output pole (about 10 kHz)
R_DC = 1e8                # Ohm, noiseless: a copy of each output into its summing node (open above 800 Hz across Ci)
R_CM = 1e8                # Ohm, noiseless: the output CM, less vcm, plus vbcmK into cmc
NOISE_F = (1e3, 1e10)     # Hz: the .noise sweep and the variance's integral
NOISE_PTS = 20            # points a decade
SWING_MAX, SWING_STEP = 1.4, 0.1   # V: the break's DC differential voltage, -1.4 to 1.4 V
EDGE_V = 0.9              # the swing's edge, vcm +-0.45 V a side
GAIN_COLLAPSE_DB = 20     # the curve must end this far under the gain at 0
OP_CM_TOL = 0.05          # V: the gain deck's output CMs within this of vcm

T = 250e-9
TEDGE = 1e-9
STRETCH = 1.5             # the measured periods' phases, times a normal phase
# differential output after dump 1, 2: out to the top edge (vcm +-0.45 V a side), 0.5 V, the settle bench's
# slowest step (blocks, tt, extracted: I6 70.64 ns out, 52.04 ns back; residual 1.2e-5 out, -1.7e-6 back). The
# step back, the bottom edge (the same circuit with its sides swapped) and a step about vcm (a residual about ten
# times smaller in a trial run) are left out for the CPU time. reltol 1e-5 and a 0.2 ns largest step moved the
# residual by 1 % and the settling time by 0.05 ns in a trial run.
LEVELS = (0.4, 0.9)
MEASURED = {2: "edge_out"}   # dump -> step group; these periods are stretched
RELEASE = 10e-9 + T / 4   # rst falls in the middle of the first p1: the first sample (p2) and the first dumps
                          # come after it (rs is rst buffered, not clocked)
NORMAL_DUMP = 1           # a normal period, whose phases give the normal phase's duration
END_GUARD = settle.END_GUARD
TMAX = settle.TMAX
RSRC = settle.RSRC
LEVEL_TOL = 0.1           # V: a measured step ends this close to its level (it was made at all)
STEP_V = 0.5


# ---- shared ------------------------------------------------------------------------------------------------

def _design():
    return json.loads(UNITS_JSON.read_text())


def _vdd():
    v = os.environ.get("SIGNOFF_VDD")
    if not v:
        raise RunError("SIGNOFF_VDD not set: run through signoff")
    return float(v)


def _sources():
    """(include lines, netlist text of the cells): the sign-off header and netlist and the levels above."""
    includes = run.header()
    text = "\n".join(Path(line.split(None, 1)[1]).read_text() for line in includes[1:])
    return includes, text


def _run(decks):
    """Run decks, at most JOBS at once; returns their logs in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(JOBS, len(decks)))) as pool:
        return list(pool.map(run.ngspice, decks))


def read_values(log, names):
    """{name: float} of `name = number` lines in an ngspice log; a missing, garbled or non-finite one raises."""
    found = {}
    for m in re.finditer(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", log):
        found[m.group(1).lower()] = m.group(2)
    out = {}
    for n in names:
        if n.lower() not in found:
            raise RunError(f"{n} not in the log")
        try:
            x = float(found[n.lower()])
        except ValueError:
            raise RunError(f"{n}: not a number: {found[n.lower()]!r}") from None
        if not math.isfinite(x):
            raise RunError(f"{n} is not finite")
        out[n] = x
    return out


def cpu_seconds():
    """CPU seconds of this process and its finished children (the ngspice runs)."""
    me, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + kids.ru_utime + kids.ru_stime


def _echo(name, expr):
    return [f"let {name} = {expr}", f'echo "{name} = $&{name}"']


# ---- 1. capacitances ---------------------------------------------------------------------------------------

def crossed(path):
    """True when side p of the destination is fed from side n of the source (sp is the inverting input)."""
    if path["kind"] in ("direct", "zerodelay"):
        return path["sign"] > 0
    if path["kind"] == "switched":
        return path["sign"] < 0
    raise RunError(f"path {path['name']}: unknown kind {path['kind']!r}")


def drive_plan(design):
    """{(phase, source net): [(path name, side, destination node, other-side node)]} for every tnet path (a, b,
    c units; the resonators' plain Cs are the integ cell's) and both sides."""
    phase = {int(k[1:]): v for k, v in design["phase"].items()}
    plan = {}
    for p in design["paths"]:
        if "plain" in p["units"]:
            continue
        dest = p["dest"]
        if p["kind"] == "direct":
            ph, node = "p1", "s"
        elif p["kind"] == "zerodelay":
            ph, node = phase[dest], "r"
        else:
            ph, node = positions.OTHER[phase[dest]], "r"
        for side in SIDES:
            src_side = OTHER_SIDE[side] if crossed(p) else side
            src = f"in{src_side}" if p["src"] == "in" else f"o{p['src']}{src_side}"
            item = (p["name"], side, f"{node}{dest}{side}", f"{node}{dest}{OTHER_SIDE[side]}")
            plan.setdefault((ph, src), []).append(item)
    for key, items in plan.items():
        dests = [d for _, _, d, _ in items]
        if len(set(dests)) != len(dests):
            raise RunError(f"two paths from {key[1]} into one node in {key[0]}: {items}")
    return plan


def charge_lines(drives, reads):
    """Control lines: AC 1 V on each source of drives at F_CAP, then for each name of reads the charge per volt
    (F) into the 0 V source reads[name] that holds its node, Im(i)/(2 pi F_CAP), echoed as name = value."""
    lines = [f"alter @{v}[acmag] = 1" for v in drives] + [f"ac lin 1 {F_CAP:g} {F_CAP:g}"]
    for name, v in reads.items():
        lines += _echo(name, f"imag(i({v}))/(2*pi*{F_CAP:g})")
    return lines + [f"alter @{v}[acmag] = 0" for v in drives] + ["destroy all"]


def _cap_tag(ph, bw, src, node):
    return f"c_{ph}_{bw}_{src}_{node}"


def tnet_deck(includes, text, design, vdd):
    plan = drive_plan(design)
    ports = subckt_ports(text, "tnet")
    legs = [p for p in ports if p.startswith(("c_", "l_"))]
    bw_ports = subckt_ports(text, "bwsel")
    bw_legs = [p for p in bw_ports if re.fullmatch(r"[cl]\d+", p)]
    if len(legs) != len(bw_legs):
        raise RunError(f"tnet has {len(legs)} leg ports, bwsel {len(bw_legs)}")
    held = [p for p in ports if re.fullmatch(r"(o\d|s\d|r\d)[pn]|in[pn]", p)]
    nodes = {p: p for p in ports}
    nodes["vss"] = "0"
    bwn = dict(zip(bw_legs, legs), bw="bw", vcm="vcm", vdd="vdd", vss="0")
    lines = ["* blocks: tnet path capacitances, one source net driven at a time, both phases and both ranges",
             *includes, f"vsup vdd 0 {vdd}", f"vvcm vcm 0 {vdd / 2}", "vbw bw 0 0", "vrs rs 0 0",
             *(f"v{c} {c} 0 0" for c in ("p1", "p1b", "p2", "p2b")),
             *(f"vh_{n} {n} vcm dc 0 ac 0" for n in held),
             instance(text, "xtnet", "tnet", nodes), instance(text, "xbw", "bwsel", bwn),
             ".control", "set num_threads=1", "option numdgt=10"]
    for ph in ("p1", "p2"):
        on = {ph}
        for c in ("p1", "p1b", "p2", "p2b"):
            high = (c.rstrip("b") in on) != c.endswith("b")
            lines.append(f"alter v{c} dc = {vdd if high else 0}")
        for bw in (0, 1):
            lines.append(f"alter vbw dc = {vdd if bw else 0}")
            for (dph, src), items in sorted(plan.items()):
                if dph != ph:
                    continue
                if src not in held:
                    raise RunError(f"source net {src} is not a tnet port")
                reads = sorted({n for _, _, d, o in items for n in (d, o)})
                lines += charge_lines([f"vh_{src}"], {_cap_tag(ph, bw, src, n): f"vh_{n}" for n in reads})
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", plan


def tnet_caps(log, plan, design):
    """{name: {"narrow": F, "wide": F}} from the tnet deck's log, checked (positive, on the expected side)."""
    out = {}
    for (ph, src), items in plan.items():
        for name, side, dest, other in items:
            for bw, rng in ((0, "narrow"), (1, "wide")):
                v = read_values(log, [_cap_tag(ph, bw, src, dest), _cap_tag(ph, bw, src, other)])
                c, leak = v[_cap_tag(ph, bw, src, dest)], v[_cap_tag(ph, bw, src, other)]
                if c <= 0 or abs(leak) > CROSS_MAX * c:
                    raise RunError(f"{name} side {side}, {rng}: {c * 1e15:.3f} fF into {dest}, {leak * 1e15:.3f} fF "
                                   f"into {other} (driven from {src} in {ph}): not the path's side")
                out.setdefault(name, {}).setdefault(rng, {})[side] = c - leak   # differential
    names = [p["name"] for p in design["paths"] if "plain" not in p["units"]]
    if sorted(out) != sorted(names):
        raise RunError(f"paths measured {sorted(out)}, topology {sorted(names)}")
    return {n: {r: (s["p"] + s["n"]) / 2 for r, s in out[n].items()} for n in names}


def _bias_lines(text, vdd, vcm_net="vcmbias"):
    same = {f"{b}{k}": f"{b}{k}" for b in ("vbn", "vbp", "vbcm") for k in positions.POSITIONS}
    same.update(iref="iref", vcn="vcn", vcp="vcp", vcm=vcm_net, vdd="vdd", vss="0")
    return [f"vsup vdd 0 {vdd}", "iiref vdd iref 10u", "rir vdd iref 10meg", "cir vdd iref 1p",
            instance(text, "xbias", "bias", same)]


def _static(levels):
    """Port -> net for the integ cell's clock and reset ports; levels: {port: 0 or 1} for s se d de p1 p2."""
    nets = {"rs": "0", "rsb": "vdd"}
    for port, high in levels.items():
        nets[port] = "vdd" if high else "0"
        nets[port + "b"] = "0" if high else "vdd"
    return nets


def integ_cap_deck(includes, text, vdd, hold=False):
    """Ci and Cs of six integ instances. dump (hold False): Cs's left plate on xp (s) and its right plate on the
    summing node (de): the charge into sp per volt on xp is Cs plus any direct coupling from xp to sp. hold: the
    right plate on vcm (se) instead, so the same charge is the direct coupling alone, which the dump figure
    less this one removes (a direct coupling moves the summing node with x itself, not with its sample)."""
    probe = loop.integ_probe(text)
    lines = ["* blocks: Ci and Cs of six integ instances, OTA powered, clocks static "
             + ("(Cs's right plate on vcm: xp's direct coupling to the summing node)" if hold
                else "(Cs from xp to the summing node)"),
             *includes, probe, *_bias_lines(text, vdd), f"vcmb vcmb 0 {vdd / 2}"]
    clocks = _static({"s": 1, "se": 1, "d": 0, "de": 0, "p1": 1, "p2": 0} if hold else
                     {"s": 1, "se": 0, "d": 0, "de": 1, "p1": 1, "p2": 0})
    for k in positions.POSITIONS:
        nodes = dict(clocks, xp=f"x{k}p", xn=f"x{k}n", sp=f"s{k}p", sn=f"s{k}n", outp=f"o{k}p", outn=f"o{k}n",
                     rp=f"r{k}p", rn=f"r{k}n", vcm="vcmb", vbn=f"vbn{k}", vbp=f"vbp{k}", vbcm=f"vbcm{k}",
                     vcn="vcn", vcp="vcp", vdd="vdd", vss="0", sp_g=f"s{k}p", sn_g=f"s{k}n", cmc=f"c{k}",
                     cmc_o=f"c{k}")
        lines.append(instance(text + probe, f"xi{k}", "integ_probe", nodes))
        lines += [f"vh_{n}{k}{s} {n}{k}{s} vcmb dc 0 ac 0" for n in ("x", "s", "o") for s in SIDES]
        lines.append(f"rck{k} c{k} vbcm{k} {R_CM:g} noisy=0")
    lines += [".control", "set num_threads=1", "option numdgt=10"]
    for drive, what in ((("x", "cd"),) if hold else (("o", "ci"), ("x", "cs"))):
        for side in SIDES:
            lines += charge_lines([f"vh_{drive}{k}{side}" for k in positions.POSITIONS],
                                  {f"{what}_{k}{side}_{rd}": f"vh_s{k}{rd}"
                                   for k in positions.POSITIONS for rd in SIDES})
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _differential(log, what, k):
    """The differential charge per volt of `what` at position k: each side's own charge less what the same
    drive puts on the other side (a cross coupling counts against the differential path), mean of both sides;
    checked (positive, the cross coupling under CROSS_MAX)."""
    sides = []
    for side in SIDES:
        v = read_values(log, [f"{what}_{k}{side}_{side}", f"{what}_{k}{side}_{OTHER_SIDE[side]}"])
        c, leak = v[f"{what}_{k}{side}_{side}"], v[f"{what}_{k}{side}_{OTHER_SIDE[side]}"]
        if c <= 0 or abs(leak) > CROSS_MAX * c:
            raise RunError(f"I{k} {what} side {side}: {c * 1e15:.3f} fF, other side {leak * 1e15:.3f} fF")
        sides.append(c - leak)
    return sum(sides) / 2


def integ_caps(log, hold_log):
    """({k: Ci}, {k: Cs}, {k: Cd}) from the integ decks' logs, differential (see _differential). Cs is the dump
    deck's figure, which holds the cell's stray coupling Cd from Cs's source to the summing node (the hold deck's
    figure, under CROSS_MAX of it). The model takes neither: Cd's charge goes in while the integrator holds and
    comes out at the dump, and what the clocked cell transfers comes from its clocked run (benches/transfer.py:
    0.4045 to 0.4052 of Ci at tt, against 0.40645 here); the bench prints these beside it."""
    ci, cs, cd = {}, {}, {}
    for k in positions.POSITIONS:
        ci[k] = _differential(log, "ci", k)
        dump = _differential(log, "cs", k)
        direct = sum(read_values(hold_log, [f"cd_{k}{side}_{side}"])[f"cd_{k}{side}_{side}"]
                     - read_values(hold_log, [f"cd_{k}{side}_{OTHER_SIDE[side]}"])[f"cd_{k}{side}_{OTHER_SIDE[side]}"]
                     for side in SIDES) / 2
        if not -CD_FLOOR <= direct < CROSS_MAX * dump:
            raise RunError(f"I{k}: direct coupling xp to sp {direct * 1e15:.3f} fF against Cs {dump * 1e15:.3f} fF")
        cs[k], cd[k] = dump, max(direct, 0.0)
    return ci, cs, cd


def capacitances():
    """Every tnet path's effective capacitance (narrow and wide), and Ci and Cs of each position (farads)."""
    includes, text = _sources()
    vdd, design = _vdd(), _design()
    tdeck, plan = tnet_deck(includes, text, design, vdd)
    tlog, ilog, hlog = _run([_write("blocks_tnet.sp", tdeck),
                             _write("blocks_integ_caps.sp", integ_cap_deck(includes, text, vdd)),
                             _write("blocks_integ_hold.sp", integ_cap_deck(includes, text, vdd, hold=True))])
    ci, cs, cd = integ_caps(ilog, hlog)
    return {"path": tnet_caps(tlog, plan, design), "ci": ci, "cs": cs, "cd": cd}


# ---- 2 to 4: the frozen decks (gain, swing, noise) ---------------------------------------------------------

def frozen_circuit(text, probe, vdd, design, ks=tuple(positions.POSITIONS), swing=False):
    """Bias and positions ks frozen in their settling phases with their loads, breaks and DC paths. swing: the
    break also holds a DC differential voltage, that of the source vctl (E sources, noiseless)."""
    lines = [*_bias_lines(text, vdd, "vcm")]
    if swing:
        lines.append("vctl vctl 0 dc 0")
    cs_units = design["cs_units"]
    for k in ks:
        ld = positions.loads(k, 0)
        d = ld["settle_phase"]
        clocks = _static({"s": 0, "se": 1, "d": 1, "de": 0, "p1": d == "p1", "p2": d == "p2"})
        nodes = dict(clocks, xp="vcm", xn="vcm", sp=f"s{k}p", sn=f"s{k}n", outp=f"o{k}p", outn=f"o{k}n",
                     rp=f"r{k}p", rn=f"r{k}n", vcm="vcm", vbn=f"vbn{k}", vbp=f"vbp{k}", vbcm=f"vbcm{k}",
                     vcn="vcn", vcp="vcp", vdd="vdd", vss="0", sp_g=f"g{k}p", sn_g=f"g{k}n", cmc=f"c{k}",
                     cmc_o=f"c{k}")
        lines.append(f"* I{k}: frozen in {d} (settling), bias copy {k}")
        lines.append(instance(text + probe, f"xi{k}", "integ_probe", nodes))
        units = {"sum": 0.0, "out": 0.0}
        for part in ld["parts"]:
            if part["phase"] in ("both", "settle") and part["units"] is not None:
                units[part["node"]] += part["units"]
        for side in SIDES:
            lines += mim(f"cs{k}{side}", f"s{k}{side}", "vcm", cs_units)
            lines += mim(f"ls{k}{side}", f"s{k}{side}", "vcm", units["sum"])
            lines += mim(f"lo{k}{side}", f"o{k}{side}", "vcm", units["out"])
            lines += [f"cdet{i}{k}{side} o{k}{side} 0 {p['f']:.4e}  ; {p['what']}"
                      for i, p in enumerate(ld["parts"]) if p["units"] is None]
            lines += [f"bdc{k}{side} f{k}{side} 0 v = v(o{k}{side})",
                      f"rdc{k}{side} f{k}{side} s{k}{side} {R_DC:g} noisy=0"]
        if swing:
            lines += [f"ezp{k} s{k}p m{k}p vctl 0 0.5", f"ezn{k} s{k}n m{k}n vctl 0 -0.5",
                      f"vzp{k} m{k}p g{k}p dc 0 ac 0", f"vzn{k} m{k}n g{k}n dc 0 ac 0"]
        else:
            lines += [f"vzp{k} s{k}p g{k}p dc 0 ac 0", f"vzn{k} s{k}n g{k}n dc 0 ac 0"]
        lines += [f"bck{k} fc{k} 0 v = (v(o{k}p) + v(o{k}n))/2 - v(vcm) + v(vbcm{k})",
                  f"rck{k} fc{k} c{k} {R_CM:g} noisy=0"]
    return lines


def _gain_lines(tag, ks):
    lines = [f"alter @vzp{k}[acmag] = 0.5" for k in ks] + [f"alter @vzn{k}[acmag] = -0.5" for k in ks]
    lines.append(f"ac lin 1 {F_DC:g} {F_DC:g}")
    for k in ks:
        lines += _echo(f"{tag}_{k}", f"mag((v(o{k}p) - v(o{k}n))/(v(g{k}p) - v(g{k}n)))")
    lines += [f"alter @vzp{k}[acmag] = 0" for k in ks] + [f"alter @vzn{k}[acmag] = 0" for k in ks]
    return lines + ["destroy all"]


OPTIONS = ".options noopiter reltol=1e-5 vntol=1e-8 abstol=1e-14"   # noopiter: the bias cell's loops take
                                                                    # gmin stepping anyway; skip the failing try


def gain_deck(includes, text, vdd, design):
    probe = loop.integ_probe(text)
    ks = list(positions.POSITIONS)
    lines = ["* blocks: six OTAs frozen in their settling phases: DC differential gain at the OTA's pins",
             *includes, probe, *frozen_circuit(text, probe, vdd, design), OPTIONS,
             ".control", "set num_threads=1", "option numdgt=10", "op", *_echo("vcm_v", "v(vcm)")]
    for k in ks:
        lines += _echo(f"cm_{k}", f"(v(o{k}p) + v(o{k}n))/2 - v(vcm)")
    lines += ["destroy all"] + _gain_lines("gain", ks) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gains(log):
    """{k: V/V} from the gain deck's log; the output CMs must sit within OP_CM_TOL of vcm."""
    ks = list(positions.POSITIONS)
    v = read_values(log, [f"cm_{k}" for k in ks] + [f"gain_{k}" for k in ks])
    for k in ks:
        if abs(v[f"cm_{k}"]) > OP_CM_TOL:
            raise RunError(f"gain deck: I{k}'s output CM is {v[f'cm_{k}'] * 1e3:.1f} mV from vcm")
    return {k: v[f"gain_{k}"] for k in ks}


def noise_deck(includes, text, vdd, design, files):
    probe = loop.integ_probe(text)
    lines = ["* blocks: six OTAs frozen in their settling phases: output noise, input-referred at the break",
             *includes, probe, *frozen_circuit(text, probe, vdd, design), OPTIONS,
             ".control", "set num_threads=1", "option numdgt=10"]
    for k in positions.POSITIONS:
        lines += [f"alter @vzp{k}[acmag] = 1", "destroy all",
                  f"noise v(o{k}p,o{k}n) vzp{k} dec {NOISE_PTS} {NOISE_F[0]:g} {NOISE_F[1]:g}",
                  f"wrdata {files[k]} noise1.onoise_spectrum noise1.inoise_spectrum",
                  f"alter @vzp{k}[acmag] = 0"]
    lines += ["destroy all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_record(path):
    """{"variance": V^2, "in_260k", "in_5m": input-referred V/rtHz, "out_5m": output V/rtHz, "enbw_hz": the
    variance over out_5m squared (pi/2 times the closed loop's bandwidth for one pole)} from a .noise wrdata file
    (frequency, output density, input-referred density); a non-positive density raises."""
    try:
        f, (out, inp) = measure.read_wrdata(path, 2)
    except measure.MeasureError as e:
        raise RunError(str(e)) from None
    if f.size < 10 or f[0] > NOISE_F[0] * 1.001 or f[-1] < NOISE_F[1] * 0.999:
        raise RunError(f"{path}: the noise sweep does not span {NOISE_F}")
    if np.any(out <= 0) or np.any(inp <= 0):
        raise RunError(f"{path}: a noise density is zero or negative")
    at = lambda x, y: float(np.exp(np.interp(np.log(x), np.log(f), np.log(y))))  # noqa: E731
    variance = float(np.trapezoid(out ** 2, f))
    return {"variance": variance, "in_260k": at(260e3, inp), "in_5m": at(5e6, inp), "out_5m": at(5e6, out),
            "enbw_hz": variance / at(5e6, out) ** 2}


def swing_deck(includes, text, vdd, design, k):
    probe = loop.integ_probe(text)
    xs = np.round(np.arange(-SWING_MAX, SWING_MAX + SWING_STEP / 2, SWING_STEP), 6)
    lines = [f"* blocks: I{k}'s OTA frozen in its settling phase: DC gain against the differential output",
             *includes, probe, *frozen_circuit(text, probe, vdd, design, (k,), swing=True), OPTIONS,
             ".control", "set num_threads=1", "option numdgt=10",
             f"dc vctl {-SWING_MAX:g} {SWING_MAX:g} {SWING_STEP:g}", f"let vo = v(o{k}p) - v(o{k}n)"]
    for i in range(len(xs)):
        lines += _echo(f"vo_{i}", f"vo[{i}]")
    lines.append("destroy all")
    for i, x in enumerate(xs):
        lines += [f"alter vctl dc = {x:.6f}"] + _gain_lines(f"g{i}", (k,))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", xs


def swing_result(log, xs, k):
    """(|v_out_diff| array, gain array) from 0 out: at each |x| the mean |v| and the worse gain of both signs."""
    n = len(xs)
    v = read_values(log, [f"vo_{i}" for i in range(n)] + [f"g{i}_{k}" for i in range(n)])
    vo = np.array([v[f"vo_{i}"] for i in range(n)])
    g = np.array([v[f"g{i}_{k}"] for i in range(n)])
    if np.any(np.diff(vo) <= 0):
        raise RunError(f"I{k}: the differential output does not grow with the break's voltage")
    mags = sorted({abs(x) for x in xs})
    vs, gs = [], []
    for m in mags:
        sel = np.isclose(np.abs(xs), m)
        vs.append(float(np.mean(np.abs(vo[sel]))))
        gs.append(float(np.min(g[sel])))
    vs, gs = np.array(vs), np.array(gs)
    if vs[-1] < EDGE_V or 20 * math.log10(gs[0] / gs[-1]) < GAIN_COLLAPSE_DB:
        raise RunError(f"I{k}: the swing curve ends at {vs[-1]:.3f} V, {20 * math.log10(gs[0] / gs[-1]):.1f} dB "
                       "under its gain at 0: not past the edge or not collapsed")
    return vs, gs


def _write(name, text):
    path = run.folder() / name
    path.write_text(text)
    return path


def _noise_files():
    files = {k: f"blocks_noise_{k}.txt" for k in positions.POSITIONS}
    for name in files.values():
        (run.folder() / name).unlink(missing_ok=True)
    return files


def swing_curve(k=6):
    """Position k's OTA DC differential gain (V/V) against differential output voltage (V), 0 to past the edge."""
    includes, text = _sources()
    text_deck, xs = swing_deck(includes, text, _vdd(), _design(), k)
    log, = _run([_write("blocks_swing.sp", text_deck)])
    return swing_result(log, xs, k)


def ota_noise(detail=False):
    """{k: variance (V^2)} of position k's differential output, per sample, from its OTA and bias copy; detail:
    the whole record (densities too)."""
    includes, text = _sources()
    files = _noise_files()
    deck = _write("blocks_noise.sp", noise_deck(includes, text, _vdd(), _design(), files))
    _run([deck])
    noise = {k: noise_record(deck.parent / f) for k, f in files.items()}
    return noise if detail else {k: r["variance"] for k, r in noise.items()}


# ---- 2: the residual deck ----------------------------------------------------------------------------------

def periods():
    """[(high, low)] of the clock's periods: reset, then one per dump, the measured ones stretched."""
    n_dumps = len(LEVELS)
    return [(T / 2, T / 2)] + [((STRETCH if n in MEASURED else 1) * T / 2,) * 2 for n in range(1, n_dumps + 1)]


def period_starts():
    starts, t = [], 10e-9
    for hi, lo in periods():
        starts.append(t)
        t += hi + lo
    return starts + [t]


def dump_start(phase, n):
    """Nominal start of dump n's settling phase for a position that settles in phase (the clock's rise: p1)."""
    start = period_starts()[n]
    return start if phase == "p1" else start + periods()[n][0]


def sample_level(n):
    """Differential sample (V) for dump n (LEVELS step x Ci/Cs); 0 outside the dumps."""
    if n < 1 or n > len(LEVELS):
        return 0.0
    d = _design()
    return (LEVELS[n - 1] - (LEVELS[n - 2] if n > 1 else 0.0)) * d["ci_units"] / d["cs_units"]


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def residual_deck(includes, text, vdd, data_file):
    probe = loop.integ_probe(text)
    starts = period_starts()
    clk = [(0, 0)]
    for (hi, lo), t0 in zip(periods(), starts):
        clk += [(t0, 0), (t0 + TEDGE, 1), (t0 + hi, 1), (t0 + hi + TEDGE, 0)]
    stop = starts[-1] + 30e-9                   # the next rise ends the last p2 (its early phase falls)
    clk += [(starts[-1], 0), (starts[-1] + TEDGE, 1), (stop, 1)]
    lines = ["* blocks: six integrator positions, a step each dump, the measured dumps' periods stretched",
             *includes, f"vsup vdd 0 {vdd}", f"vclkraw clkraw 0 {_pwl(clk)}", "bclk clks 0 v = {vdd} * v(clkraw)",
             "rclk clks clk 50", "iiref vdd iref 10u", "rir vdd iref 10meg", "cir vdd iref 1p",
             f"vrst rst 0 pwl(0 {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + TEDGE:.4e} 0)"]
    same = {p: p for p in ("clk", "rst", "p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb", "rs", "rsb",
                           "iref", "vcn", "vcp", "vcm", "vdd")}
    same["vss"] = "0"
    lines.append(instance(text, "xclk", "clkgen", same))
    lines.append(instance(text, "xbias", "bias",
                          dict(same, **{f"{b}{k}": f"{b}{k}" for b in ("vbn", "vbp", "vbcm") for k in range(1, 7)})))
    lines += [f"cw{n} {n} 0 0.3p  ; estimated wire load" for n in ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e",
                                                                    "p2eb")]
    lines += [probe, f"vinit init 0 pwl(0 1 {TEDGE / 2:.1e} 1 {TEDGE:.1e} 0)",
              f".model blocks_init sw vt=0.5 vh=0.1 ron={R_CM:g} roff=1e16"]
    for k in positions.POSITIONS:
        ld = positions.loads(k, 0)
        d = ld["settle_phase"]
        s = positions.OTHER[d]
        nodes = dict(same, xp=f"x{k}p", xn=f"x{k}n", sp=f"s{k}p", sn=f"s{k}n", outp=f"o{k}p", outn=f"o{k}n",
                     rp=f"r{k}p", rn=f"r{k}n", s=s, sb=f"{s}b", se=f"{s}e", seb=f"{s}eb", d=d, db=f"{d}b",
                     de=f"{d}e", deb=f"{d}eb", vbn=f"vbn{k}", vbp=f"vbp{k}", vbcm=f"vbcm{k}")
        nodes.update(sp_g=f"s{k}p", sn_g=f"s{k}n", cmc=f"c{k}", cmc_o=f"c{k}")
        lines.append(f"* I{k}: settles in {d}, samples in {s}, bias copy {k}")
        lines.append(instance(text + probe, f"xi{k}", "integ_probe", nodes))
        # the operating point only: cmc on the output CM less vcm plus vbcmK (the sense caps' refreshed charge);
        # the switch opens in the first nanosecond
        lines += [f"bck{k} fc{k} 0 v = (v(o{k}p) + v(o{k}n))/2 - v(vcm) + v(vbcm{k})",
                  f"sck{k} fc{k} c{k} init 0 blocks_init"]
        pts = {"p": [(0, "{vdd/2}")], "n": [(0, "{vdd/2}")]}
        for n in range(1, len(LEVELS) + 1):        # the sample for dump n, set while dump n-1 settles
            t = dump_start(d, n - 1) + 60e-9
            for side, sign in (("p", 1), ("n", -1)):
                prev = f"{{vdd/2{sign * sample_level(n - 1) / 2:+.6f}}}"
                new = f"{{vdd/2{sign * sample_level(n) / 2:+.6f}}}"
                pts[side] += [(t, prev), (t + TEDGE, new)]
        for side in SIDES:
            lines += [f"vx{k}{side} xs{k}{side} 0 {_pwl(pts[side])}", f"rx{k}{side} xs{k}{side} x{k}{side} {RSRC:g}"]
        lines += position_loads(k, ld, d, s)
    vectors = [f"v(o{k}p)-v(o{k}n)" for k in positions.POSITIONS] + ["v(p1e)", "v(p2e)"]
    saves = sorted({n for v in vectors for n in re.findall(r"v\([^)]*\)", v)})
    lines += [f".ic v(vcm)={vdd / 2:.4f}", ".save " + " ".join(saves),
              ".options reltol=1e-4 vntol=1e-7 abstol=1e-13", f".tran {TMAX:.2e} {stop:.4e} 0 {TMAX:.2e}",
              ".control", "set num_threads=1", "option numdgt=10", "run", f"wrdata {data_file} {' '.join(vectors)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def residuals(t, vecs, vdd):
    """{k: {"residual": signed worst, "settle_ns": worst, "steps": {group: (residual, settle_ns, step V)}}}."""
    phases = {"p1": vecs[6], "p2": vecs[7]}
    out = {}
    for k in positions.POSITIONS:
        d = positions.loads(k, 0)["settle_phase"]
        vd = vecs[k - 1]
        rises = settle.crossings(t, phases[d], vdd / 2, True)
        falls = settle.crossings(t, phases[d], 0.9 * vdd, False)

        def edges(n):
            t0 = dump_start(d, n)
            up = settle.one_crossing(rises, t0 - 5e-9, t0 + 20e-9, f"I{k}: rise of the early phase, dump {n}")
            width = periods()[n][0 if d == "p1" else 1]
            down = settle.one_crossing(falls, up + 50e-9, up + width + 20e-9,
                                       f"I{k}: fall of the early phase, dump {n}")
            return up, down - END_GUARD

        up0, end0 = edges(NORMAL_DUMP)
        duration = end0 - up0                     # a normal settling phase, rise to its end
        steps = {}
        for n, group in MEASURED.items():
            up, end_long = edges(n)
            t_end = up + duration
            v_end, v_inf = float(np.interp(t_end, t, vd)), float(np.interp(end_long, t, vd))
            v0 = float(vd[t < up][-1])
            step = v_inf - v0
            if not 0.8 * STEP_V < abs(step) < 1.2 * STEP_V or abs(v_inf - LEVELS[n - 1]) > LEVEL_TOL:
                raise RunError(f"I{k} dump {n}: {v0:+.4f} V to {v_inf:+.4f} V, not the step to {LEVELS[n - 1]:+.3f} V")
            sel = (t >= up - 10e-9) & (t < t_end)
            try:
                ts = measure.settling_time(np.append(t[sel], t_end), np.append(vd[sel], v_end), up, tol=1e-3,
                                           v_final=v_end, hold=0.2e-9)
            except measure.MeasureError as e:
                raise RunError(f"I{k} dump {n}: {e}") from None
            steps[group] = ((v_inf - v_end) / step, ts * 1e9, step)
        _, worst = measure.worst({g: abs(r) for g, (r, _, _) in steps.items()}, "max")
        res = next(r for r, _, _ in steps.values() if abs(r) == worst)
        out[k] = {"residual": res, "settle_ns": max(s for _, s, _ in steps.values()), "steps": steps}
    return out


def _residual_files(includes, text, vdd):
    data = run.folder() / "blocks_residual.txt"
    data.unlink(missing_ok=True)
    return _write("blocks_residual.sp", residual_deck(includes, text, vdd, data.name)), data


def _read_residual(data, vdd):
    try:
        t, vecs = measure.read_wrdata(data, 8)
        return residuals(t, vecs, vdd)
    except measure.MeasureError as e:
        raise RunError(str(e)) from None


def _position_gain(glog, res, detail):
    gain = gains(glog)
    out = {}
    for k in positions.POSITIONS:
        out[k] = {"gain": gain[k], "residual": res[k]["residual"], "settle_ns": res[k]["settle_ns"]}
        if detail:
            out[k]["steps"] = res[k]["steps"]
    return out


def position_gain(detail=False):
    """{k: {"gain": DC gain V/V, "residual": fraction of the step not made at the phase's end, "settle_ns": ns}}
    (detail: each step group's (residual, settle_ns, step V) too)."""
    includes, text = _sources()
    vdd = _vdd()
    rdeck, data = _residual_files(includes, text, vdd)
    gdeck = _write("blocks_gain.sp", gain_deck(includes, text, vdd, _design()))
    _, glog = _run([rdeck, gdeck])
    return _position_gain(glog, _read_residual(data, vdd), detail)


def all_blocks(k_swing=6, full=True):
    """The four functions' results from one set of runs, the longest first, JOBS at once:
    (capacitances() with "clocked": {"narrow": fit, "wide": fit} of benches/transfer.py (g' of every path, its
    destination's offset, leak and fit rms), position_gain(detail=True), swing_curve(k_swing),
    ota_noise(detail=True)). full False: what the narrow range's small-signal ladder needs and no more (the
    narrow clocked run, the AC decks, gains and residuals; swing and noise None), for a mismatch sample's run."""
    includes, text = _sources()
    vdd, design = _vdd(), _design()
    clocked = transfer.decks(includes, text)[:None if full else 1]
    rdeck, data = _residual_files(includes, text, vdd)
    tdeck, plan = tnet_deck(includes, text, design, vdd)
    decks = [*(d for d, _ in clocked), rdeck]
    if full:
        files = _noise_files()
        sdeck, xs = swing_deck(includes, text, vdd, design, k_swing)
        decks += [_write("blocks_noise.sp", noise_deck(includes, text, vdd, design, files)),
                  _write("blocks_swing.sp", sdeck)]
    decks += [_write("blocks_gain.sp", gain_deck(includes, text, vdd, design)), _write("blocks_tnet.sp", tdeck),
              _write("blocks_integ_caps.sp", integ_cap_deck(includes, text, vdd)),
              _write("blocks_integ_hold.sp", integ_cap_deck(includes, text, vdd, hold=True))]
    logs = _run(decks)
    glog, tlog, ilog, hlog = logs[-4:]
    ci, cs, cd = integ_caps(ilog, hlog)
    caps = {"path": tnet_caps(tlog, plan, design), "ci": ci, "cs": cs, "cd": cd,
            "clocked": {rng: transfer.read(d, design["paths"]) for rng, (_, d) in zip(("narrow", "wide"), clocked)}}
    gains = _position_gain(glog, _read_residual(data, vdd), True)
    if not full:
        return caps, gains, None, None
    slog = logs[len(clocked) + 2]
    noise = {k: noise_record(run.folder() / f) for k, f in files.items()}
    return caps, gains, swing_result(slog, xs, k_swing), noise
