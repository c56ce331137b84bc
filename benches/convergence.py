"""convergence bench: the whole filter's solver study (design review E2), outside CI.

The tone bench's stimulus (260 kHz, 0.2 V differential peak through 1 kOhm a side, narrow range, from reset)
for PERIODS clock periods under each solver set named on the command line, the runs side by side, one ngspice
thread each. For each set the bench fits the output's amplitude and phase over cycles 10 to 20 and 20 to 29 of
the tone (the sampled output, once a period, as the tone bench reads it) and prints them with their distance
from the reference, the last set named, and the run's cost from ngspice's rusage: analysis seconds a clock
period, accepted time points a period and Newton iterations a point.

    <set>_amp_mv_<w>, <set>_phase_deg_<w>    the fit over window w (c10: cycles 10-20, c20: cycles 20-29)
    <set>_err_db_<w>, <set>_err_deg_<w>      |amplitude ratio| in dB and |phase difference| against the reference
    <set>_s_per_period, <set>_points_per_period, <set>_iter_per_point

A set is ngspice's options for the whole-filter deck (benches/filter.py) and where its node 0 sits (0 V or
mid-supply: filter.deck's mid_ground).
"""

import math
import re
import sys

from run import folder, ngspice_all
import filter as whole
from model import measure

FREQ, AMP = 260e3, 0.2
PERIODS = 500
WINDOWS = {"c10": (10, 20), "c20": (20, 29)}

# name: (options, node 0 at mid-supply). reltol is ngspice's 1e-3 where not given; the whole-filter set of
# benches/filter.py is r3_t2p5.
SETS = {
    "r3_t25": ("abstol=1e-10 vntol=1e-5 trtol=25", False),             # the first whole-filter set
    "r3_t25_mid": ("abstol=1e-10 vntol=1e-5 trtol=25", True),
    "r3_t7_mid": ("abstol=1e-10 vntol=1e-5 trtol=7", True),
    "r35_t25_mid": ("reltol=3e-4 abstol=1e-10 vntol=1e-5 trtol=25", True),
    "r3_t4": ("abstol=1e-10 vntol=1e-5 trtol=4", False),
    "r3_t2p5": ("abstol=1e-10 vntol=1e-5 trtol=2.5", False),
    "r4_t25": ("reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=25", False),
    "r4_t7": ("reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=7", False),     # the reference: r4_t25 tightened once more
}

RUSAGE = {"seconds": r"Transient analysis time = ([0-9.eE+-]+)", "points": r"Accepted timepoints = (\d+)",
          "iterations": r"Transient iterations = (\d+)"}


def rusage(log):
    """Transient analysis seconds, accepted time points and Newton iterations from ngspice's rusage."""
    out = {}
    for key, pattern in RUSAGE.items():
        found = re.findall(pattern, log)
        if not found:
            raise measure.MeasureError(f"rusage has no '{pattern.split(' =')[0]}' line")
        out[key] = float(found[-1])
    return out


def fits(data_file):
    """{window: (amplitude V, phase deg)} of the sampled output."""
    t, (y, _x) = measure.read_wrdata(data_file, 2)
    tau = t - whole.RESET * whole.T
    out = {}
    for w, (c0, c1) in WINDOWS.items():
        if tau[-1] < c1 / FREQ - 1e-12:
            raise measure.MeasureError(f"{data_file.name} ends at {t[-1]:.4g} s, short of cycle {c1}")
        (amp, phase), = measure.tones_sampled(tau, y, [FREQ], c0 / FREQ, c1 / FREQ)
        out[w] = (amp, phase)
    return out


def main(names):
    unknown = [n for n in names if n not in SETS]
    if not names or unknown:
        raise SystemExit(f"name solver sets from {sorted(SETS)} (unknown: {unknown}); the last is the reference")
    work = folder()
    decks = []
    for name in names:
        options, mid = SETS[name]
        deck = work / f"{name}.sp"
        deck.write_text(whole.deck(f"solver set {name}: 260 kHz from reset", f"{name}.txt", PERIODS,
                                   tones=[(FREQ, AMP)], options=options, mid_ground=mid))
        decks.append(deck)
    logs = ngspice_all(decks)
    results = {name: (fits(work / f"{name}.txt"), rusage(log)) for name, log in zip(names, logs)}
    ref = results[names[-1]][0]
    print(f"# reference: {names[-1]}; windows {WINDOWS} (cycles of the tone); {PERIODS} periods a run")
    for name in names:
        fit, cost = results[name]
        for w, (amp, phase) in fit.items():
            print(f"{name}_amp_mv_{w} = {amp * 1e3:.4f}")
            print(f"{name}_phase_deg_{w} = {phase:.3f}")
            print(f"{name}_err_db_{w} = {measure.abs_db_error(amp, ref[w][0]):.4f}")
            print(f"{name}_err_deg_{w} = {abs(measure.phase_difference(phase, ref[w][1])):.3f}")
        print(f"{name}_s_per_period = {cost['seconds'] / PERIODS:.4f}")
        print(f"{name}_points_per_period = {cost['points'] / PERIODS:.2f}")
        print(f"{name}_iter_per_point = {cost['iterations'] / max(cost['points'], 1):.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
