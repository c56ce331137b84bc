"""overload bench (own row recover_us, design review R6, D2 and D8), at ss_cold (1.62 V, -40 C), where the swing is
least, and at ss_hot (1.62 V, 125 C), where the OTA's swing collapses.

The whole filter from reset (released at 10 us), narrow range, driven at 260 kHz by 0.5 Vrms differential (the
interface's largest input) through 1 kOhm a side, for 340 cycles of the tone. From cycle 250 to 270 the amplitude
doubles, then returns to 0.5 Vrms for 70 cycles. The ladder's slowest poles ring the envelope up with a beat of
about 70 cycles that dies out only slowly: the ideal ladder's 4-cycle amplitude, this stimulus without the burst,
moves by -0.44 dB over cycles 90 to 100, by -0.09 dB over 170 to 180, and stays within 0.03 dB of its final level
from cycle 230 on (a run of the ideal ladder alone, 400 cycles). A reference taken inside that beat moves with it
(design notes, overload), so the burst comes after it. The burst reaches the output late, so recover_us contains
the ladder's own delay.

The reference is the transistor filter itself: a second run of the same filter takes the same stimulus at a quarter
of the amplitude (0.125 Vrms, 0.25 Vrms in the burst), where nothing clips, and the error is 20 log10 (full /
(4 x quarter)) over sliding windows of 4 cycles, one window a cycle, the first ending at 5 cycles: what the
amplitude did beyond a linear filter. A reference held against the ideal ladder instead never settled on the
extracted filter: its narrow passband sits about 20 deg off the ideal one at 260 kHz, so the two ring up
differently and their ratio swung by 0.5 dB over cycles 84 to 100 (ss_cold; design notes, overload). The ideal
ladder still runs the same stimulus, for the log. Both transistor runs go side by side; outputs are read once a
period (end of p2).

The reference is the mean error of the windows that lie within the 20 cycles before the burst (ending at cycles 234
to 250); it must be steady there within 0.1 dB (max - min), or the bench fails, since a reference taken on a
moving error would move the figure with the instant chosen.

    ref_err_db    |reference|: the compression at 0.5 Vrms against the quarter-amplitude run, dB
    burst_db      error at the end of the burst (window ending at cycle 270), dB
    burst_dev_db  the largest move of the error from the reference, from the burst on, dB
    recover_us    from the end of the burst (cycle 270) until the error is back within 0.5 dB of the reference for
                  good (0 if it never left); the 4-cycle window adds up to 15 us of its own
    peak_inner_v  the largest differential peak of the inner integrators I1 to I5 (o1 to o5) over the whole run,
                  read once a period; the log gives each, a side against the 0.45 V swing, and I6's, and
                  each at 0.5 Vrms (the 20 cycles before the burst)

Figures are printed only after every run succeeded and the reference is steady.
"""

import math

import numpy as np

from run import folder, ngspice, ngspice_all
import filter as whole
import ideal_ladder
from model import measure

FREQ = 260e3
AMP = 0.5 * math.sqrt(2)            # 0.5 Vrms differential, peak
B0, B1 = 250, 270                   # burst, in cycles of the tone: after the ring-up's beat (above)
TOTAL = 340
REF_CYCLES = 20                     # the reference: windows within the 20 cycles before the burst
WINDOW = 4                          # cycles a window
STEADY_DB = 0.1
BAND_DB = 0.5
SWING = 0.45                        # V a side about vcm (the architecture's swing)
SMALL = 0.25                        # the reference run's amplitude, against AMP
INNER = [f"v(xdut.o{k}p)-v(xdut.o{k}n)" for k in range(1, 6)]


def per_cycle(t, y, offset):
    """(window end times, amplitudes) of the tone, WINDOW-cycle windows ending at each whole cycle."""
    tau = t - offset * whole.T
    ends = np.arange(WINDOW + 1, TOTAL + 1) / FREQ   # the first window starts after the first sample
    ends = ends[ends <= tau[-1] + 1e-12]
    amps = [measure.tones_sampled(tau, y, [FREQ], e - WINDOW / FREQ, min(e, tau[-1]))[0][0] for e in ends]
    return ends, np.array(amps)


