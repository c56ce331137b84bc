"""The clocked charge-transfer fit (benches/transfer.py): the pattern, each kind's regressor, the fit on outputs
made from known coefficients, and what it must refuse."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import transfer  # noqa: E402
from run import RunError  # noqa: E402


@pytest.fixture(scope="module")
def paths():
    return json.loads((ROOT / "design/units.json").read_text())["paths"]


def outputs(paths, x, g, leak=None, offset=None):
    """y_k[n], n = -1 .. MEASURED - 1, from the model's equation with coefficients g (the docstring's form)."""
    y = {}
    for k in range(1, 7):
        yk = [0.0]
        for n in range(transfer.MEASURED):
            step = sum(g[p["name"]] * transfer.regressor(p, x)[n] for p in paths if p["dest"] == k)
            step += (leak or {}).get(k, 0.0) * yk[-1] + (offset or {}).get(k, 0.0)
            yk.append(yk[-1] + step)
        y[k] = np.array(yk)
    return y


def known(paths):
    """Coefficients near the ladder's, unequal: 0.4 to 0.5 for Cs, others 0.01 to 0.2, with the topology's signs."""
    rng = np.random.default_rng(1)
    return {p["name"]: p["sign"] * (rng.uniform(0.4, 0.5) if p["name"].startswith("cs") else rng.uniform(0.01, 0.2))
            for p in paths}


def test_pattern_is_pairs_of_both_signs_and_fixed():
    x = transfer.pattern()
    assert set(x) == set(transfer.SOURCES)
    for v in x.values():
        assert v.size == transfer.MEASURED and set(np.round(v / transfer.AMP, 12)) == {-1.0, 1.0}
        assert np.all(v[0::2] == -v[1::2])                            # each pair is + and -
        assert np.max(np.abs(np.cumsum(v))) <= transfer.AMP + 1e-12   # so the sum stays within one step
    assert all(np.array_equal(x[s], transfer.pattern()[s]) for s in x)
    m = np.array([x[s][0::2] for s in transfer.SOURCES] + [np.ones(transfer.MEASURED // 2)])
    assert np.allclose(m @ m.T / transfer.AMP ** 2, np.diag([transfer.MEASURED // 2] * 7 + [transfer.MEASURED // 2 * transfer.AMP ** -2]))
    with pytest.raises(RunError):
        transfer.pattern(12)                                          # no Hadamard matrix of order 6
    with pytest.raises(RunError):
        transfer.pattern(8)                                           # 3 orthogonal rows for 7 sources


def test_each_kind_takes_its_value(paths):
    x = {s: np.arange(1.0, transfer.MEASURED + 1) * (i + 1) for i, s in enumerate(transfer.SOURCES)}
    by = {p["name"]: p for p in paths}
    x2 = x["2"]
    # cs1: I1 (p1) samples I2 (p2) at the end of p2 before: the period before
    assert np.array_equal(transfer.regressor(by["cs1"], x), np.concatenate([[0], x2[:-1]]))
    # cs2: I2 (p2) samples I1 (p1) at the end of p1 of the same period
    assert np.array_equal(transfer.regressor(by["cs2"], x), x["1"])
    # term1z: zero delay, the value in I1's phase; term1f: full delay, the period before
    assert np.array_equal(transfer.regressor(by["term1z"], x), x["1"])
    assert np.array_equal(transfer.regressor(by["term1f"], x), np.concatenate([[0], x["1"][:-1]]))
    # input: sampled at the end of p2, dumped in the next p1
    assert np.array_equal(transfer.regressor(by["input"], x), np.concatenate([[0], x["in"][:-1]]))
    # c21 (direct from I4): the change over the period
    assert np.allclose(transfer.regressor(by["c21"], x), np.diff(np.concatenate([[0], x["4"]])))
    with pytest.raises(RunError):
        transfer.regressor({**by["c21"], "kind": "lossy"}, x)


def test_the_fit_returns_known_coefficients(paths):
    x = transfer.pattern()
    g = known(paths)
    leak = {k: -2e-4 * k for k in range(1, 7)}
    offset = {k: 1e-4 * (-1) ** k for k in range(1, 7)}
    r = transfer.fit(paths, x, outputs(paths, x, g, leak, offset))
    for name, v in g.items():
        assert r["g"][name] == pytest.approx(v, abs=1e-9)
    for k in range(1, 7):
        assert r["leak"][k] == pytest.approx(leak[k], abs=1e-9)
        assert r["offset"][k] == pytest.approx(offset[k], abs=1e-10)
        assert r["fit_rms"][k] < 1e-9
    # the same with the paths in another order
    r2 = transfer.fit(list(reversed(paths)), x, outputs(paths, x, g, leak, offset))
    assert r2["g"] == pytest.approx(r["g"], abs=1e-12)


def test_a_path_the_fit_does_not_know_or_garbled_samples_fail(paths):
    x = transfer.pattern()
    g = known(paths)
    y = outputs(paths, x, g)
    with pytest.raises(RunError, match="I1"):                          # the deck has a path (term1f) the table lacks
        transfer.fit([p for p in paths if p["name"] != "term1f"], x, y)
    bad = dict(y)
    bad[3] = y[3].copy()
    bad[3][10] = np.nan
    with pytest.raises(RunError, match="I3"):
        transfer.fit(paths, x, bad)
    with pytest.raises(RunError, match="I4"):
        transfer.fit(paths, x, {**y, 4: y[4][:-1]})
    # a source that never moves leaves its paths inseparable
    still = {**x, "in": np.zeros(transfer.MEASURED)}
    with pytest.raises(RunError, match="separable"):
        transfer.fit(paths, still, outputs(paths, still, g))


def test_model_terms_give_back_the_gain_and_coefficients(paths):
    """Outputs made by the model's own step with known g and A: model_terms returns both; a growing charge fails."""
    rows = paths
    g = known(paths)
    gain = {k: 2000.0 * k for k in range(1, 7)}
    fitted, leak = {}, {}
    for k in range(1, 7):
        into = [r for r in rows if r["dest"] == k]
        alpha = 1 + sum(abs(g[r["name"]]) for r in into)
        beta = 1 + sum(abs(g[r["name"]]) for r in into if r["kind"] == "direct")
        for r in into:
            fitted[r["name"]] = g[r["name"]] / (1 + alpha / gain[k])
        leak[k] = (beta - alpha) / gain[k] / (1 + alpha / gain[k])
    # alpha from g' differs from alpha from g by about |g| alpha / A: under 1e-6 of g here
    got_g, got_a = transfer.model_terms({"g": fitted, "leak": leak}, rows)
    for name in g:
        assert got_g[name] == pytest.approx(g[name], rel=2e-6)
    for k in range(1, 7):
        assert got_a[k] == pytest.approx(gain[k], rel=2e-3)
    assert got_a[2] != pytest.approx(got_a[1], rel=0.1)                 # each position its own
    with pytest.raises(RunError, match="I5"):
        transfer.model_terms({"g": fitted, "leak": {**leak, 5: 1e-4}}, rows)
