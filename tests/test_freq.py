"""Tests of ermlc.freq on synthetic waveforms with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

from ermlc import freq
from ermlc.freq import NoOscillation

CASES = Path(__file__).parent / "cases"
F0 = 2.44e9
T = np.arange(0.0, 25e-9, 5e-12)  # 25 ns at 5 ps


def sine(a=0.5, f=F0, phase=0.0, t=T):
    return a * np.sin(2 * np.pi * f * t + phase)


def rel(x, ref):
    return abs(x / ref - 1)


def test_read_wrdata_tran():
    d = freq.read_wrdata(CASES / "tran_small.txt")
    print("tran columns:", list(d))
    assert list(d) == ["time", "v(outp)", "v(outn)"]
    assert np.allclose(d["time"], [0, 5e-12, 1e-11])
    assert np.allclose(d["v(outp)"] - d["v(outn)"], [0.0, 0.4, 0.6])


def test_read_wrdata_noise_keeps_one_scale():
    d = freq.read_wrdata(CASES / "noise_three_devices.txt")
    assert list(d)[0] == "frequency" and list(d).count("frequency") == 1
    assert np.allclose(d["frequency"], [2.30e9, 2.44e9, 2.60e9])
    assert len(d) == 34  # 35 columns, the repeated scale dropped


@pytest.mark.parametrize("name", ["noise_empty.txt", "noise_truncated_row.txt",
                                  "noise_text_in_number.txt", "noise_nan.txt"])
def test_read_wrdata_rejects(name):
    print("garbled:", name)
    with pytest.raises(ValueError):
        freq.read_wrdata(CASES / name)


def test_read_wrdata_missing_file():
    with pytest.raises(FileNotFoundError):
        freq.read_wrdata(CASES / "no_such_file.txt")


@pytest.mark.parametrize("noise", [0.0, 2e-3])
def test_frequency_and_amplitude(noise):
    v = sine(0.5) + np.random.default_rng(7).normal(0.0, noise, T.size)
    f = freq.frequency(T, v)
    a = freq.amplitude(T, v)
    print(f"noise {noise} V: f = {f / 1e9:.6f} GHz, amplitude = {a:.4f} V")
    assert rel(f, F0) < 5e-4
    assert rel(a, 0.5) < 0.01
    # the margins are tight enough to catch a factor of 2
    assert rel(f / 2, F0) > 5e-4 and rel(2 * a, 0.5) > 0.01


def test_other_frequency():
    f = freq.frequency(T, sine(0.8, f=1.3e9), cycles=10)
    assert rel(f, 1.3e9) < 5e-4


def test_crossings_rising_vs_falling():
    phase = 1.0  # rad
    v = sine(0.5, phase=phase)
    period = 1 / F0
    up = freq.crossings(T, v, edge="rising")
    down = freq.crossings(T, v, edge="falling")
    # sin(2 pi f t + phase) rises through 0 when the phase is 2 pi k
    t_up = (2 * np.pi - phase) / (2 * np.pi * F0)
    t_down = (np.pi - phase) / (2 * np.pi * F0)
    print(f"first rising {up[0] * 1e12:.2f} ps (expect {t_up * 1e12:.2f}), "
          f"first falling {down[0] * 1e12:.2f} ps (expect {t_down * 1e12:.2f})")
    assert abs(up[0] - t_up) < 0.2e-12
    assert abs(down[0] - t_down) < 0.2e-12
    n = min(len(up), len(down))
    assert np.allclose(up[:n] - down[:n], period / 2, atol=0.2e-12)
    assert np.allclose(np.diff(up), period, atol=0.2e-12)
    with pytest.raises(ValueError):
        freq.crossings(T, v, edge="both")


def test_crossings_level():
    v = sine(0.5)
    up = freq.crossings(T, v, level=0.25, edge="rising")
    # 0.5 sin(x) = 0.25 at x = pi/6
    assert abs(up[0] - (np.pi / 6) / (2 * np.pi * F0)) < 0.2e-12


@pytest.mark.parametrize("v", [np.zeros_like(T), sine(5e-4), np.full_like(T, 0.3)])
def test_no_oscillation(v):
    with pytest.raises(NoOscillation):
        freq.frequency(T, v)
    assert issubclass(NoOscillation, ValueError)


def test_no_crossings_amplitude():
    with pytest.raises(NoOscillation):
        freq.amplitude(T, np.zeros_like(T))
    with pytest.raises(NoOscillation):  # only 10 periods in 4 ns, 20 asked
        freq.amplitude(T[:800], sine(0.5, t=T[:800]))


def test_steady_amplitude():
    assert rel(freq.steady_amplitude(T, sine(0.5)), 0.5) < 0.01
    span = 20 / F0  # the last 20 periods
    slow = sine(0.5) * np.exp(0.007 * T / span)  # +0.7 % over them: settled enough
    assert rel(freq.steady_amplitude(T, slow), 0.5 * math.exp(0.007 * 25e-9 / span)) < 0.01
    growing = sine(0.5) * np.exp(0.015 * T / span)  # +1.5 %: still growing
    with pytest.raises(ValueError, match="not settled"):
        freq.steady_amplitude(T, growing)
    with pytest.raises(NoOscillation):
        freq.steady_amplitude(T, sine(0.1))


def growing_sine(t_en=1e-9, tau=1.5e-9, a0=1e-3, final=0.5):
    a = np.where(T >= t_en, np.minimum(a0 * np.exp((T - t_en) / tau), final), 0.0)
    return a * np.sin(2 * np.pi * F0 * (T - t_en))


def test_envelope():
    te, pk = freq.envelope(T, sine(0.5))
    assert len(te) > 2 * 55
    assert np.allclose(pk, 0.5, rtol=1e-3)
    assert np.allclose(np.diff(te), 0.5 / F0, atol=6e-12)


def test_t90_closed_form():
    t_en, tau, a0, final = 1e-9, 1.5e-9, 1e-3, 0.5
    v = growing_sine(t_en, tau, a0, final)
    expect = tau * math.log(0.9 * final / a0)
    got = freq.t90(T, v, t_en, final)
    print(f"t90 = {got * 1e9:.4f} ns, closed form {expect * 1e9:.4f} ns")
    assert rel(got, expect) < 0.01
    # twice as slow a start-up must not pass
    slow = growing_sine(t_en, 2 * tau, a0, final)
    assert rel(freq.t90(T, slow, t_en, final), expect) > 0.01


def test_t90_takes_last_crossing():
    # the envelope passes 90 % at 4.6 ns, dips to 60 % from 6 to 9 ns, and
    # passes 90 % again at 10.5 ns: t90 counts the second passage
    knots_t = [0.0, 1e-9, 5e-9, 6e-9, 9e-9, 11e-9, 25e-9]
    knots_a = [0.0, 0.0, 0.5, 0.3, 0.3, 0.5, 0.5]
    v = np.interp(T, knots_t, knots_a) * np.sin(2 * np.pi * F0 * T)
    got = freq.t90(T, v, 1e-9, 0.5)
    print(f"t90 with a dip: {got * 1e9:.3f} ns (expect 9.500)")
    assert abs(got - 9.5e-9) < 0.05e-9


def test_t90_errors():
    v = growing_sine()
    with pytest.raises(NoOscillation):
        freq.t90(T, v, 1e-9, 1.0)  # 0.9 V never reached
    with pytest.raises(ValueError):
        freq.t90(T, v, 1e-9, 0.0)
    with pytest.raises(NoOscillation):
        freq.t90(T, np.zeros_like(T), 1e-9, 0.5)


def test_pushing():
    p = freq.pushing(2.44e9, 2.45e9, 1.7, 1.9)
    print(f"pushing {p:.3f} MHz/V")
    assert abs(p - 50.0) < 1e-9
    assert freq.pushing(2.45e9, 2.44e9, 1.9, 1.7) == pytest.approx(p)
    assert freq.pushing(2.45e9, 2.44e9, 1.7, 1.9) == pytest.approx(p)
    for bad in [(2.44e9, 2.44e9, 1.7, 1.9), (None, 2.44e9, 1.7, 1.9),
                (2.44e9, float("nan"), 1.7, 1.9), (2.44e9, 2.45e9, 1.8, 1.8),
                (2.44e9, 2.45e9, 1.7, float("inf"))]:
        with pytest.raises(ValueError):
            freq.pushing(*bad)