def main():
    work = folder()
    periods = whole.periods_for(TOTAL, FREQ)
    burst_periods = (B0 / FREQ / whole.T, B1 / FREQ / whole.T)
    burst = (whole.RESET + burst_periods[0], whole.RESET + burst_periods[1], 2.0)
    (work / "ideal.sp").write_text(ideal_ladder.deck(ideal_ladder.load(), False, "tone", "ideal.txt", tones=[(FREQ, AMP)],
                                                     periods=periods, burst=(burst_periods[0], burst_periods[1], 2.0)))
    (work / "filter.sp").write_text(whole.deck("0.5 Vrms at 260 kHz with a 2x burst", "filter.txt", whole.RESET + periods,
                                               tones=[(FREQ, AMP)], burst=burst,
                                               vectors=("v(outp)-v(outn)", "v(inp)-v(inn)", *INNER)))
    (work / "small.sp").write_text(whole.deck("0.125 Vrms at 260 kHz with a 2x burst: the linear reference", "small.txt",
                                              whole.RESET + periods, tones=[(FREQ, AMP * SMALL)], burst=burst))
    ngspice(work / "ideal.sp")          # short: first, alone
    ngspice_all([work / "filter.sp", work / "small.sp"])
    t_f, (y_f, _x, *inner) = measure.read_wrdata(work / "filter.txt", 2 + len(INNER))
    t_s, (y_s, _xs) = measure.read_wrdata(work / "small.txt", 2)
    t_i, (y_i, _xi) = measure.read_wrdata(work / "ideal.txt", 2)
    t_r, a_r = per_cycle(t_f, y_f, whole.RESET)
    _, a_s = per_cycle(t_s, y_s, whole.RESET)
    _, a_i = per_cycle(t_i, y_i, 0)
    n = min(len(t_r), len(a_s), len(a_i))
    if t_r[n - 1] < TOTAL / FREQ - 1e-12:
        raise SystemExit(f"the records end at cycle {t_r[n - 1] * FREQ:.1f}, short of {TOTAL}")
    t = t_r[:n]
    err = 20 * np.log10(a_r[:n] / (a_s[:n] / SMALL))
    err_ideal = 20 * np.log10(a_r[:n] / a_i[:n])
    for k in range(0, n, 10):
        print(f"cycle {t[k] * FREQ:5.0f}: error {err[k]:+.3f} dB against the quarter-amplitude run, "
              f"{err_ideal[k]:+.3f} dB against the ideal ladder")
    half = 0.5 / FREQ
    ref, spread = measure.steady_mean(t, err, (B0 - REF_CYCLES + WINDOW) / FREQ - half, B0 / FREQ + half / 2, STEADY_DB)
    at_burst = err[np.argmin(np.abs(t - B1 / FREQ))]
    after = t >= B1 / FREQ - 1e-12
    recovered = measure.entry_time(t[after], err[after], ref, BAND_DB, 20 / FREQ)
    live = t_f >= whole.RESET * whole.T
    pk = measure.peaks({f"o{k + 1}": v[live] for k, v in enumerate(inner)})
    out_pk = measure.peaks({"out": y_f[live]})["out"]
    ref_win = (t >= (B0 - REF_CYCLES + WINDOW) / FREQ - half) & (t <= B0 / FREQ + half / 2)
    print(f"envelope over the reference windows (ideal ladder): {a_i[:n][ref_win][0]:.3f} to {a_i[:n][ref_win][-1]:.3f} V peak")
    k_pk = int(np.argmax(a_i[:n]))
    print(f"the burst's output peak: cycle {t[k_pk] * FREQ:.0f} (ideal ladder {a_i[k_pk]:.3f} V, transistors {a_r[k_pk]:.3f} V, "
          f"quarter-amplitude run x 4 {a_s[k_pk] / SMALL:.3f} V, error {err[k_pk]:+.3f} dB)")
    print(f"reference error {ref:+.3f} dB (cycles {B0 - REF_CYCLES + WINDOW} to {B0}, spread {spread:.3f} dB "
          f"within {STEADY_DB} dB)")
    for name, v in sorted(pk.items()) + [("out (I6)", out_pk)]:
        print(f"peak {name}: {v:.3f} V differential, {v / 2:.3f} V a side against {SWING} V"
              + (" (beyond the swing)" if v / 2 > SWING else ""))
    steady = (t_f >= whole.RESET * whole.T + (B0 - REF_CYCLES) / FREQ) & (t_f <= whole.RESET * whole.T + B0 / FREQ)
    pre = measure.peaks({f"o{k + 1}": v[steady] for k, v in enumerate(inner + [y_f])})
    print("peaks at 0.5 Vrms (the 20 cycles before the burst), a side: "
          + " ".join(f"{('out' if k == 'o6' else k)} {v / 2:.3f}" for k, v in sorted(pre.items())) + f" V against {SWING} V")
    key, worst = measure.worst(pk, "max")
    print(f"largest inner peak: {key}")
    print(f"peak_inner_v = {worst:.3f}")
    print(f"ref_err_db = {abs(ref):.3f}")
    print(f"burst_db = {at_burst:.3f}")
    print(f"burst_dev_db = {np.max(np.abs(err[t >= B0 / FREQ] - ref)):.3f}")
    print(f"recover_us = {(recovered - B1 / FREQ) * 1e6:.2f}")


if __name__ == "__main__":
    main()
