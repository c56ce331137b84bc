"""bpf260 datasheet: docs/datasheet.md from the hand-written template docs/datasheet.in.md, the project's
configurations and the values files of the sign-off's runs.

    python docs/datasheet.py [--build build] [--template docs/datasheet.in.md] [--out docs/datasheet.md]
                             [--plots docs]

Configurations (from the project's root): signoff/bpf260.toml with the locked limits it includes and
signoff/integ.toml, the drawn integrator's (every row, its limit, corners and bench), and design/*.toml (the
benches run outside CI: tone, overload, psrr). A bench's source follows its configuration: the model bench is
"model", a bench that simulates a drawn cell (layout and parasitics given) "extracted", one with no_corners "ideal
elements", any other "schematic".

Values, under --build (a missing file is written as "not run", never as a blank figure):
    signoff/bpf260/spec/values.csv and table.md            the sign-off run, `signoff run signoff/bpf260.toml`
    signoff/integ/spec/values.csv and table.md             the same of signoff/integ.toml
    signoff/bpf260.sim.BENCH/spec/values.csv and table.md  a run outside CI of a bench that only design/*.toml
    signoff/CONFIG.sim.BENCH/spec/...                        holds (CONFIG that file's name); the newer of the two
values.csv gives every figure (row, where, value, unit); table.md gives the sign-off's state of each row (met,
missed, not measured), read by the row's words. A row that its run's file lacks is "not measured".

Plot inputs (a missing one is written as "not run" and no picture is drawn):
    signoff/bpf260/spec/model/CORNER[_sample_N]/response.csv  header f_hz,narrow_db,wide_db (output I6, dB)
    <the tone run's folder>/spec/tone/CORNER/tone_model.csv   header n,t_s,transistor_v,model_v (one row a period)
A garbled input (header, a number, an order) stops the generator with DatasheetError.

Template keys, replaced where they stand:
    {{runs}}                   the runs and their values files
    {{rows}}                   every row at every corner: value, limit, source, run, state
    {{open}}                   the rows not met, not measured or not run, with their reasons in signoff/pending
    {{plot response}}          the narrow and wide responses over the corners, mismatch spread (model bench)
    {{plot tone}}              the 260 kHz tone from reset, transistors against the model (tone bench)
    {{figure ROW}}             a row's figures at every corner where it runs, with bench, source and run
    {{figure ROW CORNER}}      the same at one corner
"""

import argparse
import csv
import math
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_CONFIG = "signoff/bpf260.toml"            # the filter's sign-off: its rows and the model bench
SIGNOFF_CONFIGS = [SIGNOFF_CONFIG, "signoff/integ.toml"]  # every sign-off run CI makes, in table order
OUTSIDE_CONFIGS = "design/*.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RESPONSE_HEADER = ["f_hz", "narrow_db", "wide_db"]
TONE_HEADER = ["n", "t_s", "transistor_v", "model_v"]
GENERATOR = "docs/datasheet.py"
TEMPLATE = "docs/datasheet.in.md"


class DatasheetError(Exception):
    """An input that the datasheet cannot be built from: garbled, or a template key it does not know."""


# ---- configurations ---------------------------------------------------------------------------------------------

@dataclass
class Config:
    path: str                 # relative to the root
    name: str
    corners: list             # corner names, in order
    specs: list               # [[spec]] tables, in order (included file first)
    benches: dict             # name -> [[bench]] table
    drawn: set                # cells with a layout simulated extracted (layout and parasitics given)
    library: list             # [library] cells, which a plain deck instances
    own: set = frozenset()    # benches this file defines itself, not through an include


def load_config(rel, root=ROOT):
    """A sign-off configuration with its includes: the lists add up, as the sign-off adds them."""
    data = tomllib.loads((root / rel).read_text())
    name = data.get("name", Path(rel).stem)
    corners, specs, benches, drawn, library = [], [], {}, set(), []
    includes = data.get("include", [])
    for rel_inc in [includes] if isinstance(includes, str) else includes:
        inc = load_config(rel_inc, root)
        corners += [c for c in inc.corners if c not in corners]
        specs += [s for s in inc.specs if s not in specs]
        benches.update(inc.benches)
        drawn |= inc.drawn
        library += [c for c in inc.library if c not in library]
    corners += [c["name"] for c in data.get("corner", [])]
    specs += data.get("spec", [])
    for b in data.get("bench", []):
        benches[b["name"]] = b
    drawn |= {c["name"] for c in data.get("cell", []) if c.get("layout") and c.get("parasitics")}
    lib = data.get("library", {})
    library += lib.get("cells", [])
    if lib.get("layout") and lib.get("parasitics"):
        drawn |= set(lib.get("cells", []))
    own = {b["name"] for b in data.get("bench", [])}
    return Config(rel, name, corners, specs, benches, drawn, library, own)


