"""Tests of the model bench's large-signal fits (ermlc/fit.py)"""

import math

import numpy as np
import pytest

from ermlc import fit

F0 = 2.44e9
OMEGA = 2 * math.pi * F0


def uneven_time(cycles=40, seed=3):
    """A time grid like ngspice's: steps of 1 to 4 ps, not uniform."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 4e-12, int(cycles / F0 / 2.5e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= cycles / F0 + 1e-15]


# harmonic and admittance

def test_harmonic_reads_amplitude_phase_and_mean():
    t = uneven_time()
    x = 0.3 + 0.8 * np.sin(OMEGA * t + 0.4) + 0.05 * np.sin(3 * OMEGA * t)
    first, mean = fit.harmonic(t, x, F0, 20)
    third, _ = fit.harmonic(t, x, F0, 20, order=3)
    assert abs(first) == pytest.approx(0.8, rel=2e-3)
    assert np.angle(first) == pytest.approx(0.4 - math.pi / 2, abs=2e-3)
    assert abs(third) == pytest.approx(0.05, rel=2e-2)
    assert mean == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_admittance_recovers_g_and_c(scale):
    t = uneven_time()
    v = 1.1 * np.sin(OMEGA * t)
    g, c = -8e-3 * scale, 2.3e-12 * scale
    current = g * v + c * 1.1 * OMEGA * np.cos(OMEGA * t)
    g_read, c_read, amplitude = fit.admittance(t, v, current, F0, 20)
    assert g_read == pytest.approx(g, rel=3e-3)
    assert c_read == pytest.approx(c, rel=3e-3)
    assert amplitude == pytest.approx(1.1, rel=2e-3)


def test_admittance_tells_a_factor_of_two():
    t = uneven_time()
    v = np.sin(OMEGA * t)
    one = fit.admittance(t, v, 1e-12 * OMEGA * np.cos(OMEGA * t), F0, 20)[1]
    two = fit.admittance(t, v, 2e-12 * OMEGA * np.cos(OMEGA * t), F0, 20)[1]
    assert two / one == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("damage", ["nan", "short", "reversed", "length", "flat"])
def test_harmonic_rejects_bad_waveforms(damage):
    t = uneven_time()
    x = np.sin(OMEGA * t)
    if damage == "nan":
        x[len(x) // 2] = np.nan
    elif damage == "short":
        t, x = t[:200], x[:200]
    elif damage == "reversed":
        t = t.copy()
        t[10], t[11] = t[11], t[10]
    elif damage == "length":
        x = x[:-1]
    if damage == "flat":
        with pytest.raises(fit.FitError):
            fit.admittance(t, np.zeros_like(t), x, F0, 20)
    else:
        with pytest.raises(fit.FitError):
            fit.harmonic(t, x, F0, 20)


# tanh conductance

def test_tanh_conductance_limits():
    gm, isat = 40e-3, 5e-3
    small = fit.tanh_conductance(1e-4, gm, isat)[0]
    large = fit.tanh_conductance(10.0, gm, isat)[0]
    assert small == pytest.approx(-gm, rel=1e-4)
    assert large == pytest.approx(-4 * isat / (math.pi * 10.0), rel=1e-2)


def test_fit_tanh_recovers_its_parameters():
    amplitudes = np.array([0.7, 0.9, 1.1, 1.3, 1.5])
    gm, isat, gloss = 45e-3, 9e-3, 6e-3
    measured = gloss + fit.tanh_conductance(amplitudes, gm, isat)
    found = fit.fit_tanh(amplitudes, measured)
    assert found[0] == pytest.approx(gm, rel=2e-2)
    assert found[1] == pytest.approx(isat, rel=2e-2)
    assert found[2] == pytest.approx(gloss, rel=5e-2)


def test_fit_tanh_tells_a_factor_of_two_in_isat():
    amplitudes = np.array([0.7, 0.9, 1.1, 1.3, 1.5])
    one = fit.fit_tanh(amplitudes, 5e-3 + fit.tanh_conductance(amplitudes, 40e-3, 15e-3))
    two = fit.fit_tanh(amplitudes, 5e-3 + fit.tanh_conductance(amplitudes, 40e-3, 30e-3))
    assert two[1] / one[1] == pytest.approx(2.0, rel=5e-2)


def test_fit_tanh_rejects_a_core_without_gain_and_too_few_points():
    with pytest.raises(fit.FitError):
        fit.fit_tanh([0.8, 1.0, 1.2], [1e-3, 2e-3, 3e-3])
    with pytest.raises(fit.FitError):
        fit.fit_tanh([0.8, 1.0], [-1e-3, -2e-3])
    with pytest.raises(fit.FitError):
        fit.fit_tanh([0.8, 1.0, 1.2], [-1e-3, np.nan, -3e-3])


# varactor

def synthetic_cv():
    vgb = np.round(np.arange(-1.1, 1.8001, 0.05), 4)
    capacitance = 1.8e-12 + 0.8e-12 * 0.5 * (1 + np.tanh((vgb - 0.25) / 0.12))
    return vgb, capacitance


def test_fit_varactor_follows_a_steep_cv():
    vgb, capacitance = synthetic_cv()
    c_low, weights, centres, width = fit.fit_varactor(vgb, capacitance)
    fitted = fit.varactor_capacitance(vgb, c_low, weights, centres, width)
    assert np.max(np.abs(fitted - capacitance)) < 0.01e-12


@pytest.mark.parametrize("damage", ["few", "order", "nan"])
def test_fit_varactor_rejects_bad_sweeps(damage):
    vgb, capacitance = synthetic_cv()
    if damage == "few":
        vgb, capacitance = vgb[:10], capacitance[:10]
    elif damage == "order":
        vgb = vgb[::-1]
    else:
        capacitance = capacitance.copy()
        capacitance[5] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_varactor(vgb, capacitance)


@pytest.mark.parametrize("resistance", [2.0, 4.0])
def test_series_resistance_recovers_r(resistance):
    capacitance = np.linspace(0, 0.85e-12, 30)
    conductance = -15e-3 + 2 * OMEGA ** 2 * resistance * capacitance ** 2
    assert fit.series_resistance(capacitance, conductance, F0) == pytest.approx(resistance,
                                                                               rel=1e-6)


def test_series_resistance_rejects_loss_that_falls():
    capacitance = np.linspace(0, 0.85e-12, 30)
    with pytest.raises(fit.FitError):
        fit.series_resistance(capacitance, -15e-3 - 1e9 * capacitance ** 2, F0)


def test_varactor_describing_reads_a_linear_step_exactly():
    # a single step far below the swing acts as a linear capacitor of its weight, twice
    # single-ended, so the differential describing function reads the weight itself
    weights, centres = np.array([0.5e-12]), np.array([-20.0])
    value = fit.varactor_describing(0.85, 0.5, 1.0, 0.0, weights, centres, 0.5)
    assert value == pytest.approx(0.5e-12, rel=1e-6)


def test_varactor_describing_averages_over_the_swing():
    vgb, capacitance = synthetic_cv()
    c_low, weights, centres, width = fit.fit_varactor(vgb, capacitance)
    # biased on the upper plateau, a large swing reaches down the steep part
    small = fit.varactor_describing(1.2, 0.6, 0.02, 0.0, weights, centres, width)
    large = fit.varactor_describing(1.2, 0.6, 1.2, 0.0, weights, centres, width)
    at_bias = fit.varactor_capacitance(0.6, c_low, weights, centres, width) - c_low
    assert small == pytest.approx(at_bias, rel=2e-2)
    assert large < small


# working amplitude and agreement

def test_working_amplitude_in_both_orders():
    amplitudes = [0.8, 1.0, 1.2, 1.4]
    conductances = [-12e-3, -9e-3, -6e-3, -3e-3]
    forward = fit.working_amplitude(amplitudes, conductances, 7.5e-3)
    backward = fit.working_amplitude(amplitudes[::-1], conductances[::-1], 7.5e-3)
    assert forward == pytest.approx(1.1)
    assert backward == pytest.approx(1.1)
    with pytest.raises(fit.FitError):
        fit.working_amplitude(amplitudes, conductances, 20e-3)


def test_worst_error_picks_the_largest_in_both_orders():
    reference = {"a": 2.40e9, "b": 2.50e9}
    model = {"a": 2.412e9, "b": 2.4975e9}
    worst, where = fit.worst_error(reference, model)
    assert where == "a" and worst == pytest.approx(0.5)
    model = {"a": 2.4012e9, "b": 2.5125e9}
    worst, where = fit.worst_error(reference, model)
    assert where == "b" and worst == pytest.approx(0.5)


@pytest.mark.parametrize("model", [{"a": 2.4e9}, {"a": 2.4e9, "b": 0.0},
                                   {"a": 2.4e9, "b": float("nan")}, {}])
def test_worst_error_rejects_missing_or_bad_points(model):
    with pytest.raises(fit.FitError):
        fit.worst_error({"a": 2.4e9, "b": 2.5e9}, model)


# supply ripple through a first-order high pass

@pytest.mark.parametrize("gain, corner", [(0.007, 3.5e6), (0.014, 0.7e6), (-0.02, 2e6)])
def test_high_pass_recovers_gain_and_corner(gain, corner):
    x = 10e6 / corner
    response = gain * 1j * x / (1 + 1j * x)
    found = fit.high_pass(response, 10e6)
    print(f"gain {gain}, corner {corner / 1e6:g} MHz -> {found[0]:.5g}, {found[1] / 1e6:.4g} MHz")
    assert found[0] == pytest.approx(gain, rel=1e-9)
    assert found[1] == pytest.approx(corner, rel=1e-9)


def test_high_pass_tells_the_corner_from_the_phase():
    # the same magnitude with a larger phase lead means a corner nearer the ripple
    near = fit.high_pass(0.01 * np.exp(1j * np.radians(40)), 10e6)[1]
    far = fit.high_pass(0.01 * np.exp(1j * np.radians(10)), 10e6)[1]
    assert near == pytest.approx(10e6 * math.tan(math.radians(40)), rel=1e-9)
    assert far == pytest.approx(10e6 * math.tan(math.radians(10)), rel=1e-9)
    assert near > 4 * far


@pytest.mark.parametrize("response", [0.01, 0.01j, -0.01 + 0.002j, 0.01 - 0.002j, complex("nan")])
def test_high_pass_rejects_a_response_outside_its_quadrants(response):
    with pytest.raises(fit.FitError):
        fit.high_pass(response, 10e6)


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_tone_reads_a_ripple_on_a_drift(scale):
    rng = np.random.default_rng(7)
    t = np.sort(rng.uniform(0, 130e-9, 40000))
    x = 1.2 + 2e6 * t + scale * 0.003 * np.cos(2 * np.pi * 10e6 * t + 0.35)
    phasor = fit.tone(t, x, 10e6, 1)
    assert abs(phasor) == pytest.approx(scale * 0.003, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.35, abs=1e-3)


def test_tone_ignores_the_carrier_under_the_ripple():
    rng = np.random.default_rng(5)
    steps = rng.uniform(1e-12, 4e-12, 70000)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= 130e-9]
    ripple = 0.005 * np.cos(2 * np.pi * 10e6 * t + 0.02)
    x = 1.22 + ripple + 0.015 * np.sin(2 * OMEGA * t + 0.3) + 0.01 * np.sin(4 * OMEGA * t)
    phasor = fit.tone(t, x, 10e6, 1)
    assert abs(phasor) == pytest.approx(0.005, rel=2e-2)
    assert np.angle(phasor) == pytest.approx(0.02, abs=5e-3)


@pytest.mark.parametrize("damage", ["short", "nan", "reversed"])
def test_tone_rejects_bad_records(damage):
    t = np.linspace(0, 130e-9, 5000)
    x = np.cos(2 * np.pi * 10e6 * t)
    if damage == "short":
        t, x = t[:1000], x[:1000]
    elif damage == "nan":
        x[100] = np.nan
    else:
        t = t.copy()
        t[10], t[11] = t[11], t[10]
    with pytest.raises(fit.FitError):
        fit.tone(t, x, 10e6, 1)
