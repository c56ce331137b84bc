"""loop bench (rows pm_deg and cm_pm_deg; the design review, R13): the differential and common-mode loop phase
margins of each of the six integrator positions, with its own bias copy, its integ cell (OTA, CMFB, switches, Ci,
Cs) and its place's ladder load (benches/positions.py), in both ranges (design review D6) and both phases: the one in which it settles
(Cs on the summing node, the next stages' Cs on the output) and the one in which it holds (feedback factor near 1,
light load).

The operating point comes from a settled clocked transient, and the loops are then measured with the switches
frozen in each phase:
1. Transient (a deck of three positions for each half and range, four side by side, each with the bias cell): the clkgen cell clocks every
   switch from a 4.000 MHz source (50 Ohm, 1 ns edges, rising 10 ns after each k T); rst high for RESET periods,
   then PERIODS more. Each Cs samples vcm (the partners' outputs at rest). Every node has 1 TOhm to ground
   (rshunt) so that the start-up operating point converges with the switches off; it draws 1 pA. At the end of
   each phase of the last period (10 ns before its clock edge) the bench reads every output, summing node and
   cmc, and checks that they moved less than SETTLED_V over the period before: a state that still moves fails.
2. Per phase (p1, p2) and deck, one AC deck: the same cells and loads, the clkgen replaced by static levels of
   that phase (rst low). An SC node has no DC path: bench-only paths reproduce the frozen state, a resistor (R_DC)
   into each summing node from a controlled copy of its output less the voltage that the transient left across
   Ci, and one into cmc from a copy of the output CM less the voltage across the sense caps. The copies draw
   nothing from the outputs. 10 MOhm is stiff against the junction and off-switch leakage into the summing nodes
   (100 MOhm left the operating point 26 mV off at ss_hot, 10 GOhm 22 mV at tt) and open above 8 kHz across Ci
   and 80 kHz at cmc, two decades under the crossovers. The bench checks that the operating point lands within
   OP_TOL_V of the transient's state.
3. Loop gain by double injection (Middlebrook; Tian): a series voltage source and a shunt current source at the
   break, one run each; T = (Tv Ti - 1)/(Tv + Ti + 2). Differential loop: broken at both OTA inputs, anti-phase;
   common-mode loop: broken at cmc between the CMFB and the OTA. The breaks need nets inside the integ cell: the
   bench takes the integ subcircuit from the sign-off netlist and brings the OTA's inputs and cmc out to ports
   (integ_probe), held by 0 V sources in normal operation; if the netlist does not hold that form, the run fails.
   Phase margin = 180 deg + phase of T at its first 0 dB crossing.

Prints pm_deg and cm_pm_deg (worst of six positions, both phases and both ranges, measure.worst), each position's,
phase's and range's figure (pm_iK_settle_deg, pm_iK_hold_deg, ..._wide_deg for the wide range, cm_pm_iK_...,
ugf_iK_..._mhz) and, as comments, which gave the worst.
Any failed run, measurement or check exits non-zero.
"""

import math
import os
import re
from pathlib import Path

from run import ROOT, YIELD, RunError, folder, ngspice_all, signoff_netlist
from run import _device as run_device
from netlist import instance, joined, position_loads
import positions
from model import measure

T = 250e-9
RESET = 4            # periods with rst high (every state starts at its reset value)
PERIODS = 28         # periods after the release: the output CM recovers from reset with a time constant of
                     # about 3 periods, from up to 0.25 V (ff_cold: the OTAs drag vcm while rst ties them to it)
GROUPS = ((1, 2, 3), (4, 5, 6))     # positions a deck: two decks side by side, one core each
TMAX = 2e-9          # the transient only sets the operating point; the solver follows the clock edges
SETTLED_V = 1e-3     # a frozen node may move at most this much over the last period
OP_TOL_V = 5e-3      # the AC operating point must land this close to the transient's state
R_DC = 1e7           # bench-only DC paths (frozen phases)
PHASES = ("p1", "p2")
CAPTURE = {"p1": 120e-9, "p2": 245e-9}   # within a period (clock rises at 10 ns): 10 ns before each phase ends
CLOCK_NETS = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")
RANGES = (0, 1)      # both ranges' ladder loads (design review D6): the wide range's doubled couplings and
                     # terminations load the outputs more in one phase and less in the other
