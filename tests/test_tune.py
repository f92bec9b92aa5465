"""Tests of ermlc.tune."""

import numpy as np
import pytest

from ermlc import tune


def test_band():
    assert tune.BAND == (2.402e9, 2.483e9)


def test_margin_both_orders():
    # low end: 2402 - 2350 = 52 MHz, high end: 2550 - 2483 = 67 MHz
    m = tune.margin_mhz(2.35e9, 2.55e9)
    print(f"margin {m:.3f} MHz")
    assert m == pytest.approx(52.0, abs=1e-6)
    assert tune.margin_mhz(2.55e9, 2.35e9) == pytest.approx(52.0, abs=1e-6)
    # the high end limits here: 2500 - 2483 = 17 MHz, 2402 - 2360 = 42 MHz
    assert tune.margin_mhz(2.36e9, 2.50e9) == pytest.approx(17.0, abs=1e-6)
    assert tune.margin_mhz(2.50e9, 2.36e9) == pytest.approx(17.0, abs=1e-6)


def test_margin_negative_when_missed():
    assert tune.margin_mhz(2.41e9, 2.55e9) == pytest.approx(-8.0, abs=1e-6)  # low end
    assert tune.margin_mhz(2.47e9, 2.35e9) == pytest.approx(-13.0, abs=1e-6)  # high end
    assert tune.margin_mhz(2.60e9, 2.50e9) < -90  # wholly above the band


def test_margin_custom_band():
    assert tune.margin_mhz(0.9e9, 1.2e9, band=(1.0e9, 1.1e9)) == pytest.approx(100.0)


def test_rank_codes_both_orders():
    table = {0: (2.60e9, 2.45e9),   # -48 MHz
             1: (2.55e9, 2.35e9),   # 52 MHz
             2: (2.50e9, 2.38e9),   # 17 MHz
             5: (2.35e9, 2.55e9)}   # 52 MHz, ties with code 1
    expect = [1, 5, 2, 0]
    got = tune.rank_codes(table)
    print("ranking:", got)
    assert got == expect
    assert tune.rank_codes(dict(reversed(list(table.items())))) == expect


def test_check_monotonic():
    vt = [0.0, 0.45, 0.9, 1.35, 1.8]
    tune.check_monotonic(vt, [2.55e9, 2.51e9, 2.47e9, 2.44e9, 2.42e9])  # falls: passes
    tune.check_monotonic(vt[::-1], [2.42e9, 2.44e9, 2.47e9, 2.51e9, 2.55e9])  # same, reversed
    with pytest.raises(ValueError):
        tune.check_monotonic(vt, [2.42e9, 2.44e9, 2.47e9, 2.51e9, 2.55e9])  # rises
    with pytest.raises(ValueError):
        tune.check_monotonic(vt, [2.55e9, 2.50e9, 2.47e9, 2.48e9, 2.46e9])  # turns
    with pytest.raises(ValueError):
        tune.check_monotonic(vt, [2.55e9, 2.50e9, 2.50e9, 2.48e9, 2.46e9])  # flat step
    with pytest.raises(ValueError):
        tune.check_monotonic([0.0, 0.9, 0.9, 1.8], [2.5e9, 2.45e9, 2.44e9, 2.4e9])  # repeated vtune
    with pytest.raises(ValueError):
        tune.check_monotonic([0.0, 1.8], [2.5e9, 2.4e9])  # too few points
    with pytest.raises(ValueError):
        tune.check_monotonic(vt, [2.5e9, 2.4e9, 2.3e9])  # unequal lengths


def test_worst():
    assert tune.worst([12.0, -3.5, 7.0]) == -3.5
    assert tune.worst([7.0, -3.5, 12.0]) == -3.5
    assert tune.worst([-3.5, 12.0]) == -3.5
    with pytest.raises(ValueError):
        tune.worst([])
    with pytest.raises(ValueError):
        tune.worst([1.0, float("nan")])
    with pytest.raises(ValueError):
        tune.worst([1.0, None])


