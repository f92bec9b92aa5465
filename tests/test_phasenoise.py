"""Tests of ermlc.phasenoise against a closed-form LC tank and hand-made
noise files."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from ermlc import phasenoise as pn
from ermlc.freq import NoOscillation

CASES = Path(__file__).parent / "cases"
GARBLED = ["noise_truncated_row.txt", "noise_text_in_number.txt",
           "noise_missing_onoise_spectrum.txt", "noise_totals_mismatch.txt",
           "noise_nan.txt", "noise_empty.txt"]
K = 1.380649e-23
TEMP = 300.0
R, L, F0, VPK, FOFF = 125.0, 1.34e-9, 2.44e9, 0.5, 3e6
T = np.arange(0.0, 25e-9, 5e-12)
COS = VPK * np.cos(2 * np.pi * F0 * T)

XM1 = "onoise.m.xm1.msky130_fd_pr__nfet_01v8_lvt"
XM2 = "onoise.m.xm2.msky130_fd_pr__pfet_01v8"


def closed_form_dbc(r=R, l=L):
    """Leeson's tank-only result: kT / (V^2 R C^2 (2 pi f_off)^2)."""
    c = 1 / ((2 * np.pi * F0) ** 2 * l)
    return 10 * math.log10(K * TEMP / (VPK ** 2 * r * c ** 2 * (2 * np.pi * FOFF) ** 2))


def write_tank_noise(path, density):
    """Noise file of a lone resistor: its current noise seen through |Z|."""
    f = np.array([2.3e9, 2.44e9, 2.6e9])
    i_n = np.full(3, math.sqrt(density))
    z = np.array([60.0, 125.0, 50.0])  # |Z| of the tank, ohm
    cols = [("frequency", f), ("frequency", f), ("inoise_spectrum", i_n),
            ("onoise_r1", i_n * z), ("onoise_r1_1overf", 0 * f),
            ("onoise_r1_thermal", i_n * z), ("onoise_spectrum", i_n * z)]
    lines = [" ".join(n for n, _ in cols)]
    lines += [" ".join(f"{c[k]: .9e}" for _, c in cols) for k in range(3)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_isf_cosine():
    g = pn.isf_rms2(T, COS)
    print(f"Gamma_rms^2 of a cosine: {g:.4f}")
    assert abs(g / 0.5 - 1) < 0.01


def test_isf_third_harmonic():
    # cos x + 0.1 cos 3x peaks at 1.1 with a fundamental of 1: 0.5 * 1.1^2
    wave = VPK * (np.cos(2 * np.pi * F0 * T) + 0.1 * np.cos(3 * 2 * np.pi * F0 * T))
    g = pn.isf_rms2(T, wave)
    print(f"Gamma_rms^2 with 10% third harmonic: {g:.4f}")
    assert g == pytest.approx(0.605, rel=0.01, abs=0)
    assert pn.fundamental(T, wave) == pytest.approx(VPK, rel=0.005, abs=0)


def test_isf_square():
    # a square wave's fundamental is 4/pi of its peak: 0.5 * (pi/4)^2
    t = np.arange(0.0, 25e-9, 0.5e-12)
    square = VPK * np.sign(np.cos(2 * np.pi * F0 * t + 0.1))
    g = pn.isf_rms2(t, square)
    print(f"Gamma_rms^2 of a square wave: {g:.4f}")
    assert g == pytest.approx(0.5 * (np.pi / 4) ** 2, rel=0.02, abs=0)


def test_isf_uneven_steps():
    # simulator steps: uneven spacing must not bias the fundamental
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(0.5e-12, 8e-12, 8000))
    g = pn.isf_rms2(t, VPK * np.cos(2 * np.pi * F0 * t))
    print(f"Gamma_rms^2 of a cosine on uneven steps: {g:.4f}")
    assert g == pytest.approx(0.5, rel=0.01, abs=0)


@pytest.mark.parametrize("v", [np.zeros_like(T), 1e-4 * np.cos(2 * np.pi * F0 * T)])
def test_isf_no_oscillation(v):
    with pytest.raises(NoOscillation):
        pn.isf_rms2(T, v)


def test_tank_capacitance():
    c = pn.tank_capacitance(F0, L)
    assert c == pytest.approx(3.1747e-12, rel=1e-3, abs=0)
    assert 1 / (2 * np.pi * math.sqrt(L * c)) == pytest.approx(F0)