RANGE_NAMES = {0: "narrow", 1: "wide"}
CASES = tuple((g, bw) for bw in RANGES for g in range(len(GROUPS)))   # one transient deck each


def tag(bw):
    """Figure-name suffix of a range: none for narrow, _wide for wide."""
    return "" if bw == 0 else "_wide"


# ---- netlist helpers ---------------------------------------------------------------------------------------
PROBES = ("sp_g", "sn_g", "cmc", "cmc_o")


def integ_probe(text):
    """The integ subcircuit of the sign-off netlist as integ_probe: the OTA's inputs (sp_g, sn_g) and its cmc pin
    (cmc_o) apart from the summing nodes and the CMFB's cmc, all four as extra ports."""
    m = re.search(r"(?ims)^\.subckt\s+integ\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", joined(text))
    if not m:
        raise RunError("subcircuit integ not in the sign-off netlist")
    ports, body = m.group(1).split(), m.group(2)
    if any(p in ports for p in PROBES) or re.search(r"\b(sp_g|sn_g|cmc_o)\b", body):
        raise RunError("integ: a probe net name is already in use")
    ota = re.compile(r"(?im)^(x\S*)\s+sn\s+sp\s+outp\s+outn\s+cmc\s+(.*\bota)\s*$")
    found = ota.findall(body)
    if found or re.search(r"(?im)^x\S*\s.*\b(ota|cmfb)\s*$", body):      # the schematic: ota and cmfb instances
        if len(found) != 1 or not re.search(r"(?im)^x\S*\s+outp\s+outn\s+cmc\s+.*\bcmfb\s*$", body):
            raise RunError("integ: OTA (sn sp outp outn cmc ...) and CMFB (outp outn cmc ...) lines not found as "
                           "expected; the probe ports cannot be placed")
        body = ota.sub(r"\1 sn_g sp_g outp outn cmc_o \2", body)
    else:                                                                    # flat (extracted): move the gates
        body = _flat_probe(body)
    return f".subckt integ_probe {' '.join(ports + list(PROBES))}\n{body}.ends integ_probe\n"


GATE_PROBE = {"sp": "sp_g", "sn": "sn_g", "cmc": "cmc_o"}


def _flat_probe(body):
    """A flat integ (every device at one level, as extracted): each MOSFET gate on sp, sn or cmc moves to its
    probe net (the OTA's input pair and its output-branch sinks are the only gates there); the wiring's
    capacitance stays on the network side. Fails unless both inputs and cmc have gates."""
    out, moved = [], {net: 0 for net in GATE_PROBE}
    for line in body.split("\n"):
        tokens = line.split()
        dev = run_device(tokens) if tokens and tokens[0][0] in "xX" else None
        if dev and dev[0] == "mos" and dev[1][1] in GATE_PROBE:
            moved[dev[1][1]] += 1
            tokens[2] = GATE_PROBE[dev[1][1]]
            line = " ".join(tokens)
        out.append(line)
    if not (moved["sp"] and moved["sn"] and moved["cmc"]) or moved["sp"] != moved["sn"]:
        raise RunError(f"integ (flat): gates on sp, sn, cmc: {moved}; the probe ports cannot be placed")
    return "\n".join(out)


# ---- the circuit -------------------------------------------------------------------------------------------