def _tank_susceptance(f, l_h, c_f):
    w = 2 * np.pi * f
    return w * c_f - 1 / (w * l_h)


def test_resonance_of_known_tank():
    # 1.34 nH with 3.17 pF: 2.4418 GHz
    l_h, c_f = 1.34e-9, 3.17e-12
    f0 = 1 / (2 * np.pi * np.sqrt(l_h * c_f))
    f = np.linspace(1.2e9, 4.0e9, 561)
    got = tune.resonance(f, _tank_susceptance(f, l_h, c_f))
    print(f"resonance {got / 1e9:.6f} GHz, expected {f0 / 1e9:.6f} GHz")
    assert got == pytest.approx(f0, abs=0.2e6)
    # four times the capacitance halves the frequency
    assert tune.resonance(f, _tank_susceptance(f, l_h, 4 * c_f)) == pytest.approx(f0 / 2, abs=0.2e6)


def test_resonance_exact_on_a_sample():
    f = np.array([1.0, 2.0, 3.0, 4.0])
    assert tune.resonance(f, [-2.0, -1.0, 0.0, 1.0]) == pytest.approx(3.0)
    assert tune.resonance(f, [-3.0, -1.0, 1.0, 3.0]) == pytest.approx(2.5)


def test_resonance_rejects_bad_input():
    f = np.linspace(1.2e9, 4.0e9, 561)
    b = _tank_susceptance(f, 1.34e-9, 3.17e-12)
    with pytest.raises(ValueError):
        tune.resonance(f, -b)  # capacitive below, inductive above: sign swapped
    with pytest.raises(ValueError):
        tune.resonance(f, np.abs(b) + 1e-3)  # no crossing in the sweep
    with pytest.raises(ValueError):
        tune.resonance(f, np.sin(f / 1e8))  # several crossings
    with pytest.raises(ValueError):
        tune.resonance(f[::-1], b[::-1])  # falling frequencies
    garbled = b.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        tune.resonance(f, garbled)
    with pytest.raises(ValueError):
        tune.resonance(f, b[:-1])  # unequal lengths
    with pytest.raises(ValueError):
        tune.resonance([], [])


def test_best_both_orders():
    assert tune.best([12.0, -3.5, 7.0]) == 12.0
    assert tune.best([7.0, 12.0, -3.5]) == 12.0
    assert tune.best([-20.0, -3.5]) == -3.5  # negative margins are kept, never dropped
    assert tune.best([-3.5, -20.0]) == -3.5
    with pytest.raises(ValueError):
        tune.best([])
    with pytest.raises(ValueError):
        tune.best([1.0, float("nan")])
    with pytest.raises(ValueError):
        tune.best([None, 1.0])


def test_scale_ends():
    table = {3: (2.60e9, 2.30e9), 4: (2.50e9, 2.20e9)}
    # code 4 measures 2% high at the low-vtune end and 1% high at the other
    scaled = tune.scale_ends(table, 4, (2.55e9, 2.222e9))
    print("scaled:", scaled)
    assert scaled[4] == pytest.approx((2.55e9, 2.222e9))
    assert scaled[3] == pytest.approx((2.652e9, 2.323e9))
    # the ratios follow each end, not a swapped pair
    swapped = tune.scale_ends(table, 4, (2.222e9, 2.55e9))
    assert swapped[3][0] < 2.5e9 and swapped[3][1] > 2.6e9
    with pytest.raises(ValueError):
        tune.scale_ends(table, 5, (2.55e9, 2.222e9))  # code not in the table
    with pytest.raises(ValueError):
        tune.scale_ends(table, 4, (2.55e9,))
    with pytest.raises(ValueError):
        tune.scale_ends(table, 4, (2.55e9, float("nan")))
    with pytest.raises(ValueError):
        tune.scale_ends({4: (0.0, 2.2e9)}, 4, (2.55e9, 2.222e9))
