"""Tests of the z-domain ladder model: the ideal ladder gives the design's figures; each non-ideality against a
closed form on one integrator (finite gain and Cp, settling residual, kT/C, OTA noise); compression on the whole
ladder; the time run against the linear state equations; missing or garbled parameters raise."""

import json
import math

import numpy as np
import pytest

from model import ladder as zm
from model import measure

ROOT = zm.__file__.rsplit("/model/", 1)[0]
KT = zm.BOLTZMANN * 300.15


@pytest.fixture(scope="module")
def data():
    with open(f"{ROOT}/design/units.json") as fh:
        return json.load(fh)


def one_integrator(g_damp, ci=2e-12, **nonideal):
    """I6 alone with a switched path from its own held output (a damping capacitor), Ci = 2 pF."""
    return zm.Ladder([zm.Branch("term3f", 6, 6, "switched", g_damp)], {k: ci for k in zm.POSITIONS},
                     zm.NonIdeal(**nonideal))


def input_integrator(g, **nonideal):
    """I1 with the input sampled onto it (g) and nothing else: y[n] = y[n-1] + g u[n] when ideal."""
    return zm.Ladder([zm.Branch("input", 1, "in", "switched", g)], {k: 2e-12 for k in zm.POSITIONS},
                     zm.NonIdeal(**nonideal))


# ---- the ideal ladder ---------------------------------------------------------------------------------------
@pytest.mark.parametrize("wide", [False, True])
def test_ideal_model_gives_the_design_figures(data, wide):
    f = np.linspace(200e3, 330e3, 26001)
    db = 20 * np.log10(np.abs(zm.response(zm.from_units(data, wide), f)[zm.OUTPUT - 1]))
    assert measure.centre_frequency_khz(f, db) == pytest.approx(259.9, abs=0.05)
    assert measure.bandwidth_khz(f, db) == pytest.approx(12.9 if wide else 6.45, abs=0.01)
    assert measure.notch_frequency(f, db, (268e3, 320e3)) / 1e3 == pytest.approx(298.9 if wide else 278.8, abs=0.1)
    assert zm.pole_radius(zm.from_units(data, wide)) < 1


def test_paths_list_is_the_ideal_ladder(data):
    f = np.linspace(250e3, 270e3, 51)
    a = zm.response(zm.paths_from_units(data, False), f)
    b = zm.response(zm.from_units(data, False), f)
    assert np.allclose(a, b, rtol=1e-12, atol=1e-15)


def test_measured_capacitances_move_the_model(data):
    """Capacitances of exactly the unit counts give the unit ladder; 1% more on one coupling moves it."""
    u = zm.unit_farad()
    caps = {"path": {r["name"]: {"narrow": zm.effective(r["units"]) * u, "wide": zm.effective(r["units"], True) * u}
                     for r in data["paths"] if not r["name"].startswith("cs")},
            "ci": {k: 37 * u for k in zm.POSITIONS}, "cs": {str(k): 15 * u for k in zm.POSITIONS}}
    f = np.linspace(250e3, 270e3, 51)
    for wide in (False, True):
        a = zm.response(zm.from_capacitances(data["paths"], caps, wide), f)
        assert np.allclose(a, zm.response(zm.from_units(data, wide), f), rtol=1e-12, atol=1e-15)
    caps["path"]["c12"]["narrow"] *= 1.01
    moved = zm.response(zm.from_capacitances(data, caps), f)
    assert not np.allclose(moved, zm.response(zm.from_units(data), f), rtol=1e-4)


def test_t_network_shunt_and_ceff():
    u = {"a": 2, "b": 3, "c": 5}
    assert zm.tee(u) == pytest.approx((6 / 10, 15 / 10))              # Ceff = ab/(a+b+c), shunt = bc/(a+b+c)
    unit = zm.unit_farad()
    assert zm.tee(u, bottom_f=0.1 * unit)[1] == pytest.approx(1.5 + 0.3)  # b's three bottom plates on the node
    # the shunt only counts where the node moves: ideal gain gives the same response with or without it
    paths = [zm.Branch("input", 1, "in", "switched", 0.1, shunt=0.5)]
    assert zm.response(paths, [1e3]) == pytest.approx(zm.response([zm.Branch("input", 1, "in", "switched", 0.1)], [1e3]))