def circuit(text, group, clocks, dc=None, bw=0):
    """Bias, the integ_probe positions of group with their loads, probes and bench DC paths.

    clocks: "clocked" (the clkgen cell, rst high for RESET periods) or "p1"/"p2" (static levels of that phase,
    rst low). dc: {(k, name): volts} for the DC-path sources (ci_p, ci_n, ck); None (the clocked
    transient) leaves the paths out. bw: the range whose ladder loads the positions carry (0 narrow, 1 wide).
    """
    lines = ["vsup vdd 0 {vdd}", "iiref vdd iref 10u", "rir vdd iref 10meg", "cir vdd iref 1p"]
    same = {p: p for p in ("clk", "rst", "rs", "rsb", "iref", "vcn", "vcp", "vcm", "vdd") + CLOCK_NETS}
    same["vss"] = "0"
    if clocks == "clocked":
        lines += [f"vclkraw clkraw 0 pulse(0 1 10n 1n 1n {T / 2 - 1e-9:.4e} {T:.4e})",
                  "bclk clks 0 v = {vdd} * v(clkraw)", "rclk clks clk 50",
                  f"vrst rst 0 pwl(0 {{vdd}} {RESET * T - 1e-9:.4e} {{vdd}} {RESET * T:.4e} 0)",
                  instance(text, "xclk", "clkgen", same)]
    elif clocks in PHASES:
        on = {clocks, clocks + "e"}
        for net in CLOCK_NETS:
            base = net[:-1] if net.endswith("b") else net
            high = (base in on) != net.endswith("b")
            lines.append(f"v{net} {net} 0 {'{vdd}' if high else 0}")
        lines += ["vrs rs 0 0", "vrsb rsb 0 {vdd}"]
    else:
        raise RunError(f"clocks must be 'clocked', 'p1' or 'p2', not {clocks!r}")
    lines += [f"cw{n} {n} 0 0.3p  ; estimated wire load" for n in CLOCK_NETS]
    bias = dict(same, **{f"{b}{k}": f"{b}{k}" for b in ("vbn", "vbp", "vbcm") for k in positions.POSITIONS})
    lines.append(instance(text, "xbias", "bias", bias))

    for k in group:
        ld = positions.loads(k, bw)
        d = ld["settle_phase"]
        s = positions.OTHER[d]
        nodes = dict(same, xp="vcm", xn="vcm", sp=f"s{k}p", sn=f"s{k}n", outp=f"o{k}p", outn=f"o{k}n",
                     rp=f"r{k}p", rn=f"r{k}n", s=s, sb=f"{s}b", se=f"{s}e", seb=f"{s}eb", d=d, db=f"{d}b",
                     de=f"{d}e", deb=f"{d}eb", vbn=f"vbn{ld['bias']}", vbp=f"vbp{ld['bias']}",
                     vbcm=f"vbcm{ld['bias']}", rs="rs", rsb="rsb",
                     sp_g=f"g{k}p", sn_g=f"g{k}n", cmc=f"c{k}", cmc_o=f"co{k}")
        lines.append(f"* I{k}: settles in {d}, holds in {s}, bias copy {ld['bias']}; Cs samples vcm")
        lines.append(instance(text + integ_probe(text), f"xi{k}", "integ_probe", nodes))
        # probes: differential break at the OTA inputs (network side s, OTA side g), CM break at cmc
        lines += [f"vzp{k} s{k}p g{k}p dc 0 ac 0", f"vzn{k} s{k}n g{k}n dc 0 ac 0",
                  f"izp{k} 0 g{k}p dc 0 ac 0", f"izn{k} 0 g{k}n dc 0 ac 0",
                  f"vzc{k} c{k} co{k} dc 0 ac 0", f"izc{k} 0 co{k} dc 0 ac 0"]
        # bench-only DC paths (frozen phases only), each holding the charge the transient left on its capacitor:
        # across each Ci (a copy of the output less the Ci voltage, into the summing node) and to cmc (a copy of
        # the output CM less the sense-cap voltage). Controlled sources copy the outputs, so the paths draw no
        # current from them and do not load the OTA's gain.
        if dc is not None:
            for side in "pn":
                lines += [f"bdci{side}{k} fi{side}{k} 0 v = v(o{k}{side}) - {dc[(k, 'ci_' + side)]:.9f}",
                          f"rdci{side}{k} fi{side}{k} s{k}{side} {R_DC:g}"]
            lines += [f"bdck{k} fk{k} 0 v = (v(o{k}p) + v(o{k}n))/2 - {dc[(k, 'ck')]:.9f}",
                      f"rdck{k} fk{k} c{k} {R_DC:g}"]
        lines += position_loads(k, ld, d, s)
    return lines


