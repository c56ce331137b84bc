"""The block simulations' own pieces (benches/blocks.py): parsing of ngspice output, the drive plan of the tnet
paths, the checks on what a deck gives, and the charge measurement on a known capacitance network."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
from run import RunError  # noqa: E402


def test_read_values_parses_and_refuses():
    log = "Note: x\nalpha = 1.5e-13\n beta = -2\nNo. of Data Rows : 1\n"
    assert blocks.read_values(log, ["alpha", "beta"]) == {"alpha": 1.5e-13, "beta": -2.0}
    for bad in ("alpha = \n", "alpha = 1.5e-1x3\n", "alpha = nan\n", "alpha = inf\n", "gamma = 1\n", ""):
        with pytest.raises(RunError):
            blocks.read_values(bad, ["alpha"])


def test_drive_plan_covers_every_tnet_path_on_both_sides():
    design = blocks._design()
    plan = blocks.drive_plan(design)
    items = [(name, side) for entries in plan.values() for name, side, _, _ in entries]
    tnet = [p["name"] for p in design["paths"] if "plain" not in p["units"]]
    assert sorted(items) == sorted((n, s) for n in tnet for s in "pn")
    # c12 (I2 -> I3, direct, +): side p of I3 from side n of I2; input (switched, +) into I1's right plate, in p2
    assert ("c12", "p", "s3p", "s3n") in plan[("p1", "o2n")]
    assert ("input", "p", "r1p", "r1n") in plan[("p2", "inp")]
    # term1z (zero delay) in I1's settling phase, term1f (full delay, crossed) in the other
    assert ("term1z", "p", "r1p", "r1n") in plan[("p1", "o1p")]
    assert ("term1f", "p", "r1p", "r1n") in plan[("p2", "o1n")]


def test_crossing_rule_agrees_with_the_generated_cell():
    # the generated tnet cell says "crossed" in each crossed path's header line
    text = (ROOT / "cells/tnet.spice").read_text()
    said = {m.group(1): bool(m.group(2)) for m in re.finditer(r"(?m)^\* (\w+): .*?(, crossed)?$", text)}
    for p in blocks._design()["paths"]:
        if "plain" not in p["units"]:
            assert blocks.crossed(p) == said[p["name"]], p["name"]


def test_crossed_refuses_an_unknown_kind():
    with pytest.raises(RunError):
        blocks.crossed({"name": "x", "kind": "bridge", "sign": 1})


def _fake_tnet_log(plan, value=lambda name, side: 1e-14, leak=0.0):
    lines = []
    for (ph, src), entries in plan.items():
        for name, side, dest, other in entries:
            for bw in (0, 1):
                lines.append(f"{blocks._cap_tag(ph, bw, src, dest)} = {value(name, side) * (1 + bw)}")
                lines.append(f"{blocks._cap_tag(ph, bw, src, other)} = {leak}")
    return "\n".join(lines) + "\n"


def test_tnet_caps_means_both_sides_and_checks_the_side():
    design = blocks._design()
    plan = blocks.drive_plan(design)
    caps = blocks.tnet_caps(_fake_tnet_log(plan, lambda n, s: 1e-14 if s == "p" else 3e-14), plan, design)
    assert caps["c21"]["narrow"] == pytest.approx(2e-14)
    assert caps["c21"]["wide"] == pytest.approx(4e-14)
    with pytest.raises(RunError):                     # the charge lands on the other side: a crossing slip
        blocks.tnet_caps(_fake_tnet_log(plan, leak=5e-15), plan, design)
    with pytest.raises(RunError):                     # a negative charge
        blocks.tnet_caps(_fake_tnet_log(plan, lambda n, s: -1e-14), plan, design)
    log = _fake_tnet_log(plan)
    with pytest.raises(RunError):                     # a line missing
        blocks.tnet_caps(log.replace(log.split("\n")[0] + "\n", ""), plan, design)


def test_noise_record_integrates_and_refuses(tmp_path):
    f = np.logspace(3, 10, 141)
    out = np.full(f.size, 10e-9)                      # 10 nV/rtHz, flat
    path = tmp_path / "n.txt"
    path.write_text("".join(f"{x:.8e} {o:.6e} {x:.8e} {o / 2:.6e}\n" for x, o in zip(f, out)))
    r = blocks.noise_record(path)
    assert r["variance"] == pytest.approx(1e-16 * (1e10 - 1e3), rel=1e-6)
    assert r["in_5m"] == pytest.approx(5e-9)
    bad = tmp_path / "bad.txt"
    bad.write_text(path.read_text().replace("1.000000e-08", "-1.000000e-08", 1))
    with pytest.raises(RunError):
        blocks.noise_record(bad)
    with pytest.raises(RunError):
        blocks.noise_record(tmp_path / "missing.txt")
    short = tmp_path / "short.txt"
    short.write_text("".join(path.read_text().splitlines(keepends=True)[:50]))
    with pytest.raises(RunError):
        blocks.noise_record(short)


def _swing_log(xs, k, gain):
    lines = [f"vo_{i} = {x * 0.99}" for i, x in enumerate(xs)]
    lines += [f"g{i}_{k} = {gain(abs(x))}" for i, x in enumerate(xs)]
    return "\n".join(lines) + "\n"


def test_swing_result_folds_both_signs_and_needs_a_collapse():
    xs = np.round(np.arange(-1.4, 1.45, 0.1), 6)
    v, g = blocks.swing_result(_swing_log(xs, 6, lambda x: 6000 / (1 + (x / 0.5) ** 8)), xs, 6)
    assert v[0] == 0 and v[-1] == pytest.approx(1.386)
    assert g[0] == pytest.approx(6000) and g[-1] < 600
    with pytest.raises(RunError):                     # no collapse
        blocks.swing_result(_swing_log(xs, 6, lambda x: 6000 - x), xs, 6)


def test_the_measured_periods_are_stretched_and_the_samples_walk_the_levels():
    per = blocks.periods()
    assert len(per) == len(blocks.LEVELS) + 1
    for n, (hi, lo) in enumerate(per):
        assert hi == lo == pytest.approx(blocks.T / 2 * (blocks.STRETCH if n in blocks.MEASURED else 1))
    d = blocks._design()
    walk = np.cumsum([blocks.sample_level(n) for n in range(1, len(blocks.LEVELS) + 1)]) * d["cs_units"] / d["ci_units"]
    assert walk == pytest.approx(blocks.LEVELS)
    assert blocks.NORMAL_DUMP not in blocks.MEASURED


def test_charge_lines_give_a_known_t_network(tmp_path):
    # a T-network of 2, 3 and 5 pF (a to centre, centre to b, centre to ground): Ceff = 2 x 3 / 10 = 0.6 pF from a
    # into b; and a 1 pF plain capacitor from a into d
    deck = tmp_path / "t.sp"
    deck.write_text("\n".join([
        "* known capacitance network", "vh_a a 0 dc 0 ac 0", "vh_b b 0 dc 0 ac 0", "vh_d d 0 dc 0 ac 0",
        "ca a c 2p", "cb c b 3p", "cc c 0 5p", "rc c 0 1g", "cd a d 1p",
        ".control", *blocks.charge_lines(["vh_a"], {"into_b": "vh_b", "into_d": "vh_d"}), ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    v = blocks.read_values(done.stdout, ["into_b", "into_d"])
    assert v["into_b"] == pytest.approx(0.6e-12, rel=0.01)
    assert v["into_d"] == pytest.approx(1e-12, rel=0.01)


def test_a_missing_or_garbled_transient_record_raises(tmp_path):
    with pytest.raises(RunError):
        blocks._read_residual(tmp_path / "missing.txt", 1.8)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0\n1e-9 0.1 1e-9 x\n")
    with pytest.raises(RunError):
        blocks._read_residual(bad, 1.8)
    short = tmp_path / "short.txt"                   # a record that ends before the measured dump
    short.write_text("".join(f"{i * 1e-9:.3e} 0 " * 8 + "\n" for i in range(100)))
    with pytest.raises(RunError):
        blocks._read_residual(short, 1.8)


def _integ_logs(ci=(2.0e-12, 1.0e-15), cs=(0.85e-12, 1.2e-15), cd=(6.0e-15, 0.1e-15), swap_n=False):
    """Logs of the two integ decks for six positions: (own side, other side) charges per volt; swap_n gives side
    n other values, so a side mix-up shows."""
    dump, hold = [], []
    for k in range(1, 7):
        for side, other in (("p", "n"), ("n", "p")):
            f = 1.1 if (swap_n and side == "n") else 1.0
            dump += [f"ci_{k}{side}_{side} = {ci[0] * f:.6e}", f"ci_{k}{side}_{other} = {ci[1]:.6e}",
                     f"cs_{k}{side}_{side} = {cs[0] * f:.6e}", f"cs_{k}{side}_{other} = {cs[1]:.6e}"]
            hold += [f"cd_{k}{side}_{side} = {cd[0]:.6e}", f"cd_{k}{side}_{other} = {cd[1]:.6e}"]
    return "\n".join(dump) + "\n", "\n".join(hold) + "\n"


def test_integ_caps_are_differential_and_keep_the_stray_apart():
    ci, cs, cd = blocks.integ_caps(*_integ_logs())
    assert ci[3] == pytest.approx(2.0e-12 - 1.0e-15, rel=1e-6)          # each side less its cross term
    assert cs[3] == pytest.approx(0.85e-12 - 1.2e-15, rel=1e-6)         # the dump figure, stray held in it
    assert cd[3] == pytest.approx(6.0e-15 - 0.1e-15, rel=1e-6)
    ci, _, _ = blocks.integ_caps(*_integ_logs(swap_n=True))             # unequal sides: their mean
    assert ci[1] == pytest.approx((2.0e-12 + 2.2e-12) / 2 - 1.0e-15, rel=1e-6)
    for bad in (dict(cd=(-1e-15, 0.0)), dict(cd=(0.2e-12, 0.0)), dict(ci=(2.0e-12, 0.5e-12))):
        with pytest.raises(RunError):                                   # a negative or too large stray, a side slip
            blocks.integ_caps(*_integ_logs(**bad))
    dump, hold = _integ_logs()
    with pytest.raises(RunError):
        blocks.integ_caps(dump, hold.replace("cd_4p_p", "cd_4p_x"))     # a missing figure


def test_a_cell_without_stray_coupling_gives_zero():
    _, cs, cd = blocks.integ_caps(*_integ_logs(cd=(-3e-20, 2e-20)))    # the schematic cell: zero within noise
    assert cd[2] == 0.0 and cs[2] == pytest.approx(0.85e-12 - 1.2e-15, rel=1e-6)
    _, _, cd = blocks.integ_caps(*_integ_logs(cd=(0.0, 0.0)))
    assert cd[5] == 0.0
    with pytest.raises(RunError):                                       # a real negative coupling still fails
        blocks.integ_caps(*_integ_logs(cd=(-0.05e-15, 0.0)))
