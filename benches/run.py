"""What the command benches share: their work folder and ngspice runs, one thread each, side by side.

A run that fails (non-zero exit, an error line in the log, a missing data file) raises, so the bench exits
non-zero and its figures are never printed.
"""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|singular matrix|"
                    r"could not find a valid modelname|unable to open")


class RunError(RuntimeError):
    pass


def folder():
    """The bench's work folder: $SIGNOFF_DIR under sign-off, else build/benches/<name>."""
    where = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/benches" / Path(sys.argv[0]).stem)
    where.mkdir(parents=True, exist_ok=True)
    return where


# CPU priority (nice) of the runs that are not the sign-off's longest: the sign-off runs its jobs side by side,
# more ngspice runs than cores, and tone_ideal's two whole-filter runs (about 80 CPU-minutes each) end last; the
# shorter benches' runs yield the cores to them. It changes no figure, only which run waits.
YIELD = 10


def ngspice(deck, nice=0):
    """Run one deck (a Path) in its own folder, at CPU priority nice (0, or YIELD); returns the log text. No
    time limit of its own: the bench's `minutes` in the sign-off configuration bounds the run."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    command = (["nice", "-n", str(nice)] if nice else []) + ["ngspice", "-b", deck.name]
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT, env=env)
    text = log.read_text(errors="replace")
    bad = [m.group(0) for m in ERRORS.finditer(text)]
    source = deck.read_text()
    if (done.returncode != 0 or bad) and OP_FAILED in text and OP_RETRY not in source:
        # ngspice's default stepping (dynamic gmin, true gmin, source stepping, transient op) can miss the
        # starting point of a whole-filter deck in reset (the ladder cut open at ff_cold, mismatch sample 10, under
        # the sign-off's start-up file); the same deck with spice3 gmin stepping then source stepping finds it.
        # Only the operating point's search changes: the transient's solver set is the deck's own.
        retry = deck.with_name(deck.stem + "_op.sp")
        retry.write_text(op_retry_deck(source))
        print(f"# {deck.name}: no operating point with ngspice's default stepping; run again as {retry.name} "
              f"with .options {OP_RETRY}")
        return ngspice(retry, nice)
    if done.returncode != 0 or bad:
        raise RunError(f"ngspice failed on {deck} (exit {done.returncode}): {bad[:2]}; see {log}")
    return text


OP_FAILED = "The operating point could not be simulated successfully"
OP_RETRY = "gminsteps=200"


def op_retry_deck(text):
    """The deck with the operating point searched by spice3 gmin stepping (200 steps) and then source stepping:
    an .options line before its analysis line; nothing else changes."""
    lines = text.split("\n")
    analyses = {".tran", ".op", ".ac", ".dc", ".noise"}
    at = next((i for i, ln in enumerate(lines) if ln.split()[:1] and ln.split()[0].lower() in analyses), None)
    if at is None:
        raise RunError("the deck has no analysis line to search an operating point for")
    return "\n".join(lines[:at] + [f".options {OP_RETRY}"] + lines[at:])


def ngspice_all(decks, nice=0):
    """Run decks side by side, one thread each, as many at once as there are decks (at most the cores)."""
    cores = max(1, min(len(decks), len(os.sched_getaffinity(0))))
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores) as pool:
        return list(pool.map(lambda deck: ngspice(deck, nice), decks))


# ---- identical devices in parallel ---------------------------------------------------------------------------
# An extracted cell lists every finger as its own device (350 MOSFETs and 156 MIM units in the drawn integrator).
# Fingers of one device are in parallel: same model, W, L, gate and body, the same two channel nets (in either
# order), and MIM units of one capacitor share both plates. merge_parallel() makes each such group one instance
# with m = mult = N (m multiplies the instance; mult scales the kit's mismatch as for N fingers), with each
# channel net's junction area and perimeter kept: the same circuit at nominal, at a fraction of the device
# evaluations; under mismatch a merged device draws once where its fingers would have drawn N times.
MOS_MODELS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
MIM_MODELS = re.compile(r"^sky130_fd_pr__cap_mim_m[34]_\d$")
JUNCTION = ("ad", "as", "pd", "ps")


def _device(tokens):
    """(kind, nodes, model, params) of an X line's tokens, or None for anything else."""
    for i, tok in enumerate(tokens[1:], 1):
        if "=" in tok:
            return None
        if MOS_MODELS.match(tok) and i == 5:
            kind = "mos"
        elif MIM_MODELS.match(tok) and i == 3:
            kind = "mim"
        else:
            continue
        params = dict(t.split("=", 1) for t in tokens[i + 1:] if "=" in t)
        if len(params) != len(tokens) - i - 1:
            return None
        return kind, tokens[1:i], tok, params
    return None