STATE = ("o{k}p", "o{k}n", "s{k}p", "s{k}n", "c{k}")


def tran_deck(text, header, netlist, group, bw=0):
    stop = (RESET + PERIODS) * T
    lines = [f"* loop: integrator positions {group}, {RANGE_NAMES[bw]} range loads, clocked from reset until settled",
             f".include {header}", f".include {netlist}", integ_probe(text), *circuit(text, group, "clocked", bw=bw)]
    nodes = [n.format(k=k) for k in group for n in STATE]
    lines += [".save " + " ".join(f"v({n})" for n in nodes) + " v(p1e) v(p2e)",
              ".options rshunt=1e12 reltol=1e-4 vntol=1e-7 abstol=1e-13",
              f".tran {TMAX:.2e} {stop:.4e} 0 {TMAX:.2e}", ".control", "set num_threads=1", "option numdgt=10",
              "run"]
    last = RESET + PERIODS - 1
    for ph in PHASES:
        for j, tag in ((last, "now"), (last - 1, "before")):
            t = j * T + CAPTURE[ph]
            lines.append(f"meas tran {ph}e_{tag} find v({ph}e) at={t:.6e}")
            for n in nodes:
                lines.append(f"meas tran {n}_{ph}_{tag} find v({n}) at={t:.6e}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_values(log, names):
    """name = number lines of an ngspice log for the given names; a missing or non-finite one raises."""
    found = {}
    for m in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log):
        found[m.group(1).lower()] = m.group(2)
    out = {}
    for n in names:
        try:
            x = float(found[n.lower()])
        except (KeyError, ValueError):
            raise RunError(f"{n} not in the log") from None
        if not math.isfinite(x):
            raise RunError(f"{n} is not finite")
        out[n] = x
    return out


def frozen_state(log, vdd, group):
    """The state of group's nodes at the end of each phase, {phase: {node: V}}, checked: phase high, settled."""
    state = {}
    for ph in PHASES:
        names = [f"{ph}e_now"] + [f"{n.format(k=k)}_{ph}_{t}" for k in group for n in STATE
                                  for t in ("now", "before")]
        v = read_values(log, names)
        if v[f"{ph}e_now"] < 0.9 * vdd:
            raise RunError(f"{ph}e is not high at the capture time ({v[ph + 'e_now']:.3f} V)")
        state[ph] = {}
        for k in group:
            for n in STATE:
                node = n.format(k=k)
                now, before = v[f"{node}_{ph}_now"], v[f"{node}_{ph}_before"]
                if abs(now - before) > SETTLED_V:
                    raise RunError(f"{node} still moves in {ph}: {before:.5f} -> {now:.5f} V over a period")
                state[ph][node] = now
    return state


def dc_paths(state, group):
    """DC-path source values that hold the frozen charge on each Ci and each sense capacitor."""
    dc = {}
    for k in group:
        for side in "pn":
            dc[(k, "ci_" + side)] = state[f"o{k}{side}"] - state[f"s{k}{side}"]
        dc[(k, "ck")] = (state[f"o{k}p"] + state[f"o{k}n"]) / 2 - state[f"c{k}"]
    return dc


