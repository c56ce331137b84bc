"""model bench (rows center_khz, bw_narrow_khz, bw_wide_khz, ripple_narrow_db, ripple_wide_db, rejection_db,
notch_khz, max_pole_radius; stretch dr_db; a file named model.py would hide the model package): the z-domain
ladder (model/ladder.py) at the corner and mismatch seed, with its parameters from block runs that this bench
makes at the same corner and seed (benches/blocks.py, through the sign-off header and netlist, the drawn integ
extracted):

    every path's coefficient and each     one transient of the whole filter with the ladder cut open, every
    position's loss a period              path's source a bench source (benches/transfer.py): the charge each
                                          path leaves on its Ci a period, clocked, in both ranges; the model
                                          takes these (design review E1)
    every path's effective capacitance   AC runs of the capacitor array (tnet) and of six integ cells (Ci, Cs
                                          of each position, own mismatch draws), printed beside the clocked
                                          figures; the model takes only Ci from them (the noise's kT/C)
    each position's DC gain, residual     its OTA with its own bias copy; the residual of its settling phase
    gain against swing                    the OTA's DC gain against differential output (compression), I6's
                                          curve, scaled to each position's gain at rest
    OTA noise                             .noise of the OTA in its feedback, sampled: a variance per sample

The model reads the ladder's topology (which paths, source, destination, kind, sign) from design/units.json and
nothing else there: every coefficient is the simulation's, so a unit-count slip in the netlist moves the model.
The bench also prints, as a comment, the model's run of the tone bench's stimulus (benches/tone.py), so the
model half of that bench is seen at every corner in CI.

    center_khz, bw_narrow_khz, ripple_narrow_db, notch_khz, rejection_db   narrow range, output I6
    bw_wide_khz, ripple_wide_db                                           wide range
    max_pole_radius                                                       the larger of the two ranges
    dr_db   (stretch) 20 log of the output rms at the 260 kHz input that gives 1% THD at the output (time run
            with the compression curve, 5,000 periods from reset, the last 100 cycles fitted) over the output
            noise rms between the narrow range's -3 dB edges (kT/C of every switched path plus the OTAs' sampled
            noise from .noise): an estimate, as the row says; the breakdown is printed as comments.

A mismatch sample's run (SIGNOFF_SEED set) serves rejection_db, the one row that draws samples, and the sign-off
reads nothing else from it: it runs the narrow range's decks only and prints the narrow rows (sample_run).

The figures are the design script's definitions (design.ladder.figures): centre = geometric mean of the -3 dB
edges; ripple over the band between the outer passband maxima; rejection from 20 kHz off centre outward, to 2 MHz.
The bench writes response.csv (f_hz, narrow_db, wide_db; I6, 200 to 330 kHz) in its folder for the datasheet.
"""

import json
import math
import os

import numpy as np

from run import ROOT, folder  # noqa: F401  (ROOT puts the project on sys.path)
import blocks
import transfer
from design.ladder import figures
from model import ladder as zl
from model import measure

THD_LIMIT = 0.01
F_TONE = 260e3
THD_PERIODS = 5000           # 1.25 ms from reset, 8 of the narrow ring-up's time constants (about 160 us): at
                             # 2,000 periods the ring-up's tail read as 0.15% THD on a linear ladder
THD_FIT_CYCLES = 100
HARMONICS = (2, 3, 4, 5)     # below fclk/2: 520, 780, 1040, 1300 kHz
ZERO_TOL = 5e-3              # V: the gain curve's first point (zero drive) is the output at rest within this


def topology():
    """Which paths exist, from where to where, of what kind and sign: the unit table's topology only."""
    data = json.loads((ROOT / "design/units.json").read_text())
    return [{k: r[k] for k in ("name", "dest", "src", "kind", "sign", "doubled")} for r in data["paths"]]


def thd(ladder, amp):
    """Output THD and output rms of a 260 kHz tone of differential peak amp, time run from reset. An integrator
    driven past the end of its gain curve (which ends with the gain collapsed: blocks.GAIN_COLLAPSE_DB) is
    clipping: THD is taken as infinite there."""
    n = np.arange(THD_PERIODS)
    u = amp * np.cos(2 * np.pi * F_TONE * n * zl.T)
    try:
        y = zl.run(ladder, u)[zl.OUTPUT - 1]
    except ValueError as e:
        if "outside its compression curve" not in str(e):
            raise
        return math.inf, math.nan
    t = (n + 1) * zl.T
    t0 = t[-1] - THD_FIT_CYCLES / F_TONE
    fits = measure.tones_sampled(t, y, [F_TONE * h for h in (1,) + HARMONICS], t0, t[-1])
    fund = fits[0][0]
    return math.sqrt(sum(a * a for a, _ in fits[1:])) / fund, fund / math.sqrt(2)