def test_closed_form_tank(tmp_path):
    density = 4 * K * TEMP / R
    path = write_tank_noise(tmp_path / "tank.txt", density)
    est = pn.estimate(path, T, COS, F0, L, f_offset=FOFF)
    ref = closed_form_dbc()
    print(f"tank only: estimate {est['l_dbc']:.2f} dBc/Hz, closed form {ref:.2f} dBc/Hz")
    assert abs(est["l_dbc"] - ref) < 1.0
    assert est["density"] == pytest.approx(density, rel=1e-6, abs=0)
    assert est["v_peak"] == pytest.approx(VPK, rel=0.01, abs=0)
    assert est["gamma_rms2"] == pytest.approx(0.5, rel=0.01, abs=0)
    assert est["top"][0][0] == "onoise_r1"
    # four times the noise density: +6 dB, so a factor 2 cannot pass
    big = pn.estimate(write_tank_noise(tmp_path / "tank4.txt", 4 * density),
                      T, COS, F0, L, f_offset=FOFF)
    print(f"4x density: {big['l_dbc'] - est['l_dbc']:+.3f} dB")
    assert abs(big["l_dbc"] - est["l_dbc"] - 6.02) < 0.05
    # and 1/f^2: twice the offset is 6 dB lower
    far = pn.estimate(path, T, COS, F0, L, f_offset=2 * FOFF)
    assert abs(far["l_dbc"] - est["l_dbc"] + 6.02) < 0.05


def test_leeson_matches_tank_closed_form():
    # Leeson with F = 1, Q = R / (w0 L) and P = V^2 / 2R is the tank-only result
    q = R / (2 * np.pi * F0 * L)
    p_signal = VPK ** 2 / (2 * R)
    ref = closed_form_dbc()
    got = pn.leeson_dbc(F0, FOFF, q, p_signal, 1.0, TEMP)
    print(f"Leeson F = 1: {got:.2f} dBc/Hz, closed form {ref:.2f} dBc/Hz")
    assert got == pytest.approx(ref, abs=1e-6)
    assert pn.leeson_dbc(F0, FOFF, q, p_signal, 4.0, TEMP) - got == pytest.approx(6.0206, abs=1e-3)
    assert pn.leeson_dbc(F0, FOFF, 2 * q, p_signal, 1.0, TEMP) - got == pytest.approx(-6.0206, abs=1e-3)
    for bad in [(F0, FOFF, q, p_signal, 0.5, TEMP), (F0, FOFF, 0.0, p_signal, 1.0, TEMP),
                (F0, FOFF, q, -p_signal, 1.0, TEMP), (F0, FOFF, q, p_signal, 1.0, float("nan"))]:
        with pytest.raises(ValueError):
            pn.leeson_dbc(*bad)


def test_phase_noise_dbc_formula():
    c = pn.tank_capacitance(F0, L)
    d = 4 * K * TEMP / R
    ref = closed_form_dbc()
    assert pn.phase_noise_dbc(d, 0.5, FOFF, VPK, c) == pytest.approx(ref, abs=1e-9)
    assert pn.phase_noise_dbc({"a": d / 4, "b": 3 * d / 4}, 0.5, FOFF, VPK, c) == \
        pytest.approx(ref, abs=1e-9)
    # double the swing: 6 dB better
    assert pn.phase_noise_dbc(d, 0.5, FOFF, 2 * VPK, c) == pytest.approx(ref - 6.0206, abs=1e-3)
    for bad in [(0.0, 0.5, FOFF, VPK, c), (d, 0.0, FOFF, VPK, c), (d, 0.5, -FOFF, VPK, c),
                (d, 0.5, FOFF, 0.0, c), (d, 0.5, FOFF, VPK, 0.0), ({"a": -d}, 0.5, FOFF, VPK, c),
                (float("nan"), 0.5, FOFF, VPK, c)]:
        with pytest.raises(ValueError):
            pn.phase_noise_dbc(*bad)