def ac_deck(text, header, netlist, group, ph, state, control, bw=0):
    """The frozen circuit of group in phase ph, its operating point at the transient's state (state: the group's
    frozen_state), then `control` lines."""
    lines = [f"* loop: integrator positions {group} frozen in {ph}, {RANGE_NAMES[bw]} range loads", f".include {header}",
             f".include {netlist}", integ_probe(text), *circuit(text, group, ph, dc_paths(state[ph], group), bw=bw)]
    lines.append(".nodeset " + " ".join(f"v({n})={x:.6f}" for n, x in sorted(state[ph].items())))
    lines += [".options reltol=1e-5 vntol=1e-8 abstol=1e-14", ".control", "set num_threads=1", "option numdgt=10",
              "op"]
    lines += [f'echo "op_{n}_{ph} = $&v({n})"' for n in sorted(state[ph])]
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_op(log, ph, state):
    v = read_values(log, [f"op_{n}_{ph}" for n in state[ph]])
    worst = max(abs(v[f"op_{n}_{ph}"] - x) for n, x in state[ph].items())
    if worst > OP_TOL_V:
        raise RunError(f"{ph}: the frozen operating point is {worst * 1e3:.2f} mV from the transient's state")
    return worst


def injection(k, which, on):
    """Set the AC magnitude of position k's probe sources for one injection run."""
    mags = {"vd": {"vzp": 0.5, "vzn": -0.5}, "id": {"izp": 0.5, "izn": -0.5},
            "vc": {"vzc": 1.0}, "ic": {"izc": 1.0}}[which]
    return [f"alter @{src}{k}[acmag] = {mag if on else 0}" for src, mag in mags.items()]


def loop_control(k, ph, f_start=1e3, gain=False):
    """Control lines: differential and CM loop gain of position k; echo pm/ugf (and the DC gain)."""
    t = f"i{k}_{ph}"
    c = []
    sweep = f"ac dec 20 {f_start:g} 10g"
    # differential: voltage injection, then current injection
    c += injection(k, "vd", True) + [sweep,
                               f"let vb = v(g{k}p) - v(g{k}n)",
                               f"let tv = -(v(s{k}p) - v(s{k}n))/vb",
                               f"let adm = db((v(o{k}p) - v(o{k}n))/vb)",
                               "set pv = $curplot"]
    if gain:
        c += [f"meas ac gain_{t} find adm at={f_start:g}"]
    c += injection(k, "vd", False) + injection(k, "id", True) + [sweep,
                                                     f"let ii = i(vzp{k}) - i(vzn{k})",
                                                     "let ti = -ii/(ii + 1)",
                                                     "let tvv = {$pv}.tv",
                                                     "let lg = (tvv*ti - 1)/(tvv + ti + 2)",
                                                     "let lg_db = db(lg)",
                                                     "let lg_ph = 180/pi*cph(lg)",
                                                     f"meas ac ugf_{t} when lg_db=0",
                                                     f"meas ac ph_{t} find lg_ph when lg_db=0",
                                                     f"let pm_{t} = 180 + ph_{t}",
                                                     f'echo "pm_{t} = $&pm_{t}"']
    c += injection(k, "id", False)
    # common mode: break at cmc
    c += injection(k, "vc", True) + [sweep, f"let tvc = -v(c{k})/v(co{k})", "set pv = $curplot"]
    c += injection(k, "vc", False) + injection(k, "ic", True) + [sweep,
                                                     f"let ti = -i(vzc{k})/(i(vzc{k}) + 1)",
                                                     "let tvv = {$pv}.tvc",
                                                     "let lg = (tvv*ti - 1)/(tvv + ti + 2)",
                                                     "let lg_db = db(lg)",
                                                     "let lg_ph = 180/pi*cph(lg)",
                                                     f"meas ac cm_ugf_{t} when lg_db=0",
                                                     f"meas ac cm_ph_{t} find lg_ph when lg_db=0",
                                                     f"let cm_pm_{t} = 180 + cm_ph_{t}",
                                                     f'echo "cm_pm_{t} = $&cm_pm_{t}"']
    c += injection(k, "ic", False) + ["destroy all"]
    return c