# ---- finite gain and Cp against the closed form of one integrator -------------------------------------------
def closed_form(g, a, cp_ratio, f):
    """y[n] (1 + alpha/A) = y[n-1] (1 + beta/A) + g u[n]: alpha = 1 + Cp/Ci + g, beta = 1 + Cp/Ci."""
    alpha, beta = 1 + cp_ratio + g, 1 + cp_ratio
    z = np.exp(2j * np.pi * np.asarray(f) * zm.T)
    return (g / (1 + alpha / a)) / (1 - (1 + beta / a) / (1 + alpha / a) / z)


@pytest.mark.parametrize("a", [100.0, 200.0, 3000.0])
def test_finite_gain_integrator_against_closed_form(a):
    g, f = 0.4, np.array([10.0, 1e3, 260e3])
    lad = input_integrator(g, gain={1: a}, cp={"I1": 0.5e-12})
    h = zm.response(lad, f)[0]
    assert h == pytest.approx(closed_form(g, a, 0.25, f), rel=1e-12)
    pole = zm.state_matrices(lad)[0][0, 0]                          # I1's pole (the others are idle)
    assert pole == pytest.approx((1 + 1.25 / a) / (1 + 1.65 / a), rel=1e-12)
    assert abs(h[0]) == pytest.approx(a, rel=0.05)                  # near DC the lossy integrator's gain is A
    # a factor of 2 in A shows: half the gain near DC
    half = zm.response(input_integrator(g, gain={1: a / 2}, cp={"I1": 0.5e-12}), f)[0]
    assert abs(half[0] / h[0]) == pytest.approx(0.5, rel=0.05)
    assert half == pytest.approx(closed_form(g, a / 2, 0.25, f), rel=1e-12)


def test_ideal_integrator_is_the_lossless_one():
    f = np.array([1e3, 260e3])
    z = np.exp(2j * np.pi * f * zm.T)
    assert zm.response(input_integrator(0.4), f)[0] == pytest.approx(0.4 / (1 - 1 / z), rel=1e-12)
    assert zm.state_matrices(input_integrator(0.4))[0][0, 0] == 1.0


# ---- settling residual --------------------------------------------------------------------------------------
def test_settling_residual_falls_short_of_the_target():
    """A step of 1 on I1 (target g = 0.4 from 0): the output ends eps of the step short, not beyond."""
    eps = 0.01
    y = zm.run(input_integrator(0.4, settle={1: eps}), [1.0, 0.0, 0.0])[0]
    assert y[0] == pytest.approx(0.4 * (1 - eps), rel=1e-12)     # y = target + eps (y_prev - target), short
    assert y[0] < 0.4
    assert y[1] == y[0]                                             # the charge not moved is lost: a gain error
    ideal = zm.run(input_integrator(0.4), [1.0])[0]
    assert ideal[0] == pytest.approx(0.4, rel=1e-12)


def test_run_is_the_linear_state_equation(data):
    """Finite gain, Cp and settling residuals on the whole ladder: the time run equals the state equations."""
    ni = zm.NonIdeal(gain={k: 1000 * k for k in zm.POSITIONS}, cp={k: 0.2e-12 for k in zm.POSITIONS},
                     settle={3: 0.01, 6: 0.002})
    lad = zm.from_units(data, False, centre_f=1.5e-15, fringe_f=3.2e-15, bottom_f=1e-15, nonideal=ni)
    rng = np.random.default_rng(1)
    u = rng.standard_normal(300)
    phi, gamma, _ = zm.state_matrices(lad)
    s, ref = np.zeros(6), []
    for un in u:
        s = phi @ s + gamma * un
        ref.append(s)
    assert np.allclose(zm.run(lad, u), np.array(ref).T, rtol=1e-9, atol=1e-12)


