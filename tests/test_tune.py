"""Tests of ermlc.tune."""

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