def settled_states(work, text, header, netlist, vdd, cases=CASES):
    """Run the clocked transients (one deck a group and range, side by side); return {(g, bw): frozen state}."""
    if sorted(k for group in GROUPS for k in group) != list(positions.POSITIONS):
        raise RunError(f"the decks' groups {GROUPS} do not hold every position once")
    decks = []
    for g, bw in cases:
        deck = work / f"loop_tran_{g + 1}{tag(bw)}.sp"
        deck.write_text(tran_deck(text, header, netlist, GROUPS[g], bw))
        decks.append(deck)
    logs = ngspice_all(decks, nice=YIELD)
    return {case: frozen_state(log, vdd, GROUPS[case[0]]) for log, case in zip(logs, cases)}


def signoff_files():
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise RunError("SIGNOFF_HEADER not set: run this bench through signoff")
    netlist = signoff_netlist()
    text = Path(netlist).read_text()
    if not re.search(r"(?im)^\.subckt\s+integ\s", text):  # a level above the leaf cells: from cells/
        text += "\n" + (ROOT / "cells/integ.spice").read_text()
    return header, netlist, text, float(os.environ["SIGNOFF_VDD"])


def main():
    work = folder()
    header, netlist, text, vdd = signoff_files()
    states = settled_states(work, text, header, netlist, vdd)
    runs = [(g, bw, ph) for g, bw in CASES for ph in PHASES]
    decks = []
    for g, bw, ph in runs:
        control = [line for k in GROUPS[g] for line in loop_control(k, ph)]
        deck = work / f"loop_ac_{g + 1}{tag(bw)}_{ph}.sp"
        deck.write_text(ac_deck(text, header, netlist, GROUPS[g], ph, states[(g, bw)], control, bw))
        decks.append(deck)
    logs = ngspice_all(decks, nice=YIELD)
    pm, cm, ugf, cm_ugf = {}, {}, {}, {}
    for (g, bw, ph), log in zip(runs, logs):
        err = check_op(log, ph, states[(g, bw)])
        print(f"# positions {GROUPS[g]}, {RANGE_NAMES[bw]}, {ph}: frozen operating point within {err * 1e3:.3f} mV "
              "of the transient's state")
        for k in GROUPS[g]:
            role = "settle" if positions.loads(k, bw)["settle_phase"] == ph else "hold"
            t = f"i{k}_{ph}"
            v = read_values(log, [f"pm_{t}", f"cm_pm_{t}", f"ugf_{t}", f"cm_ugf_{t}"])
            key = f"i{k}_{role}{tag(bw)}"
            pm[key], cm[key] = v[f"pm_{t}"], v[f"cm_pm_{t}"]
            ugf[key], cm_ugf[key] = v[f"ugf_{t}"], v[f"cm_ugf_{t}"]
    if len(pm) != 2 * len(positions.POSITIONS) * len(RANGES):
        raise RunError(f"measured {sorted(pm)}: not every position in both phases and both ranges")
    pm_name, pm_worst = measure.worst(pm, "min")
    cm_name, cm_worst = measure.worst(cm, "min")
    print(f"pm_deg = {pm_worst:.3f}")
    print(f"cm_pm_deg = {cm_worst:.3f}")
    for key in sorted(pm):
        print(f"pm_{key}_deg = {pm[key]:.3f}")
        print(f"ugf_{key}_mhz = {ugf[key] / 1e6:.3f}")
    for key in sorted(cm):
        print(f"cm_pm_{key}_deg = {cm[key]:.3f}")
        print(f"cm_ugf_{key}_mhz = {cm_ugf[key] / 1e6:.3f}")
    for label, name in (("pm_deg", pm_name), ("cm_pm_deg", cm_name)):
        words = name.split("_")
        print(f"# {label} worst: {name} (I{name[1]} in its {words[1]} phase, "
              f"{'wide' if name.endswith('_wide') else 'narrow'} range)")


if __name__ == "__main__":
    main()
