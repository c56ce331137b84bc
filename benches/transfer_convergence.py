"""transfer_convergence bench: the clocked coefficients' solver study, outside CI (design/convergence.toml).

The cut ladder's run of benches/transfer.py in the narrow range, twice side by side: as the model bench makes it
(the whole-filter solver set, RESET periods of reset) and as a reference with reltol 1e-4 and 40 periods of
reset (the whole-filter decks' reset). Both are fitted as the model bench fits them; the bench prints the largest
distance of a coefficient and of a leak from the reference, with the path or position where it lies, and each
run's ngspice seconds a period. At about 27 deg of the tone's phase for each 0.001 of a resonator's Cs/Ci
(design notes, the model's coefficients), a coefficient within 5e-5 moves the tone's phase by under 1.5 deg.

    coef_err        the largest |g' - g'_ref| over the paths (its path in a comment)
    leak_err        the largest |leak - leak_ref| over the positions (its position in a comment)
    set_s_per_period, ref_s_per_period
"""

import json

from run import ROOT, folder, ngspice_all
import blocks
import transfer
from filter import SOLVER
from model import measure
import convergence

REFERENCE = ("reltol=1e-4 " + SOLVER, 40)


def main():
    work = folder()
    includes, text = blocks._sources()
    paths = json.loads((ROOT / "design/units.json").read_text())["paths"]
    x = transfer.pattern()
    runs = {"set": (SOLVER, transfer.RESET), "ref": REFERENCE}
    decks = []
    for name, (options, reset) in runs.items():
        data = work / f"{name}.txt"
        data.unlink(missing_ok=True)
        deck = work / f"{name}.sp"
        deck.write_text(transfer.deck(includes, text, 0, x, data.name, options=options, reset=reset))
        decks.append(deck)
    logs = ngspice_all(decks)
    fits = {name: transfer.read(work / f"{name}.txt", paths, reset) for name, (_, reset) in runs.items()}
    coef = {n: abs(fits["set"]["g"][n] - fits["ref"]["g"][n]) for n in fits["ref"]["g"]}
    leak = {k: abs(fits["set"]["leak"][k] - fits["ref"]["leak"][k]) for k in fits["ref"]["leak"]}
    worst_path, coef_err = measure.worst(coef, "max")
    worst_pos, leak_err = measure.worst(leak, "max")
    for n in fits["ref"]["g"]:
        print(f"# {n:7s} set {fits['set']['g'][n]:+.6f}  reference {fits['ref']['g'][n]:+.6f}")
    for k in fits["ref"]["leak"]:
        print(f"# I{k} leak: set {fits['set']['leak'][k]:+.3e}  reference {fits['ref']['leak'][k]:+.3e}")
    print(f"# the largest coefficient error on {worst_path}, the largest leak error at I{worst_pos}")
    print(f"coef_err = {coef_err:.3e}")
    print(f"leak_err = {leak_err:.3e}")
    periods = {name: reset + transfer.LEAD + transfer.MEASURED + 1 for name, (_, reset) in runs.items()}
    for name, log in zip(runs, logs):
        print(f"{name}_s_per_period = {convergence.rusage(log)['seconds'] / periods[name]:.3f}")


if __name__ == "__main__":
    main()
