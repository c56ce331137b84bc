"""Decks of the whole bpf260 filter on transistors, as the command benches run it: the leaf cells through
$SIGNOFF_NETLIST, the levels above them from cells/, the kit's models, temperature and vdd through
$SIGNOFF_HEADER.

The bench around the IP: vdd from a supply source (a ramp or a ripple where a bench asks); clk from a 50 Ohm
source with 1 ns edges, rising 10 ns after each k T, so the output, which I6 holds through p2, is read at k T;
iref 10 uA into the pin with 10 MOhm and 1 pF beside the source; rst high until its release, then low; bw
static; the input from two sources at 0.9 V common mode through 1 kOhm a side; the output loaded by 1 pF a side
(the tone detector). The supply current of the IP is read through a 0 V source in its vdd pin (vmeas), which
carries no bench current.
"""

import math

from run import header

T = 250e-9
RESET = 40            # periods of reset before a tone starts (10 us: vcm settles, R12)
# Solver tolerances of every whole-filter deck: ngspice's reltol (1e-3), a tight truncation tolerance (trtol 2.5
# against ngspice's 7) and current and voltage floors (abstol 0.1 nA, vntol 10 uV). Chosen by the convergence
# study (design notes, whole-filter convergence: benches/convergence.py, 500 periods of the 260 kHz tone from
# reset at the four corners and at ff 1.98 V 27 C, each against reltol 1e-4 tightened once more): the cheapest
# set within 0.1 dB and 2 deg of the reference at every corner. The truncation tolerance sets how finely the clock
# generator's edges are followed; the first set (trtol 25) was 20 deg off at ff 27 C, trtol 4 up to 4 deg.
SOLVER = "abstol=1e-10 vntol=1e-5 trtol=2.5"
CM_NODES = [f"xdut.o{k}{s}" for k in range(1, 6) for s in "pn"] + ["outp", "outn"]


def deck(title, data_file, periods, tones=(), tone_start=RESET, bw=0, rst_release=RESET, supply=None,
         vectors=("v(outp)-v(outn)", "v(inp)-v(inn)"), sampled=True, clock_follows_supply=False, burst=None,
         options=SOLVER, clock_start=0, mid_ground=False):
    """One whole-filter run of `periods` clock periods.

    tones: [(freq, differential peak V)], each a sine from phase 0 at tone_start periods.
    burst: (start period, stop period, factor): every tone's amplitude times factor inside that window.
    supply: an ngspice source value for vdd (default the corner's {vdd}).
    rst_release: period at which rst falls (None: rst stays low from t = 0).
    clock_follows_supply: the clock's and rst's high level is the supply's (for a supply ramp).
    clock_start: period from which the clock runs; before it clk is held low (a clock that comes late, after
        the supply and after rst's release).
    sampled: options interp, so wrdata writes the vectors at every k T.
    mid_ground: the deck's node 0 at mid-supply (vss at -vdd/2) and every bench source referred to vss. The
        circuit is the same; ngspice's Newton test on node voltages (reltol |v| + vntol) then sees the summing
        nodes, plates and outputs, which sit near vdd/2, at their signal and not at 0.9 V. Vectors of absolute
        node voltages must then be read against v(vss).
    """
    g = "vss" if mid_ground else "0"
    vr = (lambda node: f"v({node}, {g})") if mid_ground else (lambda node: f"v({node})")
    t0 = tone_start * T
    stop = periods * T
    lines = [f"* bpf260 whole filter: {title}", *header(),
             *(["vmid 0 vss {vdd/2}"] if mid_ground else []),
             f"xdut vddip {g} inp inn outp outn clk iref bw rst bpf260",
             f"vsup vdd {g} {supply or '{vdd}'}", "vmeas vdd vddip 0",
             f"vclkraw clkraw {g} pulse(0 1 {clock_start * T + 10e-9:.4e} 1n 1n {T / 2 - 1e-9:.4e} {T:.4e})",
             (f"bclk clks {g} v = {vr('vdd')} * {vr('clkraw')}" if clock_follows_supply else
              f"bclk clks {g} v = {{vdd}} * {vr('clkraw')}"),
             "rclk clks clk 50",
             "iiref vdd iref 10u", "rir vdd iref 10meg", "cir vdd iref 1p",
             (f"vrst rst {g} 0" if rst_release is None else
              f"brst rst {g} v = {vr('vdd')} * min(1, max(0, ({rst_release * T:.4e} - time) / 1n))" if clock_follows_supply else
              f"vrst rst {g} pwl(0 {{vdd}} {rst_release * T - 1e-9:.4e} {{vdd}} {rst_release * T:.4e} 0)"),
             f"vbw bw {g} {'{vdd}' if bw else 0}", f"vicm vicm {g} 0.9"]
    for side, sign in (("p", 1), ("n", -1)):
        nodes = [f"in{side}0"] + [f"in{side}{k}" for k in range(1, len(tones))] + ["vicm"]
        if not tones:
            lines.append(f"vin{side}0 in{side}0 vicm 0")
        for k, (f, a) in enumerate(tones):
            amp = f"{sign * a / 2:g}"
            if burst:  # a sine whose amplitude steps by `factor` between two instants
                b0, b1, factor = burst[0] * T, burst[1] * T, burst[2]
                lines.append(f"bin{side}{k} {nodes[k]} {nodes[k + 1]} v = {amp} * (time > {t0:.4e} ? 1 : 0) * "
                             f"(time > {b0:.4e} && time < {b1:.4e} ? {factor:g} : 1) * sin({2 * math.pi * f:.8e} * (time - {t0:.4e}))")
            else:
                lines.append(f"vin{side}{k} {nodes[k]} {nodes[k + 1]} sin(0 {amp} {f:g} {t0:.4e})")
    lines += ["rinp inp0 inp 1k", "rinn inn0 inn 1k", f"coutp outp {g} 1p", f"coutn outn {g} 1p",
              ".save " + " ".join(sorted({name for v in vectors for name in _nodes(v)})),
              f".options {'interp ' if sampled else ''}{options}".rstrip(),
              f".tran {T:.4e} {stop:.4e} 0 {T / 25:.4e}",
              ".control", "set num_threads=1", "option numdgt=10", "run", "rusage all",
              f"wrdata {data_file} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _nodes(vector):
    """The saved vectors an expression such as v(outp)-v(outn) or i(vmeas) needs."""
    import re
    return re.findall(r"[vi]\([^)]*\)", vector)


def periods_for(cycles, freq):
    """Whole clock periods that hold `cycles` cycles of freq."""
    return int(math.ceil(cycles / freq / T))
