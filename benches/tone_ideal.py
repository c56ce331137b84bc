"""tone_ideal bench (row function_tt_db; own row sel_narrow_db): the whole filter on transistors against the
ideal-element switched ladder, one run a range (design review R4).

Each run starts from reset (released at 10 us) and drives two tones, 260 kHz and 255 kHz, 0.2 V differential
peak each, through 1 kOhm a side, for 100 cycles of 260 kHz (1539 clock periods), with real clock edges from
the 50 Ohm clock source. The ideal ladder (benches/ideal_ladder.py) runs the same stimulus from the same start.
Both outputs are read once a period, where I6 holds (end of p2), and each tone's amplitude is fitted over the last
200 us of the run (cycles 48 to 100 of 260 kHz: the shortest window that resolves 255 from 260 kHz).

The narrow range is still ringing up there (its envelope time constant is some 160 us): the ideal ladder's narrow
260 kHz amplitude fitted at cycle 100 is 1.3 % under its figure at cycle 200, and its 260 over 255 kHz ratio is
13.8 dB against 16.5 dB (ideal ladder, this stimulus, run beside this bench's change). Both sides of the
comparison run the same stimulus from the same start, so the error is the transistors' own; a transistor ladder
whose poles sit off the ideal ones rings up differently, and that difference is counted in err_db too. The runs are half of the
200 cycles that the tone bench takes at every corner (row tone_agree_db), for CI's time: at 200 cycles this
bench's two filter runs were the longest of the sign-off (design notes, CI over its time).

    err_db         worst |amplitude error| of narrow 260 kHz, wide 260 kHz and wide 255 kHz (function_tt_db)
    sel_narrow_db  narrow range, transistors: 260 kHz over 255 kHz amplitude, dB (own row: at least 8)
    and each amplitude, error and phase difference for the log.
"""

import numpy as np

from run import folder, ngspice_all
import filter as whole
import ideal_ladder
from model import measure

TONES = [(260e3, 0.2), (255e3, 0.2)]
PERIODS = whole.periods_for(100, 260e3)           # 1539
WINDOW = 800                                      # 200 us: 52 cycles of 260 kHz, 51 of 255 kHz


def amplitudes(data_file, offset):
    """Tone amplitudes and phases of a run's sampled differential output; offset = periods before the tone."""
    t, (y, _x) = measure.read_wrdata(data_file, 2)
    tau = t - offset * whole.T
    end = PERIODS * whole.T
    if tau[-1] < end - 1e-12:
        raise measure.MeasureError(f"{data_file}: the run ends at {t[-1]:.4g} s, short of the tone's 100 cycles")
    # samples at k T: the window holds samples tau = end - WINDOW T + T ... end (800 samples)
    return measure.tones_sampled(tau, y, [f for f, _ in TONES], end - (WINDOW - 0.5) * whole.T, tau[-1])


def main():
    work = folder()
    data = ideal_ladder.load()
    decks = []
    for rng in ("narrow", "wide"):
        (work / f"filter_{rng}.sp").write_text(whole.deck(
            f"{rng} range, 260 and 255 kHz from reset", f"filter_{rng}.txt", whole.RESET + PERIODS, tones=TONES,
            bw=rng == "wide"))
        (work / f"ideal_{rng}.sp").write_text(
            ideal_ladder.deck(data, rng == "wide", "tone", f"ideal_{rng}.txt", tones=TONES, periods=PERIODS))
        decks += [work / f"filter_{rng}.sp", work / f"ideal_{rng}.sp"]
    ngspice_all(decks)
    errors, amp = {}, {}
    for rng in ("narrow", "wide"):
        real = amplitudes(work / f"filter_{rng}.txt", whole.RESET)
        ideal = amplitudes(work / f"ideal_{rng}.txt", 0)
        for (f, _), (a_r, p_r), (a_i, p_i) in zip(TONES, real, ideal):
            key = f"{rng}_{f / 1e3:.0f}k"
            amp[key] = a_r
            err = measure.abs_db_error(a_r, a_i)
            print(f"{key}: transistors {a_r * 1e3:.3f} mV, ideal {a_i * 1e3:.3f} mV, error {measure.db_error(a_r, a_i):+.3f} dB, "
                  f"phase difference {measure.phase_difference(p_r, p_i):+.2f} deg")
            if key != "narrow_255k":
                errors[key] = err
    worst_key, worst = measure.worst(errors, "max")
    print(f"worst amplitude error: {worst_key}")
    for key, value in errors.items():
        print(f"err_{key}_db = {value:.4f}")
    print(f"sel_narrow_db = {measure.db_error(amp['narrow_260k'], amp['narrow_255k']):.3f}")
    print(f"err_db = {worst:.4f}")


if __name__ == "__main__":
    main()
