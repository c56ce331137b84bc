"""model_ideal bench (row model_ideal_db): the model with ideal OTAs and exact ratios against the ideal-element
switched ladder in ngspice (design review R2).

Both ranges: the ladder's response to a one-sample pulse over 1.5 ms (6000 clock periods), sampled once a period
where I6 holds its result; its DTFT against the z-domain model's response of the same unit counts (model/ladder.py).
The error is taken across each range's passband (between its -3 dB edges) and the worse range is printed:

    max_err_db       worst |dB(ngspice) - dB(model)| in the two passbands
    err_narrow_db    the same, narrow only
    err_wide_db      the same, wide only
    tail_ratio       the pulse response's largest value in its last 100 samples over its peak (decay check)

No corner bears on it: ideal elements only.
"""

import numpy as np

from run import ROOT, folder, ngspice_all  # noqa: F401  (ROOT puts the project on sys.path)
import ideal_ladder
from model import ladder, measure

START = ideal_ladder.PULSE_PERIOD + 1  # sample k (t = k T) holds I6's result of period k - 1; the pulse enters at 21


def pulse_response(data_file):
    t, (y, _u) = measure.read_wrdata(data_file, 2)
    if len(t) != 6000 or abs(t[-1] - 6000 * ladder.T) > 1e-12:
        raise measure.MeasureError(f"{data_file}: {len(t)} samples, expected 6000 at the clock period")
    h = y[START:]
    if np.max(np.abs(h)) == 0:
        raise measure.MeasureError(f"{data_file}: no response")
    return h


def dtft(h, f):
    n = np.arange(len(h))
    return np.array([np.sum(h * np.exp(-2j * np.pi * fk * n * ladder.T)) for fk in f])


def main():
    work = folder()
    data = ideal_ladder.load()
    decks = []
    for rng in ("narrow", "wide"):
        (work / f"pulse_{rng}.sp").write_text(ideal_ladder.deck(data, rng == "wide", "pulse", f"pulse_{rng}.txt"))
        decks.append(work / f"pulse_{rng}.sp")
    ngspice_all(decks)
    f = np.linspace(230e3, 290e3, 1201)
    errors, tails = {}, []
    for rng in ("narrow", "wide"):
        h = pulse_response(work / f"pulse_{rng}.txt")
        tails.append(np.max(np.abs(h[-100:])) / np.max(np.abs(h)))
        spice_db = 20 * np.log10(np.abs(dtft(h, f)))
        model_db = 20 * np.log10(np.abs(ladder.response(ladder.from_units(data, rng == "wide"), f)[ladder.OUTPUT - 1]))
        lo, hi = measure.band_edges(f, model_db)
        band = (f >= lo) & (f <= hi)
        errors[rng] = float(np.max(np.abs(spice_db[band] - model_db[band])))
        print(f"{rng}: passband {lo / 1e3:.2f} to {hi / 1e3:.2f} kHz, {band.sum()} points, "
              f"centre ngspice {measure.centre_frequency_khz(f, spice_db):.3f} kHz, model {measure.centre_frequency_khz(f, model_db):.3f} kHz")
    worst_range, worst = measure.worst(errors, "max")
    print(f"err_narrow_db = {errors['narrow']:.5f}")
    print(f"err_wide_db = {errors['wide']:.5f}")
    print(f"tail_ratio = {max(tails):.3e}")
    print(f"max_err_db = {worst:.5f}")


if __name__ == "__main__":
    main()