def input_at_thd(ladder, lo, hi, steps=14):
    """The largest input amplitude found under 1% THD (bisection between lo and hi, THD rising with amplitude),
    and whether the amplitude just above it gave 1% THD or more (True) or drove an integrator past the end of its
    gain curve while still under 1% (False: the figure is then taken at the curve's end, not at the 1% point; the
    model has no clipping of its own past the curve, and the input there may lie beyond the interface's range, so
    it is no bound of the true 1% point either way)."""
    t_lo, _ = thd(ladder, lo)
    for hi in (hi, 2 * hi, 4 * hi, 8 * hi):            # up to where THD or the curve's end stops the tone
        t_hi, _ = thd(ladder, hi)
        if t_hi >= THD_LIMIT:
            break
    if not t_lo < THD_LIMIT <= t_hi:
        raise measure.MeasureError(f"1% THD not between {lo:g} V ({t_lo:.3%}) and {hi:g} V ({t_hi:.3%})")
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        t_mid, _ = thd(ladder, mid)
        if t_mid < THD_LIMIT:
            lo = mid
        else:
            hi, t_hi = mid, t_mid
    return lo, math.isfinite(t_hi)


def block_parameters(full=True):
    """The block runs at this corner and seed, printed as comments: (caps, gains, swing curve, OTA noise). caps
    holds the AC figures (path, ci, cs, cd) and the clocked run's fits (clocked: benches/transfer.py). full False:
    the narrow range's small-signal parameters only (blocks.all_blocks), swing and noise None."""
    caps, gains, swing, detail = blocks.all_blocks(full=full)      # one set of runs, side by side
    noise = {k: r["variance"] for k, r in detail.items()} if full else None
    print("# block runs at this corner and seed (ngspice, the sign-off netlist):")
    for k in zl.POSITIONS:
        print(f"# I{k}: Ci {caps['ci'][k] * 1e15:.2f} fF, Cs {caps['cs'][k] * 1e15:.2f} fF in the AC dump deck "
              f"(holding {caps['cd'][k] * 1e15:.2f} fF from its source straight to the summing node), "
              f"A {20 * math.log10(gains[k]['gain']):.2f} dB, residual {gains[k]['residual']:.3e}, "
              f"settles in {gains[k]['settle_ns']:.1f} ns" + (
                  f"; OTA noise {math.sqrt(noise[k]) * 1e6:.1f} uV rms a sample "
                  f"({detail[k]['in_260k'] * 1e9:.2f} nV/rtHz input-referred at 260 kHz)" if full else ""))
    for rng in caps["clocked"]:
        g, gain = coefficients(caps, rng == "wide")
        fit = caps["clocked"][rng]
        print(f"# clocked coefficients, {rng} range (the ladder cut open, benches/transfer.py; finite gain taken "
              "out), against the AC decks' Ceff/Ci:")
        for r in topology():
            ac = ac_coefficient(caps, r, rng)
            print(f"#   {r['name']:6s} {g[r['name']]:+.6f}  AC {ac:+.6f}  ({(g[r['name']] / ac - 1) * 100:+.3f} %)")
        for k in zl.POSITIONS:
            print(f"#   I{k}: offset {fit['offset'][k] * 1e3:+.3f} mV a period, leak {fit['leak'][k]:+.2e} a period "
                  f"(as a gain {20 * math.log10(gain[k]):.2f} dB; the gain deck's DC gain "
                  f"{20 * math.log10(gains[k]['gain']):.2f} dB), fit rms {fit['fit_rms'][k] * 1e6:.1f} uV")
    if full:
        v_sw, a_sw = swing
        print(f"# gain against swing: {20 * math.log10(a_sw[0]):.2f} dB at {v_sw[0]:.3f} V to "
              f"{20 * math.log10(a_sw[-1]):.2f} dB at {v_sw[-1]:.3f} V (differential)")
    return caps, gains, swing, noise


def ac_coefficient(caps, row, rng):
    """A path's sign Ceff / Ci of its destination from the AC decks (printed beside the clocked figure)."""
    k = row["dest"]
    ceff = caps["cs"][k] if row["name"].startswith("cs") else caps["path"][row["name"]][rng]
    return row["sign"] * ceff / caps["ci"][k]


def coefficients(caps, wide):
    """({path: g}, {k: A}) of the range from the clocked run (benches/transfer.py, model_terms)."""
    return transfer.model_terms(caps["clocked"]["wide" if wide else "narrow"], topology())


def small_signal(caps, gains, noise, wide):
    """The ladder at rest: every path's clocked coefficient and each position's clocked loss a period (as a gain
    A), each position's settling residual, the OTAs' noise, kT/C at the corner's temperature (on the AC decks'
    Ci)."""
    g, gain = coefficients(caps, wide)
    small = zl.NonIdeal(gain=gain,
                        settle={k: gains[k]["residual"] for k in zl.POSITIONS},
                        ota_noise=noise, temp_c=float(os.environ.get("SIGNOFF_TEMP", 27)))
    return zl.from_coefficients(topology(), g, caps["ci"], small)