# ---- noise --------------------------------------------------------------------------------------------------
def test_one_sampled_capacitor_gives_kt_over_c():
    """C = Ci switched from I6 to itself (g = -1): y[n] is the noise charge alone, 2 phases x 2 sides of kT/C.
    The band starts at 0.5 Hz (the idle positions are integrators with a pole at z = 1)."""
    lad = one_integrator(g_damp=-1.0)
    total, parts = zm.noise_rms(lad, 0.5, zm.FCLK / 2, points=20001)
    assert total ** 2 == pytest.approx(4 * KT / 2e-12, rel=1e-6)
    assert set(parts) == {"ktc term3f"}
    half = one_integrator(g_damp=-1.0, ci=4e-12)                  # twice C: half the variance
    assert zm.noise_rms(half, 0.5, zm.FCLK / 2, points=20001)[0] ** 2 == pytest.approx(2 * KT / 2e-12, rel=1e-6)


def test_ota_noise_enters_as_the_node_charge():
    """Node at e: alpha e[n] - beta e[n-1] with alpha = 2 (Ci and the damping C), beta = 1: variance 5 sigma^2."""
    var = 1e-8
    lad = one_integrator(g_damp=-1.0, ota_noise={6: var})
    _, parts = zm.noise_rms(lad, 0.5, zm.FCLK / 2, points=20001)
    assert parts["ota I6"] ** 2 == pytest.approx(5 * var, rel=1e-6)


def test_noise_of_the_ladder_falls_in_its_passband(data):
    lad = zm.from_units(data, False, fringe_f=3.2e-15, nonideal=zm.NonIdeal(ota_noise={k: 1e-9 for k in zm.POSITIONS}))
    lo, hi = zm.passband(lad)
    total, parts = zm.noise_rms(lad, lo, hi)
    assert total == pytest.approx(math.sqrt(sum(v * v for v in parts.values())))
    assert len([p for p in parts if p.startswith("ktc")]) == 11   # 6 Cs, input, 4 terminations (switched paths)
    density, _ = zm.noise_density(lad, [260e3, 400e3])
    assert density[0] > 100 * density[1]                           # shaped by the ladder


# ---- compression --------------------------------------------------------------------------------------------
def test_compression_lowers_a_large_tone_and_not_a_small_one(data):
    curve = ([0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 2.0], [1e4, 1e4, 3e3, 300, 60, 30, 10])
    comp = zm.from_units(data, False, nonideal=zm.NonIdeal(compression={k: curve for k in zm.POSITIONS}))
    flat = zm.from_units(data, False, nonideal=zm.NonIdeal(gain={k: 1e4 for k in zm.POSITIONS}))
    n = np.arange(4000)
    tone = np.sin(2 * np.pi * 260e3 * n * zm.T)
    window = np.exp(-2j * np.pi * 260e3 * np.arange(1000) * zm.T)  # 65 whole cycles

    def amplitude(lad, a):
        return abs(np.sum(zm.run(lad, a * tone)[zm.OUTPUT - 1, -1000:] * window)) * 2 / 1000

    small, large = 0.005, 0.5
    assert amplitude(comp, small) == pytest.approx(amplitude(flat, small), rel=1e-9)
    drop_db = 20 * math.log10(amplitude(comp, large) / amplitude(flat, large))
    assert drop_db < -0.2
    # the frequency response takes the gain at 0
    assert zm.response(comp, [260e3]) == pytest.approx(zm.response(flat, [260e3]), rel=1e-12)