def bench_of(spec):
    """The bench that prints a row's figure: 'settle' of figure 'settle.settle_ns'."""
    return spec["figure"].split(".", 1)[0]


def source_of(bench, cfg):
    """model, extracted, schematic or ideal elements: what the bench simulates."""
    if bench == "model":
        return "model"
    b = cfg.benches.get(bench)
    if b is None:
        return "not built"
    if "no_corners" in b:
        return "ideal elements"
    cells = b.get("cell", cfg.library if "deck" in b else [])
    cells = [cells] if isinstance(cells, str) else cells
    drawn = sorted(set(cells) & cfg.drawn)
    if drawn:
        rest = "; other blocks schematic" if set(cells) - set(drawn) else ""
        return "extracted (" + ", ".join(drawn) + rest + ")"
    return "schematic"


def limit_text(spec, unit=True):
    unit = spec.get("unit", "") if unit else ""
    unit = f" {unit}" if unit else ""
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return f"{lo} to {hi}{unit}"
    if lo is not None:
        return f"at least {lo}{unit}"
    if hi is not None:
        return f"at most {hi}{unit}"
    raise DatasheetError(f"row {spec['name']} has no limit")


# ---- values files -----------------------------------------------------------------------------------------------

@dataclass
class Value:
    row: str
    corner: str
    sample: int               # 0: no mismatch sample
    text: str                 # the value as the run printed it
    number: float
    unit: str


WHERE = re.compile(r"^(\S+)(?: sample (\d+))?$")