def sample_run():
    """A mismatch sample's run (SIGNOFF_SEED set): the sign-off reads only rejection_db from it, the one row that
    draws samples, so it makes the narrow range's ladder alone (no wide range, noise, swing or dr_db) and prints
    rejection_db with the narrow rows that the same ladder gives."""
    caps, gains, _, _ = block_parameters(full=False)
    narrow = small_signal(caps, gains, None, False)
    fn = figures(narrow, False)
    print("# a mismatch sample: the narrow range only (rejection_db is the row that reads samples)")
    print(f"center_khz = {fn['centre_khz']:.4f}")
    print(f"bw_narrow_khz = {fn['bw_khz']:.4f}")
    print(f"ripple_narrow_db = {fn['ripple_db']:.4f}")
    print(f"rejection_db = {fn['rejection_db']:.3f}")
    print(f"notch_khz = {fn['notch_hi_khz']:.4f}")


def main():
    if os.environ.get("SIGNOFF_SEED"):
        return sample_run()
    work = folder()
    topo = topology()
    caps, gains, (v_sw, a_sw), noise = block_parameters()
    narrow, wide = small_signal(caps, gains, noise, False), small_signal(caps, gains, noise, True)
    fn, fw = figures(narrow, False), figures(wide, True)

    f = np.linspace(200e3, 330e3, 1301)
    hn = 20 * np.log10(np.abs(zl.response(narrow, f)[zl.OUTPUT - 1]))
    hw = 20 * np.log10(np.abs(zl.response(wide, f)[zl.OUTPUT - 1]))
    np.savetxt(work / "response.csv", np.column_stack([f, hn, hw]), delimiter=",", fmt="%.6f",
               header="f_hz,narrow_db,wide_db", comments="")

    # dynamic range (stretch): 1% THD input through the compression curve, over the narrow passband's noise
    if v_sw[0] > ZERO_TOL:
        raise measure.MeasureError(f"the gain curve starts at {v_sw[0]:.4g} V, not at rest")
    v_sw = np.concatenate([[0.0], v_sw[1:]])          # its first point, the output at zero drive, is at rest
    g_narrow, a_narrow = coefficients(caps, False)     # the gain at rest: the clocked loss's, as the small signal
    compressed = zl.NonIdeal(compression={k: (v_sw, a_sw * a_narrow[k] / a_sw[0]) for k in zl.POSITIONS},
                             settle={k: gains[k]["residual"] for k in zl.POSITIONS})
    big = zl.from_coefficients(topo, g_narrow, caps["ci"], compressed)
    amp, reached = input_at_thd(big, 0.05, 1.5 * v_sw[-1])
    thd_at, out_rms = thd(big, amp)
    lo, hi = zl.passband(narrow)
    total, parts = zl.noise_rms(narrow, lo, hi)
    ktc = math.sqrt(sum(r * r for name, r in parts.items() if name.startswith("ktc")))
    ota = math.sqrt(sum(r * r for name, r in parts.items() if name.startswith("ota")))
    if not reached:
        print(f"# dr_db is not at 1% THD: THD stays under 1% ({thd_at:.3%} at {amp:.4f} V input peak) up to the "
              f"end of the gain curve ({v_sw[-1]:.2f} V differential); the signal is taken there, past the swing's "
              f"edge and, above 0.707 V peak, past the interface's input range, so it bounds nothing")
    print(f"# dynamic range (estimate): under 1% THD up to {amp:.4f} V input peak, {out_rms * 1e3:.2f} mV rms out; noise "
          f"{lo / 1e3:.2f} to {hi / 1e3:.2f} kHz: {total * 1e6:.1f} uV rms (kT/C {ktc * 1e6:.1f}, OTAs {ota * 1e6:.1f})")
    for name, r in sorted(parts.items(), key=lambda kv: -kv[1]):
        print(f"#   noise {name}: {r * 1e6:.1f} uV rms")

    import tone                                     # the tone bench's model half, for the design notes
    _, y_tone = tone.model_run(narrow)
    (amp_t, ph_t), = measure.tones_sampled((np.arange(y_tone.size) + 1) * zl.T, y_tone, [tone.FREQ],
                                           (y_tone.size - 20 / tone.FREQ / zl.T) * zl.T, y_tone.size * zl.T)
    print(f"# the tone bench's stimulus on this model (260 kHz, 0.2 V peak from reset, 200 cycles, the last 20 "
          f"fitted): {amp_t * 1e3:.2f} mV, {20 * math.log10(amp_t / tone.AMP):+.3f} dB, {ph_t:.2f} deg")

    print(f"center_khz = {fn['centre_khz']:.4f}")
    print(f"bw_narrow_khz = {fn['bw_khz']:.4f}")
    print(f"bw_wide_khz = {fw['bw_khz']:.4f}")
    print(f"ripple_narrow_db = {fn['ripple_db']:.4f}")
    print(f"ripple_wide_db = {fw['ripple_db']:.4f}")
    print(f"rejection_db = {fn['rejection_db']:.3f}")
    print(f"notch_khz = {fn['notch_hi_khz']:.4f}")
    print(f"max_pole_radius = {max(fn['pole_radius'], fw['pole_radius']):.6f}")
    print(f"dr_db = {20 * math.log10(out_rms / total):.2f}")


if __name__ == "__main__":
    main()
