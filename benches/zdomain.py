"""model bench (rows center_khz, bw_narrow_khz, bw_wide_khz, ripple_narrow_db, ripple_wide_db, rejection_db,
notch_khz, max_pole_radius; stretch dr_db; a file named model.py would hide the model package): the z-domain
ladder (model/ladder.py) at the corner and mismatch seed, with its parameters from block runs that this bench
makes at the same corner and seed (benches/blocks.py, through the sign-off header and netlist, the drawn integ
extracted):

    every path's effective capacitance   an ngspice run of the capacitor array (tnet) and of six integ cells
                                          (Ci, Cs of each position, own mismatch draws; Cs holds the cell's
                                          stray coupling from its source to the summing node, printed apart)
    each position's DC gain, residual     its OTA with its own bias copy; the residual of its settling phase
    gain against swing                    the OTA's DC gain against differential output (compression), I6's
                                          curve, scaled to each position's gain at rest
    OTA noise                             .noise of the OTA in its feedback, sampled: a variance per sample

The model reads the ladder's topology (which paths, source, destination, kind, sign) from design/units.json and
nothing else there: every capacitance is the simulation's, so a unit-count slip in the netlist moves the model.

    center_khz, bw_narrow_khz, ripple_narrow_db, notch_khz, rejection_db   narrow range, output I6
    bw_wide_khz, ripple_wide_db                                           wide range
    max_pole_radius                                                       the larger of the two ranges
    dr_db   (stretch) 20 log of the output rms at the 260 kHz input that gives 1% THD at the output (time run
            with the compression curve, 5,000 periods from reset, the last 100 cycles fitted) over the output
            noise rms between the narrow range's -3 dB edges (kT/C of every switched path plus the OTAs' sampled
            noise from .noise): an estimate, as the row says; the breakdown is printed as comments.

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


def block_parameters():
    """The block runs at this corner and seed, printed as comments: (caps, gains, swing curve, OTA noise)."""
    caps, gains, (v_sw, a_sw), detail = blocks.all_blocks()       # one set of runs, side by side
    stray = caps.pop("cd")                                          # printed; held in Cs (blocks.integ_caps)
    noise = {k: r["variance"] for k, r in detail.items()}
    print("# block runs at this corner and seed (ngspice, the sign-off netlist):")
    for k in zl.POSITIONS:
        print(f"# I{k}: Ci {caps['ci'][k] * 1e15:.2f} fF, Cs {caps['cs'][k] * 1e15:.2f} fF "
              f"(holding {stray[k] * 1e15:.2f} fF from its source straight to the summing node), "
              f"A {20 * math.log10(gains[k]['gain']):.2f} dB, residual {gains[k]['residual']:.3e}, "
              f"settles in {gains[k]['settle_ns']:.1f} ns; OTA noise {math.sqrt(noise[k]) * 1e6:.1f} uV rms a sample "
              f"({detail[k]['in_260k'] * 1e9:.2f} nV/rtHz input-referred at 260 kHz)")
    for name, c in caps["path"].items():
        print(f"# {name}: Ceff narrow {c['narrow'] * 1e15:.3f} fF, wide {c['wide'] * 1e15:.3f} fF")
    print(f"# gain against swing: {20 * math.log10(a_sw[0]):.2f} dB at {v_sw[0]:.3f} V to "
          f"{20 * math.log10(a_sw[-1]):.2f} dB at {v_sw[-1]:.3f} V (differential)")
    return caps, gains, (v_sw, a_sw), noise


def small_signal(caps, gains, noise, wide):
    """The ladder at rest: each position's own DC gain and settling residual, the OTAs' noise, kT/C at the
    corner's temperature."""
    small = zl.NonIdeal(gain={k: gains[k]["gain"] for k in zl.POSITIONS},
                        settle={k: gains[k]["residual"] for k in zl.POSITIONS},
                        ota_noise=noise, temp_c=float(os.environ.get("SIGNOFF_TEMP", 27)))
    return zl.from_capacitances(topology(), caps, wide, small)


def main():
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
    compressed = zl.NonIdeal(compression={k: (v_sw, a_sw * gains[k]["gain"] / a_sw[0]) for k in zl.POSITIONS},
                             settle={k: gains[k]["residual"] for k in zl.POSITIONS})
    big = zl.from_capacitances(topo, caps, False, compressed)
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