def merge_parallel(text):
    """The netlist text with identical parallel devices merged (see above); everything else is kept as it is.
    Returns (text, devices before, devices after)."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    groups, order, out = {}, [], []
    before = 0
    for line in lines:
        tokens = line.split()
        dev = _device(tokens) if tokens and tokens[0][0] in "xX" else None
        if dev is not None and any(k in dev[3] for k in ("m", "mult")):
            before += 1
            out.append(line)
            continue
        if dev is None:
            if line.lower().startswith(".ends"):   # flush the subcircuit's groups before its end
                out += [_merged(groups[key]) for key in order]
                groups, order = {}, []
            out.append(line)
            continue
        before += 1
        kind, nodes, model, params = dev
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION))
        if kind == "mos":
            d, g, s_, b = nodes
            key = (kind, model, g, b, tuple(sorted((d, s_))), rest)
        else:
            key = (kind, model, tuple(nodes), rest)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((tokens[0], nodes, model, params))
    out += [_merged(groups[key]) for key in order]
    merged = "\n".join(out)
    after = sum(1 for ln in out if ln.split() and ln.split()[0][0] in "xX" and _device(ln.split()))
    return merged, before, after


def _merged(group):
    name, nodes, model, params = group[0]
    n = len(group)
    if n == 1:
        return " ".join([name, *nodes, model] + [f"{k}={v}" for k, v in params.items()])
    keep = {k: v for k, v in params.items() if k not in JUNCTION}
    if len(nodes) == 4 and all(k in params for k in JUNCTION):
        d, s_ = nodes[0], nodes[2]
        area = {d: 0.0, s_: 0.0}
        perim = {d: 0.0, s_: 0.0}
        for _, (dd, _g, ss, _b), _, p in group:      # each finger's drain and source junctions, by net
            area[dd] += float(p["ad"]); perim[dd] += float(p["pd"])
            area[ss] += float(p["as"]); perim[ss] += float(p["ps"])
        if d == s_:
            half = {"ad": area[d] / 2 / n, "as": area[d] / 2 / n, "pd": perim[d] / 2 / n, "ps": perim[d] / 2 / n}
        else:
            half = {"ad": area[d] / n, "as": area[s_] / n, "pd": perim[d] / n, "ps": perim[s_] / n}
        keep.update({k: f"{v:.6g}" for k, v in half.items()})
    return " ".join([name, *nodes, model] + [f"{k}={v}" for k, v in keep.items()] + [f"m={n}", f"mult={n}"])


def signoff_netlist():
    """The sign-off netlist's path for the bench's own decks: as given, or, where it holds parallel fingers,
    a merged copy (merge_parallel) in the bench's folder; the counts are printed as a comment."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if not given:
        raise RunError("SIGNOFF_NETLIST not set: run this bench through signoff")
    text, before, after = merge_parallel(Path(given).read_text())
    if after == before:
        return given
    merged = folder() / "netlist_merged.spice"
    merged.write_text(text + "\n")
    print(f"# sign-off netlist: {before} kit devices, {after} after merging parallel fingers ({merged.name})")
    return str(merged)


PARENTS = ("tnet", "integ", "bpf260")  # the levels above the leaf cells, which the sign-off netlist leaves out


def header():
    """The sign-off header (models, .temp, .param vdd, mismatch seed), the leaf cells' netlist (merged, see
    signoff_netlist), and the levels above them from cells/ that the netlist does not define (an extracted integ
    comes with it), as include lines; both sign-off files are required."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise RunError(f"{' and '.join(missing)} not set: run this bench through signoff")
    netlist = signoff_netlist()
    text = Path(netlist).read_text()
    parents = [name for name in PARENTS if not re.search(rf"(?im)^\.subckt\s+{name}\s", text)]
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}",
            *(f".include {ROOT / 'cells' / name}.spice" for name in parents)]
