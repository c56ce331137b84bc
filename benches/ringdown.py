"""ringdown bench (own rows ring_pole_radius and ring_pole_err): the poles of the whole filter on transistors,
fitted to its free ring, against the z-domain model's poles fitted the same way to its run of the same stimulus
with this corner's block parameters (benches/zdomain.py: capacitances, gains, residuals from block runs at the
same corner).

Stimulus: from reset (released at 10 us), narrow range, a burst of 13 cycles of 260 kHz, 0.5 V differential peak
through 1 kOhm a side, from the release; the burst is 50 us, exactly GATE = 200 clock periods, and ends at a zero
of the sine; then the input at its common mode (zero differential) to the end of PERIODS = 960 periods (1,000 with
the reset). The burst's spectrum (nulls at 260 +- 20 kHz) is within 0.3 dB of its peak at the three pole pairs
(257.0, 259.9 and 262.7 kHz on the design's unit counts), so it rings every mode of the narrow range. On the
model's run (unit counts, 76 dB OTAs) with 10 uV rms of white noise added, the fit's rms error on the slowest
pair was 2.9e-6 after this burst, 3.0e-6 to 3.5e-6 after 4 or 6.5 cycles or a chirp from 245 to 275 kHz over
the same 50 us, and 4.8e-6 and 1.2e-5 after 19.5 and 26 cycles, whose free ring is shorter. At 0.5 V the
integrators' outputs stay under 0.3 V differential on the model's run, where the OTA's DC gain is 0.21 dB
under its gain at rest (I6's curve at tt, the block runs' swing deck).

The transistor output is read once a period where I6 holds (t = k T), the model's output of period m stands for
the sample at (m + 1) T after the tone's start, and its input is the burst at SAMPLE_S after each period's start,
as in the tone bench (benches/tone.py). The fit (model/poles.py: matrix pencil, then least squares with a constant
term for the output's offset) takes both records from RING_FROM periods after the tone's start to the end, where
the input has been off for 8 periods, as three pole pairs.

    ring_pole_radius   the largest pole radius of the transistors' fit (under 1: the filter is stable), three
                       standard errors clear of 1
    ring_pole_err      the largest distance in the z-plane between a transistor pole and its matched model
                       pole, over the pairs resolved in both fits (three standard errors within a tenth of the
                       distance to the nearest other pole: model/poles.py)
The slowest pair must be resolved, and ring_pole_err decided against its limit LIMIT (some counted pair three
combined standard errors over it, or every one three under it), or the bench fails. Comments give every fitted
pole of both (radius, frequency, Q, amplitude at the record's start, standard error), the model's own poles, the
fits' residuals and each pair's distance.
The bench writes ringdown.csv (n, t_s, transistor_v, model_v: one row a clock period from the tone's start).
"""

import numpy as np

from run import folder, ngspice
import filter as whole
import zdomain
from tone import SAMPLE_S
from model import ladder as zl
from model import measure
from model import poles

FREQ, AMP = 260e3, 0.5
CYCLES = 13
GATE = 200                   # periods: 13 cycles of 260 kHz are 50 us, 200 clock periods
PERIODS = 960                # after the reset's 40: 1,000 periods in all
RING_FROM = GATE + 8         # the fitted record's first sample, n = RING_FROM (t = (n + 1) T)
PAIRS = 3                    # the sixth-order bandpass: three pole pairs
LIMIT = 1e-4                 # ring_pole_err's limit (design/ringdown.toml): the figure must be decided against
                             # it, three standard errors clear of it (poles.compare)
MODEL_CHECK = 1e-7           # the fit on the model's run finds the model's own poles this closely
if abs(CYCLES / FREQ - GATE * zl.T) > 1e-15:
    raise ValueError("the burst must end on a clock period")


def burst(m):
    """The input at the model's sampling instants of periods m: the burst, off from GATE periods on."""
    t = m * zl.T + SAMPLE_S
    return AMP * np.sin(2 * np.pi * FREQ * t) * (t < GATE * zl.T)


def model_run(ladder, periods=PERIODS):
    """The model's output of periods 0 .. periods - 1 after the tone's start, and their sample times."""
    m = np.arange(periods)
    return (m + 1) * zl.T, zl.run(ladder, burst(m))[zl.OUTPUT - 1]