def test_read_noise_three_devices():
    d = pn.read_noise(CASES / "noise_three_devices.txt", 2.44e9)
    print("densities at 2.44 GHz:", {k: f"{v:.3e}" for k, v in d.items()})
    # row 2.44 GHz: inoise / onoise = 1.8e-11 / 9e-9 = 2e-3 A/V
    assert set(d) == {XM1, XM2, "onoise_r1"}
    assert d[XM1] == pytest.approx((8e-9 * 2e-3) ** 2, rel=1e-6, abs=0)
    assert d[XM2] == pytest.approx((4e-9 * 2e-3) ** 2, rel=1e-6, abs=0)
    assert d["onoise_r1"] == pytest.approx((1e-9 * 2e-3) ** 2, rel=1e-6, abs=0)
    # nearest row: 2.35 GHz falls on the 2.30 GHz row (gain 1e-11 / 4.5e-9)
    d1 = pn.read_noise(CASES / "noise_three_devices.txt", 2.35e9)
    assert d1[XM1] == pytest.approx((4e-9 * 1e-11 / 4.5e-9) ** 2, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        pn.read_noise(CASES / "noise_three_devices.txt", 5e9)  # outside the sweep


@pytest.mark.parametrize("name", GARBLED)
def test_read_noise_garbled(name):
    print("garbled:", name)
    with pytest.raises(ValueError):
        pn.read_noise(CASES / name, 2.44e9)


def test_read_noise_missing_file():
    with pytest.raises(FileNotFoundError):
        pn.read_noise(CASES / "no_such_noise.txt", 2.44e9)


def test_estimate_no_oscillation():
    with pytest.raises(NoOscillation):
        pn.estimate(CASES / "noise_three_devices.txt", T, np.zeros_like(T), F0, L)


def test_estimate_top_three():
    est = pn.estimate(CASES / "noise_three_devices.txt", T, COS, F0, L)
    assert [n for n, _ in est["top"]] == [XM1, XM2, "onoise_r1"]
    assert est["density"] == pytest.approx((81e-9 * 4e-6) * 1e-9, rel=1e-6, abs=0)


# tail current noise turned into FM
KIT = -4.2e9
S_TAIL = 1.8e-10 ** 2


def load_bench():
    """benches/pn.py as a module, for its device patterns."""
    path = Path(__file__).parent.parent / "benches" / "pn.py"
    spec = importlib.util.spec_from_file_location("pn_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_tail_fm_closed_form():
    # Kit^2 S / (2 f^2) = 1.764e19 * 3.24e-20 / 1.8e13 = 3.175e-14
    got = pn.tail_fm_dbc(KIT, S_TAIL, FOFF)
    print(f"tail FM: {got:.3f} dBc/Hz")
    assert got == pytest.approx(-134.983, abs=0.01)
    assert pn.tail_fm_dbc(-KIT, S_TAIL, FOFF) == pytest.approx(got, abs=1e-12)
    # a lost or doubled factor 2 is 3 dB
    assert pn.tail_fm_dbc(KIT, 2 * S_TAIL, FOFF) - got == pytest.approx(3.0103, abs=1e-3)
    assert pn.tail_fm_dbc(2 * KIT, S_TAIL, FOFF) - got == pytest.approx(6.0206, abs=1e-3)
    assert pn.tail_fm_dbc(KIT, S_TAIL, 2 * FOFF) - got == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("args", [(None, S_TAIL, FOFF), ("abc", S_TAIL, FOFF),
                                  (float("nan"), S_TAIL, FOFF), (0.0, S_TAIL, FOFF),
                                  (KIT, -S_TAIL, FOFF), (KIT, 0.0, FOFF),
                                  (KIT, float("inf"), FOFF), (KIT, "1e-20", FOFF),
                                  (KIT, S_TAIL, 0.0), (KIT, S_TAIL, None)])
def test_tail_fm_bad_input(args):
    print("bad input:", args)
    with pytest.raises(ValueError):
        pn.tail_fm_dbc(*args)


def test_tail_gain_both_orders():
    # 1 MHz down for 240 uA up
    got = pn.tail_gain(2.4345e9, 2.4355e9, 7.41e-3, 7.17e-3)
    print(f"Kit {got:.4e} Hz/A")
    assert got == pytest.approx(-1e6 / 240e-6, rel=1e-6)
    assert pn.tail_gain(2.4355e9, 2.4345e9, 7.17e-3, 7.41e-3) == pytest.approx(got, rel=1e-12)
    assert pn.tail_gain(2.4355e9, 2.4345e9, 7.41e-3, 7.17e-3) == pytest.approx(-got, rel=1e-12)


@pytest.mark.parametrize("args", [(2.44e9, 2.44e9, 7.4e-3, 7.2e-3),
                                  (2.43e9, 2.44e9, 7.2e-3, 7.2e-3),
                                  (None, 2.44e9, 7.4e-3, 7.2e-3),
                                  (2.43e9, float("nan"), 7.4e-3, 7.2e-3),
                                  (2.43e9, 2.44e9, "7.4e-3 mA", 7.2e-3),
                                  (0.0, 2.44e9, 7.4e-3, 7.2e-3)])
def test_tail_gain_bad_pair(args):
    print("bad pair:", args)
    with pytest.raises(ValueError):
        pn.tail_gain(*args)


def test_power_sum():
    assert pn.power_sum_dbc(-130.0, -130.0) == pytest.approx(-126.9897, abs=1e-3)
    # unequal terms in both orders
    first = pn.power_sum_dbc(-131.95, -124.42)
    print(f"-131.95 and -124.42 dBc/Hz add to {first:.3f}")
    assert first == pytest.approx(-123.71, abs=0.01)
    assert pn.power_sum_dbc(-124.42, -131.95) == pytest.approx(first, abs=1e-12)
    assert pn.power_sum_dbc(-130.0) == pytest.approx(-130.0, abs=1e-12)
    for bad in [(), (-130.0, None), (-130.0, float("nan")), ("x", -130.0)]:
        with pytest.raises(ValueError):
            pn.power_sum_dbc(*bad)


def test_supply_noise_with_bench_patterns():
    bench = load_bench()
    # the buffer's bias leg, as the bench finds it by connectivity
    leg = bench.exclusion(["xvco.xbias.xmleg", "xvco.xbias.xmdio", "xvco.xbias.xmpd"])
    densities, flicker = pn.read_supply_noise(CASES / "noise_supply.txt", 3e6, 0.1,
                                              bench.TAIL_DEVICES, leg)
    print("tail current noise at 3 MHz:", {k: f"{v:.3e}" for k, v in densities.items()})
    # Mref 2e-11 V and Rf 1e-11 V across 0.1 ohm; the buffer leg, buffer and Rsup left out
    ref = "onoise.m.xvco.xcore.xmref.msky130_fd_pr__pfet_01v8"
    assert set(densities) == {ref, "onoise_r.xvco.xbias.xrf.rbody"}
    assert densities[ref] == pytest.approx(4e-20, rel=1e-6, abs=0)
    assert sum(densities.values()) == pytest.approx(5e-20, rel=1e-6, abs=0)
    assert flicker == pytest.approx(1e-20, rel=1e-6, abs=0)
    # the 2 MHz row holds 1.5 times the noise voltage
    low, _ = pn.read_supply_noise(CASES / "noise_supply.txt", 2.1e6, 0.1,
                                  bench.TAIL_DEVICES, leg)
    assert sum(low.values()) == pytest.approx(2.25 * 5e-20, rel=1e-6, abs=0)


def test_supply_noise_bad_input():
    with pytest.raises(ValueError):
        pn.read_supply_noise(CASES / "noise_supply.txt", 3e6, 0.1, r"\.xvco\.xnone\.")
    with pytest.raises(ValueError):
        pn.read_supply_noise(CASES / "noise_supply.txt", 3e6, 0.0, r"\.xvco\.")
    with pytest.raises(ValueError):
        pn.read_supply_noise(CASES / "noise_supply.txt", 30e6, 0.1, r"\.xvco\.")
    with pytest.raises(FileNotFoundError):
        pn.read_supply_noise(CASES / "no_such_noise.txt", 3e6, 0.1, r"\.xvco\.")


@pytest.mark.parametrize("name", GARBLED)
def test_supply_noise_garbled(name):
    print("garbled:", name)
    with pytest.raises(ValueError):
        pn.read_supply_noise(CASES / name, 2.44e9, 0.1, r"onoise")


def test_cycle_mean():
    # supply current with a 2 f0 ripple: its mean over whole cycles
    current = 7e-3 + 2e-3 * np.cos(2 * 2 * np.pi * F0 * T + 0.3)
    got = pn.cycle_mean(T, COS, current)
    print(f"mean supply current {got * 1e3:.5f} mA")
    assert got == pytest.approx(7e-3, rel=1e-4, abs=0)
    with pytest.raises(ValueError):
        pn.cycle_mean(T, COS, current[:-1])
    with pytest.raises(NoOscillation):
        pn.cycle_mean(T, np.zeros_like(T), current)
