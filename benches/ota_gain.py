"""ota_gain bench (row ota_gain_db; the design review, R9): the differential DC gain of the OTA at each of the six
integrator positions, with its own bias copy (vbnK, vbpK, vbcmK of the bias cell), its integ cell and its place's
ladder load (benches/positions.py), narrow range, at the operating point of its settling phase. The wide range's
loads give the same DC gain: 76.564 dB worst in both at tt, every position within 0.001 dB (ota_gain, extracted,
sign-off run of 2026-12-24, both ranges), as a DC gain must whatever the capacitive load; the bench runs the
narrow range only (loop and settle take both ranges, design review D6).

The circuit and the operating point are the loop bench's (benches/loop.py): a clocked transient from reset until
settled, then the switches frozen in each phase with bench-only DC paths that hold the transient's state (checked
within loop.OP_TOL_V). In the phase in which position k settles, a differential AC voltage is injected in series
with its OTA's inputs (the loop bench's break), and the gain is |v(outp) - v(outn)| / |v(inp) - v(inn)| at the
OTA's own pins at 1 Hz, far below the output pole (about 10 kHz): the DC gain with the OTA loaded as in the filter.
The DC paths copy the outputs through controlled sources and draw no current from them.

Prints gain_db (the worst, smallest, of the six positions: measure.worst), gain_iK_db for each position, and as
a comment which position gave the worst. Any failed run, measurement or check exits non-zero.
"""

from run import YIELD, folder, ngspice_all
import loop
import positions
from model import measure

F_DC = 1.0   # Hz
RANGES = (0,)                                                    # narrow: see above
CASES = tuple(case for case in loop.CASES if case[1] in RANGES)


def gain_control(k):
    """Control lines: position k's OTA differential gain at F_DC, echoed as gain_iK."""
    return (loop.injection(k, "vd", True) +
            [f"ac lin 1 {F_DC:g} {F_DC:g}",
             f"let gain_i{k} = db((v(o{k}p) - v(o{k}n))/(v(g{k}p) - v(g{k}n)))",
             f'echo "gain_i{k} = $&gain_i{k}"'] +
            loop.injection(k, "vd", False) + ["destroy all"])


def main():
    work = folder()
    header, netlist, text, vdd = loop.signoff_files()
    states = loop.settled_states(work, text, header, netlist, vdd, CASES)
    runs = [(g, bw, ph, [k for k in loop.GROUPS[g] if positions.loads(k, bw)["settle_phase"] == ph])
            for g, bw in CASES for ph in loop.PHASES]
    runs = [run for run in runs if run[3]]
    decks = []
    for g, bw, ph, ks in runs:
        control = [line for k in ks for line in gain_control(k)]
        deck = work / f"ota_gain_{g + 1}{loop.tag(bw)}_{ph}.sp"
        deck.write_text(loop.ac_deck(text, header, netlist, loop.GROUPS[g], ph, states[(g, bw)], control, bw))
        decks.append(deck)
    logs = ngspice_all(decks, nice=YIELD)
    gains = {}
    for (g, bw, ph, ks), log in zip(runs, logs):
        err = loop.check_op(log, ph, states[(g, bw)])
        print(f"# positions {loop.GROUPS[g]}, {loop.RANGE_NAMES[bw]}, {ph}: frozen operating point within "
              f"{err * 1e3:.3f} mV of the transient's state")
        v = loop.read_values(log, [f"gain_i{k}" for k in ks])
        for k in ks:
            gains[f"gain_i{k}{loop.tag(bw)}_db"] = v[f"gain_i{k}"]
    want = sorted(f"gain_i{k}{loop.tag(bw)}_db" for k in positions.POSITIONS for bw in RANGES)
    if sorted(gains) != want:
        raise loop.RunError(f"positions measured: {sorted(gains)}")
    name, worst = measure.worst(gains, "min")
    print(f"gain_db = {worst:.3f}")
    for key in sorted(gains):
        print(f"{key} = {gains[key]:.3f}")
    print(f"# worst position: I{name[6]}, {'wide' if '_wide' in name else 'narrow'} range")


if __name__ == "__main__":
    main()