def own_poles(ladder):
    """The model's poles from its period map (model/ladder.py), as the fit reports them."""
    phi, _, _ = zl.matrices(ladder)
    return [poles.pole(z, zl.T) for z in np.linalg.eigvals(phi) if z.imag > 0]


def describe(p):
    fitted = (f", amplitude {p.amplitude * 1e3:.2f} mV, standard error {p.error:.1e}"
              f"{'' if p.resolved else ' (not resolved)'}" if np.isfinite(p.error) else "")
    return f"{p.freq_hz / 1e3:.3f} kHz, r {p.radius:.6f}, Q {p.q:.1f}{fitted}"


def main():
    work = folder()
    caps, gains, _swing, noise = zdomain.block_parameters()
    ladder = zdomain.small_signal(caps, gains, noise, False)
    tau_m, y_m = model_run(ladder)
    # the tone gated off at GATE: the deck's burst window with factor 0 from there to past the run's end
    (work / "ringdown.sp").write_text(whole.deck(f"narrow range, {CYCLES} cycles of 260 kHz from reset, then its "
                                                 "free ring", "ringdown.txt", whole.RESET + PERIODS,
                                                 tones=[(FREQ, AMP)],
                                                 burst=(whole.RESET + GATE, whole.RESET + PERIODS + 1, 0)))
    ngspice(work / "ringdown.sp")
    t, (y, _x) = measure.read_wrdata(work / "ringdown.txt", 2)
    tau = t - whole.RESET * whole.T
    if tau[-1] < PERIODS * whole.T - 1e-12:
        raise measure.MeasureError(f"the run ends at {t[-1]:.4g} s, short of {PERIODS} periods")
    y_at = np.interp(tau_m, tau, y)
    np.savetxt(work / "ringdown.csv", np.column_stack([np.arange(PERIODS), tau_m, y_at, y_m]), delimiter=",",
               fmt=["%d", "%.6e", "%.6e", "%.6e"], header="n,t_s,transistor_v,model_v", comments="")

    ring = slice(RING_FROM, PERIODS)
    print(f"# free ring: periods {RING_FROM} to {PERIODS - 1} after the tone's start ({PERIODS - RING_FROM} samples); "
          f"the burst: {CYCLES} cycles of {FREQ / 1e3:g} kHz, {AMP:g} V peak, off at period {GATE}")
    fits = {}
    for name, record in (("model", y_m[ring]), ("transistors", y_at[ring])):
        fits[name] = poles.fit(record, PAIRS, zl.T)
        for p in fits[name]:
            print(f"# {name}: {describe(p)}")
        print(f"# {name}: fit residual {poles.residual_rms(record, fits[name]) * 1e6:.2f} uV rms of "
              f"{np.std(record) * 1e3:.2f} mV rms")
    own = sorted(own_poles(ladder), key=lambda p: p.freq_hz)
    for p in own:
        print(f"# model, its period map: {describe(p)}")
    check, _, _ = poles.worst_distance(fits["model"], own)
    if check > MODEL_CHECK:
        raise measure.MeasureError(f"the fit on the model's run is {check:.3g} off the model's own poles")

    for a, b in poles.match(fits["transistors"], fits["model"]):
        spread = poles.K_SIGMA * np.hypot(a.error, b.error)
        print(f"# pair {a.freq_hz / 1e3:.3f} kHz against the model's {b.freq_hz / 1e3:.3f} kHz: |dz| "
              f"{abs(a.z - b.z):.3e} ({poles.K_SIGMA} standard errors {spread:.1e}), df "
              f"{(a.freq_hz - b.freq_hz) / 1e3:+.3f} kHz, dr {a.radius - b.radius:+.2e}"
              f"{'' if a.resolved and b.resolved else ' (not resolved: not counted)'}")
    err, _ = poles.compare(fits["transistors"], fits["model"], LIMIT)
    top = max(fits["transistors"], key=lambda p: p.radius)
    if abs(1 - top.radius) <= poles.K_SIGMA * top.error:
        raise measure.MeasureError(f"undecided: the largest radius {top.radius:.6f} is within {poles.K_SIGMA} "
                                   f"standard errors of 1")
    print(f"ring_pole_radius = {top.radius:.6f}")
    print(f"ring_pole_err = {err:.4e}")


if __name__ == "__main__":
    main()
