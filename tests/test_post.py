"""Bench post scripts: loop gain at resonance, pushing and the settle guard."""

import os

import numpy as np
import pytest

from ermlc import freq, post

CASES = os.path.join(os.path.dirname(__file__), "cases")


def tank(f, g, c=1.6e-12, l=None):
    """Admittance of a parallel G, C, L tank resonating at 2.44 GHz."""
    w0 = 2 * np.pi * 2.44e9
    l = 1 / (w0 ** 2 * c) if l is None else l
    w = 2 * np.pi * f
    y = g + 1j * w * c + 1 / (1j * w * l)
    return y.real, y.imag


def test_resonance_finds_the_tank():
    f = np.linspace(1.8e9, 3.2e9, 701)
    yre, yim = tank(f, -5e-3)
    f0, g = post.resonance(f, yre, yim)
    assert f0 == pytest.approx(2.44e9, rel=1e-4)
    assert g == pytest.approx(-5e-3, rel=1e-6)


def test_resonance_needs_exactly_one():
    f = np.linspace(1.0e9, 2.0e9, 101)  # below resonance: Im(Y) stays negative
    with pytest.raises(ValueError):
        post.resonance(f, *tank(f, 1e-3))
    f = np.linspace(1.8e9, 3.2e9, 11)
    yre, yim = tank(f, 1e-3)
    with pytest.raises(ValueError):
        post.resonance(f, yre, -yim)  # a series resonance (Im falls) is not a tank


def test_loop_gain_counts_core_loss_in_the_denominator():
    # the second review's example: Gm 21.9 mS, loss 10.2 + 1.5 mS -> 1.87, not 2.0
    gm_n, gm_p = 25.0e-3, 18.8e-3
    g_net = 11.7e-3 - 21.9e-3
    assert post.loop_gain(gm_n, gm_p, g_net) == pytest.approx(21.9 / 11.7, rel=1e-9)
    # the plan's reading, (Gm - core loss) / rest of the tank, would have passed at 2.0
    assert post.loop_gain(gm_n, gm_p, g_net) < (21.9 - 1.5) / 10.2 - 0.1
    # Gm is the mean of the two pairs, not their sum: with the sum the same net Re(Y) reads 1.30
    assert post.loop_gain(gm_n, gm_p, g_net) > 1.5


@pytest.mark.parametrize("gm_n, gm_p, g_net", [(0.0, 0.0, 1e-3), (10e-3, 10e-3, -20e-3),
                                                (10e-3, 10e-3, -30e-3)])
def test_loop_gain_rejects_impossible_values(gm_n, gm_p, g_net):
    with pytest.raises(ValueError):
        post.loop_gain(gm_n, gm_p, g_net)


def test_push_ok(capsys):
    post.push(os.path.join(CASES, "push_ok"), 1.8)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["mhz_per_v"]) == pytest.approx(1.0 / 0.18, rel=0.01)
    assert float(figures["f_171_ghz"]) == pytest.approx(2.440, abs=1e-5)
    assert float(figures["f_189_ghz"]) == pytest.approx(2.441, abs=1e-5)


def test_push_swapped_runs_keep_the_magnitude(tmp_path):
    for index, other in ((1, 2), (2, 1)):
        src = os.path.join(CASES, "push_ok", f"push_{other}.txt")
        with open(src) as fh:
            (tmp_path / f"push_{index}.txt").write_text(fh.read())
    post.push(str(tmp_path), 1.8)


def test_push_fails_when_one_run_does_not_oscillate():
    with pytest.raises(freq.NoOscillation):
        post.push(os.path.join(CASES, "push_dead"), 1.8)


def test_push_fails_on_identical_frequencies():
    with pytest.raises(ValueError, match="identical"):
        post.push(os.path.join(CASES, "push_same"), 1.8)


def test_push_fails_on_a_missing_run():
    with pytest.raises(FileNotFoundError):
        post.push(os.path.join(CASES, "push_missing"), 1.8)


def test_settled_frequency_rejects_a_drifting_run():
    t = np.arange(0, 20e-9, 1 / 2.44e9 / 32)
    chirp = np.sin(2 * np.pi * (2.40e9 * t + 0.5 * 4e9 / 20e-9 * t ** 2))  # 2.40 to 2.44 GHz
    with pytest.raises(ValueError, match="not settled"):
        freq.settled_frequency(t, chirp)
    steady = np.sin(2 * np.pi * 2.44e9 * t)
    assert freq.settled_frequency(t, steady) == pytest.approx(2.44e9, rel=1e-5)
