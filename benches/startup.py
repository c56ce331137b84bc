"""startup bench (row startup_us; own rows startup_rst_us, startup_late_us, cm_err_mv): power-up of the whole
filter.

Run 1 (the row): vdd ramps from 0 to the corner's supply in 10 us with rst held at 0 throughout and the clock
running (its swing follows the supply), zero differential input. A common-mode latch (outputs at a rail, summing
nodes pulled to 2 vcm - vdd, input pairs off) would hold its own final value, so besides the settling time the
bench prints how far each final output common mode sits from vdd/2.
Run 2 (second check): the same ramp with rst = 1, released at 20 us.
Run 3 (late clock, design review D10): the same ramp with rst = 1, released at 20 us, and clk held low until
25 us, so the filter sits in reset and then out of it with no clock. The switched-capacitor CMFB needs the clock
(with clk static one phase family stays on and no refresh reaches the sense caps), so the common modes are free
to drift until the clock starts; the log gives each at the release and at the clock's start, and the time counts
from the clock's start.

Each integrator's output common mode (o_kp + o_kn)/2 is read once a period (end of p2). Its final value is the
mean over the last 5 us; the time is when the last of the six enters 20 mV of its final value for good.

    startup_us       run 1, from the start of the ramp
    startup_rst_us   run 2, from the release of rst
    startup_late_us  run 3, from the clock's start
    cm_err_mv        the largest |final output common mode - vdd/2| of the six integrators, all three runs
"""

import concurrent.futures
import os

import numpy as np

from run import YIELD, folder, ngspice
import filter as whole
from model import measure

RAMP = 10e-6
# Each run lasts AFTER periods (25 us) past its last event (the ramp's end, the release, the clock's start): the
# common modes settle within 3.4 us of the ramp's end, 0 us of the release and 4.9 us of a late clock at every
# corner (startup, extracted, CI run of 040df4e), so the final value (the mean of the last 5 us) is taken some 15
# us after the slowest, and a common mode still moving by 20 mV there fails. The first runs lasted 60 to 75 us.
AFTER = 100
PERIODS = 40 + AFTER   # run 1: 35 us
RELEASE = 80           # runs 2 and 3: rst falls at 20 us
RELEASE_PERIODS = RELEASE + AFTER
CLOCK = 100            # run 3: clk held low until 25 us
LATE_PERIODS = CLOCK + AFTER


def common_modes(data_file):
    vectors = [f"v(xdut.o{k}p)+v(xdut.o{k}n)" for k in range(1, 6)] + ["v(outp)+v(outn)"]
    t, ys = measure.read_wrdata(data_file, len(vectors))
    return t, [y / 2 for y in ys]


def settle(t, cms, t_from):
    """Each common mode's final value, and its time from t_from until it stays within 20 mV of it (0 if it is
    already there at t_from: the record is read from t_from on)."""
    finals = [float(np.mean(cm[t >= t[-1] - 5e-6])) for cm in cms]
    after = t >= t_from - 1e-12
    times = {f"I{k + 1}": measure.entry_time(t[after], cm[after], fin, 0.02, 5e-6) - t_from
             for k, (cm, fin) in enumerate(zip(cms, finals))}
    return times, finals


def main():
    work = folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise SystemExit("SIGNOFF_VDD is not set: run this bench through signoff")
    vectors = tuple(f"v(xdut.o{k}p)+v(xdut.o{k}n)" for k in range(1, 6)) + ("v(outp)+v(outn)",)
    ramp = f"pwl(0 0 {RAMP:.4e} {{vdd}})"
    (work / "ramp.sp").write_text(whole.deck("supply ramp, rst low", "ramp.txt", PERIODS, rst_release=None,
                                             supply=ramp, vectors=vectors, clock_follows_supply=True))
    (work / "release.sp").write_text(whole.deck("supply ramp in reset, then release", "release.txt", RELEASE_PERIODS,
                                                rst_release=RELEASE, supply=ramp, vectors=vectors, clock_follows_supply=True))
    (work / "late.sp").write_text(whole.deck("supply ramp in reset, release, then a late clock", "late.txt", LATE_PERIODS,
                                             rst_release=RELEASE, supply=ramp, vectors=vectors, clock_follows_supply=True,
                                             clock_start=CLOCK))
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:   # the three runs side by side
        list(pool.map(lambda deck: ngspice(deck, nice=YIELD), [work / "ramp.sp", work / "release.sp", work / "late.sp"]))
    errors = []
    names = {"ramp": "startup_us", "release": "startup_rst_us", "late": "startup_late_us"}
    for name, t_from in (("ramp", 0.0), ("release", RELEASE * whole.T), ("late", CLOCK * whole.T)):
        t, cms = common_modes(work / f"{name}.txt")
        if name == "late":
            for label, at in (("at the release", RELEASE * whole.T), ("at the clock's start", CLOCK * whole.T)):
                k = int(np.argmin(np.abs(t - at)))
                print(f"late: common modes {label} ({t[k] * 1e6:.2f} us) " + " ".join(f"{cm[k]:.4f}" for cm in cms) + " V")
            idle = (t >= RAMP) & (t <= CLOCK * whole.T)
            drift = max(float(np.max(np.abs(cm[idle] - vdd / 2))) for cm in cms)
            print(f"late: largest |common mode - vdd/2| without the clock (10 us to its start) {drift * 1e3:.1f} mV")
        times, finals = settle(t, cms, t_from)
        errors += [abs(f - vdd / 2) for f in finals]
        print(f"{name}: " + " ".join(f"{k} {v * 1e6:.2f} us" for k, v in times.items()))
        print(f"{name}: final output common modes " + " ".join(f"{f:.4f}" for f in finals) + f" V (vdd/2 = {vdd / 2:.4f} V)")
        key, worst = measure.worst(times, "max")
        print(f"{name}: last to settle {key}")
        print(f"{names[name]} = {worst * 1e6:.3f}")
    print(f"cm_err_mv = {max(errors) * 1e3:.2f}")


if __name__ == "__main__":
    main()
