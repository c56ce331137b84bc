"""tone bench (row tone_agree_db, own row phase_err_deg): the whole filter on transistors at the corner, from
reset (released at 10 us), narrow range, driven by a 260 kHz tone of 0.2 V differential peak through 1 kOhm a
side for 200 cycles, with real clock edges; and the z-domain model's run of the same stimulus with this corner's
block parameters (benches/zdomain.py: capacitances, gains, residuals from block runs at the same corner).

The transistor output is read once a period where I6 holds (end of p2, t = k T); the model's output of period m
stands for the sample at (m + 1) T after the tone's start, and its input for the tone where p2e opens the input
path's bottom plate, SAMPLE_S after each period's start (clk rises 10 ns after k T; p2e falls some 2 ns later).
The model's convention was held to the ideal-element ngspice ladder over the same 200 cycles (ideal model against
benches/ideal_ladder.py, tone, narrow: 0.002 dB and 0.03 deg with the ladder's own sampling instant, -3.3 ns).
Amplitude and phase (against the input tone, cosine reference) are fitted over the last 20 cycles.

    amp_mv, gain_db, phase_deg            the transistors
    model_amp_mv, model_phase_deg         the model
    err_db          |transistor gain - model gain|, dB (tone_agree_db)
    phase_err_deg   |transistor phase - model phase|, deg (phase_err_deg)
The bench writes tone_model.csv (n, t_s, transistor_v, model_v: one row a clock period from the tone's start).
"""

import math

import numpy as np

from run import folder, ngspice
import filter as whole
import zdomain
from model import ladder as zl
from model import measure

FREQ, AMP = 260e3, 0.2
PERIODS = whole.periods_for(200, FREQ)
SAMPLE_S = 12e-9


def model_run(ladder, periods=PERIODS):
    """The model's output of periods 0 .. periods - 1 after the tone's start, and their sample times."""
    m = np.arange(periods)
    u = AMP * np.sin(2 * np.pi * FREQ * (m * zl.T + SAMPLE_S))
    return (m + 1) * zl.T, zl.run(ladder, u)[zl.OUTPUT - 1]


def main():
    work = folder()
    caps, gains, _swing, noise = zdomain.block_parameters()
    tau_m, y_m = model_run(zdomain.small_signal(caps, gains, noise, False))
    (work / "tone.sp").write_text(whole.deck("narrow range, 260 kHz from reset", "tone.txt", whole.RESET + PERIODS,
                                             tones=[(FREQ, AMP)]))
    ngspice(work / "tone.sp")
    t, (y, _x) = measure.read_wrdata(work / "tone.txt", 2)
    tau = t - whole.RESET * whole.T
    end = PERIODS * whole.T
    if tau[-1] < end - 1e-12:
        raise measure.MeasureError(f"the run ends at {t[-1]:.4g} s, short of 200 cycles")
    (amp, phase), = measure.tones_sampled(tau, y, [FREQ], tau[-1] - 20 / FREQ, tau[-1])
    (amp_m, phase_m), = measure.tones_sampled(tau_m, y_m, [FREQ], tau_m[-1] - 20 / FREQ, tau_m[-1])
    y_at = np.interp(tau_m, tau, y)
    np.savetxt(work / "tone_model.csv", np.column_stack([np.arange(PERIODS), tau_m, y_at, y_m]), delimiter=",",
               fmt=["%d", "%.6e", "%.6e", "%.6e"], header="n,t_s,transistor_v,model_v", comments="")
    print(f"amp_mv = {amp * 1e3:.4f}")
    print(f"gain_db = {20 * math.log10(amp / AMP):.4f}")
    print(f"phase_deg = {phase:.3f}")
    print(f"model_amp_mv = {amp_m * 1e3:.4f}")
    print(f"model_phase_deg = {phase_m:.3f}")
    print(f"err_db = {measure.abs_db_error(amp, amp_m):.4f}")
    print(f"phase_err_deg = {abs(measure.phase_difference(phase, phase_m)):.3f}")


if __name__ == "__main__":
    main()
