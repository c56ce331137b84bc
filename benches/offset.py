"""offset bench (own row offset_mv, design review D3): the untrimmed output differential offset of the whole
filter, with mismatch (one sample a run; the row draws fixed-seed samples at tt).

The whole filter from reset (released at 10 us), narrow range, no input (both input pins at 0.9 V through
1 kOhm a side), clocked for 440 periods (110 us). The differential output, which I6 holds through p2, is read
once a period at the end of p2. The release from reset rings at the passband (envelope time constant 49 us in
the narrow range), so over the last 300 periods (75 us, from 25 us after the release) the DC is fitted together
with tones at 246.7, 260 and 273.3 kHz (13.3 kHz apart, the window's resolution): a decaying ring of about a
millivolt then biases the DC by a fraction of that, against the 20 mV row. The first version ran 600 periods and
fitted the last 400 (from 40 us after the release); the shorter run is for CI's time at the converged solver set.

    offset_mv   |DC of the differential output|, mV
The log also gives the signed offset and the fitted ring amplitudes.
"""

import numpy as np

from run import YIELD, folder, ngspice
import filter as whole
from model import measure

PERIODS = 440
FIT = 300                          # the last periods, fitted
RING = (260e3 - 1 / (FIT * whole.T), 260e3, 260e3 + 1 / (FIT * whole.T))   # the window's resolution apart


def main():
    work = folder()
    deck = work / "offset.sp"
    deck.write_text(whole.deck("no input, offset from reset", "offset.txt", PERIODS))
    ngspice(deck, nice=YIELD)
    t, (y, x) = measure.read_wrdata(work / "offset.txt", 2)
    if t[-1] < (PERIODS - 1) * whole.T:
        raise SystemExit(f"the record ends at {t[-1]:.4g} s, short of {PERIODS} periods")
    t0 = (PERIODS - FIT) * whole.T + whole.T / 2     # samples k T, k = 141 .. 440
    dc, rings = measure.offset_sampled(t, y, RING, t0, t[-1])
    print(f"input pins: {np.mean(x[t >= t0]) * 1e6:+.1f} uV differential mean (the switches' kickback through 1 kOhm)")
    print(f"signed offset {dc * 1e3:+.3f} mV (outp - outn), last {FIT} periods")
    print("ring " + ", ".join(f"{f / 1e3:.0f} kHz {a * 1e3:.3f} mV" for f, a in zip(RING, rings)) + " (peak)")
    print(f"offset_mv = {abs(dc) * 1e3:.3f}")


if __name__ == "__main__":
    main()