def read_values(path):
    """A sign-off values file: header row,where,value,unit,netlist; where is CORNER or 'CORNER sample N'."""
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    if not rows or [h.strip() for h in rows[0]] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    out = []
    for k, r in enumerate(rows[1:], start=2):
        if not r:
            continue
        if len(r) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{k}: {len(r)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, _netlist = (x.strip() for x in r)
        m = WHERE.match(where)
        if not row or not m:
            raise DatasheetError(f"{path}:{k}: row {row!r} where {where!r} not understood")
        try:
            number = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{k}: value {text!r} is not a number") from None
        if not math.isfinite(number):
            raise DatasheetError(f"{path}:{k}: value {text!r} is not finite")
        out.append(Value(row, m.group(1), int(m.group(2) or 0), text, number, unit))
    return out


def read_states(path):
    """The sign-off's table.md beside a values file: the row's words -> (state, worst, where)."""
    lines = [ln for ln in Path(path).read_text().splitlines() if ln.startswith("|")]
    if len(lines) < 2 or [c.strip() for c in split_md(lines[0])][:1] != ["Row"]:
        raise DatasheetError(f"{path}: not a sign-off table")
    head = [c.strip() for c in split_md(lines[0])]
    for key in ("Row", "Worst", "Where", "Status"):
        if key not in head:
            raise DatasheetError(f"{path}: no column {key}")
    out = {}
    for ln in lines[2:]:
        cells = [c.strip() for c in split_md(ln)]
        if len(cells) != len(head):
            raise DatasheetError(f"{path}: a line with {len(cells)} cells, not {len(head)}")
        c = dict(zip(head, cells))
        out[c["Row"].replace("\\|", "|")] = (state_word(c["Status"], path), c["Worst"], c["Where"])
    return out


def split_md(line):
    """Cells of a markdown table line; '\\|' stays inside its cell."""
    return re.split(r"(?<!\\)\|", line.strip())[1:-1]


def state_word(status, path=""):
    """met, missed or not measured, and '(stretch)' where the table says so."""
    s = status.strip()
    for word in ("not measured", "missed", "met"):
        if s.startswith(word):
            return word + (" (stretch)" if "stretch" in s else "")
    raise DatasheetError(f"{path}: status {status!r} not understood")


# ---- runs -------------------------------------------------------------------------------------------------------

@dataclass
class Run:
    label: str                # sign-off run, or the bench's own run outside CI
    command: str
    config: str
    folder: Path              # build/signoff/... (absolute)
    shown: str                # the folder as the datasheet writes it, build/...
    benches: list = field(default_factory=list)
    cfg: Config = None        # the configuration that holds its benches
    values: list = None       # None: no values file (not run)
    states: dict = None
    date: str = ""

    @property
    def ran(self):
        return self.values is not None


MAIN = "main"                   # runs[(MAIN, NAME)]: the sign-off run of configuration NAME


def stamp(path):
    return time.strftime("%Y-%m-%d %H:%M", time.localtime(os.path.getmtime(path)))


def open_run(run):
    vpath = run.folder / "spec" / "values.csv"
    if vpath.is_file():
        run.values = read_values(vpath)
        run.date = stamp(vpath)
        tpath = run.folder / "spec" / "table.md"
        run.states = read_states(tpath) if tpath.is_file() else None
    return run


def make_recipe(bench, root=ROOT):
    """The signoff command of the Makefile's target named after the bench, or None."""
    mk = (root / "Makefile").read_text()
    m = re.search(rf"^{re.escape(bench)}:.*\n((?:\t.*\n?)+)", mk, re.M)
    if not m:
        return None
    lines = [ln.strip() for ln in m.group(1).splitlines() if "signoff " in ln]
    return lines[0] if lines else None


def find_runs(build, configs, outside, root=ROOT):
    """bench -> Run: the sign-off run of each configuration CI signs off (runs[(MAIN, name)] too), and one run
    for each bench that only a configuration outside CI holds."""
    build = Path(build)
    runs = {}
    for cfg in configs:
        main = Run(f"{cfg.name} sign-off run", f"`signoff run {cfg.path}`", cfg.path,
                   build / "signoff" / cfg.name, f"build/signoff/{cfg.name}", benches=sorted(cfg.benches), cfg=cfg)
        runs[(MAIN, cfg.name)] = main
        runs.update({b: main for b in cfg.benches})
    first = configs[0]
    # a bench outside CI may be held by several configurations (one includes another's, at other corners): its
    # run is that of the configuration that defines it itself (or of the sign-off file's name), the newest of the two
    holders = {}
    for oc in outside:
        for b in oc.benches:
            holders.setdefault(b, []).append(oc)
    for b, ocs in holders.items():
        if b in runs:
            continue
        own = [oc for oc in ocs if b in oc.own]
        oc = own[0] if own else ocs[0]
        names = [f"{first.name}.sim.{b}", f"{oc.name}.sim.{b}"]
        there = [n for n in names if (build / "signoff" / n / "spec" / "values.csv").is_file()]
        name = max(there, key=lambda n: os.path.getmtime(build / "signoff" / n / "spec" / "values.csv")) \
            if there else names[0]
        recipe = make_recipe(b, root)
        cmd = f"`make {b}`: `{recipe}`" if recipe else f"`signoff sim {oc.path} {b}`"
        runs[b] = Run(f"{b} run outside CI", cmd, oc.path, build / "signoff" / name, f"build/signoff/{name}",
                      benches=[b], cfg=oc)
    for r in {id(r): r for r in runs.values()}.values():
        open_run(r)
    return runs


# ---- rows -------------------------------------------------------------------------------------------------------

NOT_RUN = "not run"
NOT_MEASURED = "not measured"
OFF = "–"                       # the row does not run at this corner


@dataclass
class Row:
    cfg: Config               # the configuration CI signs it off in
    spec: dict
    bench: str
    source: str
    run: Run                  # the run that judges it
    built: bool               # a configuration holds its bench
    corners: list             # the corners where it runs
    values: list              # Value, of this row, from its run

    @property
    def name(self):
        return self.spec["name"]

    def at(self, corner):
        return [v for v in self.values if v.corner == corner]

    def state(self):
        """The sign-off's state of the row in its run, or why there is none."""
        if not self.run.ran:
            return NOT_RUN
        stretch = " (stretch)" if self.spec.get("stretch") else ""
        if not self.built:
            return f"{NOT_MEASURED}{stretch}: bench {self.bench} not built yet"
        if self.run.states is None:
            return (NOT_MEASURED + stretch) if not self.values else "no state: the run's table.md is missing"
        got = self.run.states.get(self.spec.get("about", ""))
        if got is None:
            return (NOT_MEASURED + stretch) if not self.values else "no state: the row is not in the run's table"
        word, worst, where = got
        if word.startswith("met") or word.startswith("missed"):
            word = f"{word}, worst {worst} at {where}"
        return word


def collect_rows(cfg, runs):
    rows = []
    for spec in cfg.specs:
        bench = bench_of(spec)
        built = bench in runs
        run = runs[bench] if built else runs[(MAIN, cfg.name)]
        vals = [v for v in run.values if v.row == spec["name"]] if run.ran else []
        corners = spec.get("corners", cfg.corners)
        if "samples" in spec and "corners" not in spec:
            corners = ["tt"]
        unknown = {v.corner for v in vals} - set(cfg.corners)
        if unknown:
            raise DatasheetError(f"row {spec['name']}: corner {sorted(unknown)} is not in {cfg.path}")
        rows.append(Row(cfg, spec, bench, source_of(bench, run.cfg), run, built, corners, vals))
    return rows


def cell(row, corner, unit=""):
    """One corner's figure as the table writes it, never blank: the value, or the range over the samples."""
    if corner not in row.corners:
        return OFF
    if not row.run.ran:
        return NOT_RUN
    vs = row.at(corner)
    if not vs:
        return NOT_MEASURED
    if len(vs) == 1 and vs[0].sample == 0:
        return vs[0].text + unit
    lo = min(vs, key=lambda v: v.number)
    hi = max(vs, key=lambda v: v.number)
    return f"{lo.text} to {hi.text}{unit} over {len(vs)} mismatch samples"


def run_words(row):
    if not row.built:
        return f"bench {row.bench} not built yet"
    when = f", values of {row.run.date}" if row.run.ran else ", no values file"
    return f"{row.run.label} ({row.run.config}), bench {row.bench}{when}"


def is_open(row):
    s = row.state()
    return not s.startswith("met")


def md_escape(text):
    return str(text).replace("|", "\\|")


def rows_table(corners, rows):
    head = ["row", "limit"] + corners + ["unit", "source", "run", "state"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in rows:
        state = r.state()
        if state.startswith("missed"):
            state = "**MISSED**" + state[len("missed"):]
        name = r.name + (" (stretch)" if r.spec.get("stretch") else "")
        cells = [f"{name}: {r.spec.get('about', '')}", limit_text(r.spec, unit=False)] + [cell(r, c) for c in corners] \
            + [r.spec.get("unit", "") or "(none)", r.source, run_words(r), state]
        out.append("| " + " | ".join(md_escape(c) for c in cells) + " |")
    return "\n".join(out)


def runs_table(runs):
    out = ["| run | command | benches | values file | date of the values file |", "|---|---|---|---|---|"]
    seen = []
    for r in runs.values():
        if any(r is s for s in seen):
            continue
        seen.append(r)
        vfile = f"{r.shown}/spec/values.csv"
        date = r.date if r.ran else NOT_RUN
        out.append(f"| {r.label} | {r.command} | {', '.join(r.benches)} | {vfile} | {date} |")
    return "\n".join(out)


def read_pending(root=ROOT):
    """signoff/pending: key -> reason."""
    out = {}
    path = root / "signoff" / "pending"
    for ln in path.read_text().splitlines():
        if not ln.strip() or ln.lstrip().startswith("#"):
            continue
        key, _, reason = ln.strip().partition(" ")
        out[key] = reason.strip()
    return out


def open_list(rows, pending):
    out = []
    for r in rows:
        if not is_open(r):
            continue
        reason = pending.get(f"{r.cfg.name}:spec:{r.name}")
        line = f"- **{r.name}**: {r.state()}."
        out.append(line + (f" Open item: {reason}" if reason else ""))
    return "\n".join(out) if out else "Every row is met."


def figure_text(row, corner=None):
    """A row's figures for the prose, with bench, source and run; 'not run' or 'not measured' where none."""
    unit = row.spec.get("unit", "")
    u = f" {unit}" if unit else ""
    tag = f"{row.bench}, {row.source.split(' (')[0]}"
    if corner and corner not in row.corners:
        raise DatasheetError(f"row {row.name} does not run at {corner}")
    if not row.built:
        return f"not measured: bench {row.bench} not built yet"
    if not row.run.ran:
        return f"not run ({tag}; {row.run.label}: no values file)"
    run = f"{row.run.label} of {row.run.date}"
    corners = [corner] if corner else row.corners
    got = [(c, cell(row, c)) for c in corners]
    have = [c for c, t in got if t not in (NOT_MEASURED, NOT_RUN)]
    if not have:
        return f"not measured ({tag}; {run})"
    if len(have) > 1 and all(len(row.at(c)) == 1 for c in have):
        body = " / ".join(cell(row, c) for c in have) + f"{u} at " + " / ".join(have)
    else:
        body = "; ".join(f"{cell(row, c, u)} at {c}" for c in have)
    missing = [c for c, t in got if t in (NOT_MEASURED, NOT_RUN)]
    if missing:
        body += f" (no figure at {', '.join(missing)})"
    return f"{body} ({tag}; {run})"


# ---- plot inputs ------------------------------------------------------------------------------------------------

def read_numeric_csv(path, header):
    with open(path, newline="") as f:
        rows = [r for r in csv.reader(f) if r]
    if not rows or [h.strip() for h in rows[0]] != header:
        raise DatasheetError(f"{path}: header is not {','.join(header)}")
    if len(rows) < 3:
        raise DatasheetError(f"{path}: fewer than two data rows")
    try:
        data = np.array([[float(x) for x in r] for r in rows[1:]])
    except ValueError as e:
        raise DatasheetError(f"{path}: {e}") from None
    if data.shape[1] != len(header):
        raise DatasheetError(f"{path}: rows of {data.shape[1]} fields, not {len(header)}")
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: a value is not finite")
    return data


def read_response(path):
    """response.csv of the model bench: f_hz (strictly rising), narrow_db, wide_db."""
    data = read_numeric_csv(path, RESPONSE_HEADER)
    f = data[:, 0]
    if np.any(np.diff(f) <= 0):
        raise DatasheetError(f"{path}: f_hz does not rise strictly")
    if f[0] <= 0:
        raise DatasheetError(f"{path}: f_hz starts at {f[0]}")
    return f, data[:, 1], data[:, 2]


def read_tone(path):
    """tone_model.csv of the tone bench: n (one a clock period, consecutive), t_s (rising), transistor_v, model_v."""
    try:
        data = read_numeric_csv(path, TONE_HEADER)
    except ValueError as e:
        raise DatasheetError(f"{path}: {e}") from None
    n, t = data[:, 0], data[:, 1]
    if np.any(n != np.round(n)) or np.any(np.diff(n) != 1):
        raise DatasheetError(f"{path}: n is not one a row, consecutive")
    if np.any(np.diff(t) <= 0):
        raise DatasheetError(f"{path}: t_s does not rise strictly")
    return t, data[:, 2], data[:, 3]


RUN_DIR = re.compile(r"^(.+?)(?:_sample_(\d+))?$")


def response_runs(folder, corners):
    """corner -> {'nominal': (f, narrow, wide) or None, 'samples': [...]} from the model bench's run folders."""
    out = {}
    if not folder.is_dir():
        return out
    for d in sorted(p for p in folder.iterdir() if p.is_dir()):
        m = RUN_DIR.match(d.name)
        corner, sample = m.group(1), int(m.group(2) or 0)
        if corner not in corners:
            raise DatasheetError(f"{d}: corner {corner!r} is not one of {corners}")
        csvp = d / "response.csv"
        if not csvp.is_file():
            raise DatasheetError(f"{d}: no response.csv")
        got = out.setdefault(corner, {"nominal": None, "samples": []})
        if sample:
            got["samples"].append(read_response(csvp))
        else:
            got["nominal"] = read_response(csvp)
    return out


def tone_runs(folder, corners):
    """corner -> (t, transistor, model) from the tone bench's run folders; missing corners are left out."""
    out = {}
    for c in corners:
        p = folder / c / "tone_model.csv"
        if p.is_file():
            out[c] = read_tone(p)
    return out


# ---- plots ------------------------------------------------------------------------------------------------------

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
PNG_META = {"Software": None}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_response(runs, corners, png):
    """Narrow and wide responses (left: 200 to 330 kHz; right: the passband), nominal line and sample spread."""
    plt = pyplot()
    fig, axes = plt.subplots(2, 2, figsize=(7.2, 5.4), dpi=90)
    for row, (col, name) in enumerate(((1, "narrow"), (2, "wide"))):
        for c in corners:
            if c not in runs:
                continue
            colour = COLOURS.get(c, None)
            nominal, samples = runs[c]["nominal"], runs[c]["samples"]
            for ax in axes[row]:
                if samples:
                    f = samples[0][0]
                    ys = np.array([np.interp(f, s[0], s[col]) for s in samples])
                    ax.fill_between(f / 1e3, ys.min(0), ys.max(0), color=colour, alpha=0.25, lw=0,
                                    label=f"{c}, {len(samples)} samples" if ax is axes[row][0] else None)
                if nominal is not None:
                    ax.plot(nominal[0] / 1e3, nominal[col], color=colour, lw=0.9,
                            label=c if ax is axes[row][0] else None)
        full, zoom = axes[row]
        full.set_xlim(200, 330)
        full.set_ylim(-90, 5)
        if name == "narrow":  # rejection row: 50 dB from 20 kHz off centre outward
            for xs in ((200, 240), (280, 330)):
                full.plot(xs, (-50, -50), color="grey", ls="--", lw=0.8)
        half = 10 if name == "narrow" else 15
        zoom.set_xlim(260 - half, 260 + half)
        zoom.set_ylim(-6, 2)
        for ax in (full, zoom):
            ax.grid(True, lw=0.3)
            ax.set_ylabel(f"{name}, dB")
            ax.tick_params(labelsize=8)
        full.legend(fontsize=7, loc="lower center")
    for ax in axes[1]:
        ax.set_xlabel("frequency, kHz")
    fig.tight_layout()
    fig.savefig(png, metadata=PNG_META)
    plt.close(fig)


def envelope(t, v, f=260e3):
    """Peak |v| in each whole cycle of the tone: (time of the cycle's last sample, peak); the record's last,
    unfinished cycle is left out."""
    k = np.floor(t * f).astype(int)
    ends = np.flatnonzero(np.diff(k)) + 1                    # first sample of each new cycle
    parts = np.split(np.abs(v), ends)[:-1]
    times = np.split(t, ends)[:-1]
    return np.array([tt[-1] for tt in times]), np.array([p.max() for p in parts])


def plot_tone(runs, corners, png, f=260e3):
    """Per corner: the envelope from reset (peak of each tone cycle, left) and the last 20 cycles (right),
    transistors against the model."""
    plt = pyplot()
    fig, axes = plt.subplots(len(corners), 2, figsize=(7.2, 1.5 * len(corners) + 0.6), dpi=90, squeeze=False)
    for k, c in enumerate(corners):
        env, last = axes[k]
        if c not in runs:
            for ax in (env, last):
                ax.text(0.5, 0.5, f"{c}: not run", ha="center", va="center", transform=ax.transAxes, fontsize=9)
                ax.set_xticks([])
                ax.set_yticks([])
            continue
        t, tr, mo = runs[c]
        colour = COLOURS.get(c, "black")
        for v, style, name in ((tr, "-", "transistors"), (mo, "--", "model")):
            te, pe = envelope(t, v, f)
            env.plot(te * 1e6, pe, color=colour if name == "transistors" else "tab:orange", ls=style, lw=0.9,
                     label=name)
        sel = t >= t[-1] - 20 / f
        last.plot(t[sel] * 1e6, tr[sel], color=colour, lw=0.8, label="transistors")
        last.plot(t[sel] * 1e6, mo[sel], color="tab:orange", lw=0.8, ls="--", label="model")
        for ax in (env, last):
            ax.grid(True, lw=0.3)
            ax.tick_params(labelsize=8)
        env.set_ylabel(f"{c}, V", fontsize=8)
        if k == 0:
            env.legend(fontsize=7, loc="lower right")
            env.set_title("peak of each cycle, from reset", fontsize=9)
            last.set_title("last 20 cycles", fontsize=9)
    for ax in axes[-1]:
        ax.set_xlabel("time, us")
    fig.tight_layout()
    fig.savefig(png, metadata=PNG_META)
    plt.close(fig)


def plot_block(kind, build, runs, cfg, plots, out):
    """The template's {{plot KIND}}: the picture with the command that drew it, or 'not run'."""
    cmd = f"`make datasheet` ({GENERATOR})"
    if kind == "response":
        folder = Path(build) / "signoff" / cfg.name / "spec" / "model"
        got = response_runs(folder, cfg.corners)
        shown = f"build/signoff/{cfg.name}/spec/model/CORNER[_sample_N]/response.csv"
        what = "the model bench's responses"
        draw = plot_response
        run = runs.get("model")
    elif kind == "tone":
        run = runs.get("tone")
        if run is None:
            return "Not run: no configuration holds the tone bench."
        folder = run.folder / "spec" / "tone"
        got = tone_runs(folder, cfg.corners)
        shown = f"{run.shown}/spec/tone/CORNER/tone_model.csv"
        what = "the tone bench's records"
        draw = plot_tone
    else:
        raise DatasheetError(f"template: no plot {kind!r}")
    if not got:
        return f"Not run: {what} ({shown}) are not there."
    png = Path(plots) / f"{kind}.png"
    png.parent.mkdir(parents=True, exist_ok=True)
    draw(got, cfg.corners, png)
    rel = os.path.relpath(png, Path(out).parent)
    missing = [c for c in cfg.corners if c not in got]
    when = f"; values of {run.date}" if run is not None and run.ran else ""
    note = f" Not run at {', '.join(missing)}." if missing else ""
    return f"![{kind}]({rel})\n\nDrawn by {cmd} from {shown}{when}.{note}"


# ---- the template -----------------------------------------------------------------------------------------------

KEY = re.compile(r"\{\{([^{}]*)\}\}")


def render(template, build, out, plots, root=ROOT):
    configs = [load_config(c, root) for c in SIGNOFF_CONFIGS]
    cfg = configs[0]
    outside = [load_config(str(p.relative_to(root)), root) for p in sorted(root.glob(OUTSIDE_CONFIGS))]
    runs = find_runs(build, configs, outside, root)
    rows = [r for c in configs for r in collect_rows(c, runs)]
    corners = list(dict.fromkeys(c for conf in configs for c in conf.corners))
    by_name = {r.name: r for r in rows}
    if len(by_name) != len(rows):
        raise DatasheetError("two configurations hold a row of the same name")
    pending = read_pending(root)

    def fill(m):
        words = m.group(1).split()
        if words == ["runs"]:
            return runs_table(runs)
        if words == ["rows"]:
            return rows_table(corners, rows)
        if words == ["open"]:
            return open_list(rows, pending)
        if len(words) == 2 and words[0] == "plot":
            return plot_block(words[1], build, runs, cfg, plots, out)
        if len(words) in (2, 3) and words[0] == "figure":
            if words[1] not in by_name:
                raise DatasheetError(f"template: no row {words[1]!r}")
            return figure_text(by_name[words[1]], words[2] if len(words) == 3 else None)
        raise DatasheetError(f"template: key {m.group(0)!r} not known")

    body = KEY.sub(fill, template)
    head = (f"*Generated by `make datasheet` ({GENERATOR}) from {TEMPLATE} and the values files listed under "
            f"Runs; edit the template, not this file.*\n\n")
    return head + body


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build", help="the folder holding signoff/ of the runs (default build)")
    ap.add_argument("--template", default=str(ROOT / TEMPLATE))
    ap.add_argument("--out", default=str(ROOT / "docs" / "datasheet.md"))
    ap.add_argument("--plots", default=str(ROOT / "docs"), help="where the PNGs go (default docs)")
    a = ap.parse_args(argv)
    text = render(Path(a.template).read_text(), a.build, a.out, a.plots)
    Path(a.out).write_text(text)
    print(f"{a.out}: written from {a.template} and {a.build}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as e:
        sys.exit(f"datasheet: {e}")