# ---- missing or garbled parameters --------------------------------------------------------------------------
def test_missing_or_garbled_parameters_raise(data):
    u = zm.unit_farad()
    caps = {"path": {r["name"]: {"narrow": 1e-15, "wide": 2e-15} for r in data["paths"] if not r["name"].startswith("cs")},
            "ci": {k: 37 * u for k in zm.POSITIONS}, "cs": {k: 15 * u for k in zm.POSITIONS}}
    zm.from_capacitances(data, caps)                                 # complete: builds
    gone = json.loads(json.dumps(caps))
    del gone["path"]["c21"]
    with pytest.raises(ValueError, match="c21"):
        zm.from_capacitances(data, gone)                             # a path without a capacitance
    bad = json.loads(json.dumps(caps))
    bad["path"]["zx13"]["narrow"] = -1e-15
    with pytest.raises(ValueError, match="zx13"):
        zm.from_capacitances(data, bad)                              # a negative capacitance
    bad = json.loads(json.dumps(caps))
    bad["ci"]["3"] = float("nan")
    with pytest.raises(ValueError):
        zm.from_capacitances(data, bad)
    bad = json.loads(json.dumps(caps))
    del bad["cs"]["5"]
    with pytest.raises(ValueError, match="cs5"):
        zm.from_capacitances(data, bad)
    with pytest.raises(ValueError, match="not in the topology"):
        zm.from_capacitances(data, {**caps, "path": {**caps["path"], "c99": {"narrow": 1e-15}}})
    with pytest.raises(ValueError, match="wide"):
        zm.from_capacitances(data, {**caps, "path": {k: {"narrow": 1e-15} for k in caps["path"]}}, wide=True)
    with pytest.raises(ValueError):
        zm.NonIdeal(compression={1: ([0.0], [1e4])})                 # a curve with one point
    with pytest.raises(ValueError):
        zm.NonIdeal(compression={1: ([0.0, 0.5, 0.4], [1e4, 1e3, 1e2])})  # voltages not rising
    with pytest.raises(ValueError):
        zm.NonIdeal(compression={1: ([0.0, 0.5], [1e4, 0.0])})       # a gain of 0
    with pytest.raises(ValueError):
        zm.NonIdeal(gain={7: 1e4})                                   # no position 7
    with pytest.raises(ValueError):
        zm.NonIdeal(gain={1: -1e4})
    with pytest.raises(ValueError):
        zm.NonIdeal(settle={1: 1.0})                                 # a residual of the whole step
    with pytest.raises(ValueError):
        zm.NonIdeal(settle={1: -1.0})                                # an overshoot of the whole step
    with pytest.raises(ValueError):
        zm.NonIdeal(gain={1: 1e4}, compression={"I1": ([0.0, 1.0], [1e4, 1e3])})
    with pytest.raises(ValueError):
        zm.Ladder(zm.paths_from_units(data, False), nonideal=zm.NonIdeal(cp={1: 1e-13}))  # Cp without Ci
    with pytest.raises(ValueError):
        zm.noise_rms(zm.paths_from_units(data, False), 250e3, 270e3)  # noise without Ci
    with pytest.raises(ValueError):
        zm.check_phases([zm.Branch("x", 1, 2, "direct", 0.01)])     # across phases
    with pytest.raises(ValueError):
        zm.Ladder([zm.Branch("input", 2, "in", "switched", 0.1)])    # input onto a p2 integrator


def test_compression_curve_is_not_extrapolated(data):
    curve = ([0.0, 0.1], [1e4, 1e3])
    lad = zm.from_units(data, False, nonideal=zm.NonIdeal(compression={k: curve for k in zm.POSITIONS}))
    with pytest.raises(ValueError, match="outside its compression curve"):
        zm.run(lad, 0.5 * np.sin(2 * np.pi * 260e3 * np.arange(2000) * zm.T))


# ---- the ladder from clocked coefficients --------------------------------------------------------------------
def test_coefficients_give_the_unit_ladder_and_check_signs(data):
    """Coefficients equal to the unit ladder's g give its response; a sign against the topology, a missing or an
    extra path raise."""
    g = {p.name: p.g for p in zm.paths_from_units(data, False)}
    f = np.linspace(250e3, 270e3, 51)
    a = zm.response(zm.from_coefficients(data, g), f)
    assert np.allclose(a, zm.response(zm.from_units(data, False), f), rtol=1e-12, atol=1e-15)
    with pytest.raises(ValueError, match="cs3"):
        zm.from_coefficients(data, {**g, "cs3": -g["cs3"]})
    with pytest.raises(ValueError, match="exactly"):
        zm.from_coefficients(data, {k: v for k, v in g.items() if k != "term1z"})
    with pytest.raises(ValueError, match="exactly"):
        zm.from_coefficients(data, {**g, "c99": 0.1})
    with pytest.raises(ValueError):
        zm.from_coefficients(data, {**g, "input": float("nan")})
