"""Start-up post (ermlc.startup) on synthetic bench folders from tests/cases/make_startup_cases.py."""

import importlib.util
import math
import os

import numpy as np
import pytest

from ermlc import startup

HERE = os.path.dirname(__file__)
spec = importlib.util.spec_from_file_location("make_startup_cases",
                                              os.path.join(HERE, "cases", "make_startup_cases.py"))
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def figures(text):
    out = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            out[name] = float(value)
    return out


def run_both(folder):
    """The start-up post and the power-up post on one folder, as the two benches run them."""
    startup.startup(folder, cases.VDD)
    startup.powerups(folder)


def run_case(tmp_path, kind, capsys):
    folder = tmp_path / kind
    cases.write_case(str(folder), kind)
    startup.startup(folder, cases.VDD)
    return figures(capsys.readouterr().out)


def test_ok_case_gives_the_closed_form(tmp_path, capsys):
    got = run_case(tmp_path, "ok", capsys)
    expect = cases.t90_expected() * 1e9
    print(f"t90 {got['t90_ns']:.3f} ns, closed form {expect:.3f} ns")
    # the envelope is sampled once a half period (0.2 ns): within 0.3 ns
    assert got["t90_ns"] == pytest.approx(expect, abs=0.3)
    assert got["amp_a_mvpk"] == pytest.approx(500, rel=0.01)
    # the supply current ramps to 7.2 mA over 30 ns in the case: full at 50 and 100 ns
    assert got["isup_50ns_ma"] == pytest.approx(7.2, rel=1e-3)
    assert got["isup_100ns_ma"] == pytest.approx(7.2, rel=1e-3)


def test_powerup_gives_the_closed_form(tmp_path, capsys):
    cases.write_case(str(tmp_path), "ok")
    startup.powerups(tmp_path)
    got = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()
           if line.startswith("powerup_us = ")]
    expect = [cases.powerup_expected(name) * 1e6 for name in ("low", "high")]
    print(f"power-up {got} us, closed form {expect} us")
    # run C (100 ns) first, then run D (200 ns): 0.491 and 0.882 us, sampled every ns
    assert got == pytest.approx(expect, abs=2e-3)


def test_settle_time_from_above_and_below():
    t = np.arange(1, 2001) * 1e-9
    for sign in (1, -1):
        v = 0.6 + sign * 0.1 * np.exp(-t / 100e-9)
        settle = startup.settle_time(t, v, 0.6, 0.001, 0.0)
        assert settle == pytest.approx(100e-9 * math.log(100), abs=2e-9)


# nokick: design review DR4, with no seed a symmetric netlist does not start; the bench must fail
@pytest.mark.parametrize("kind, error, match", [
    ("nokick", startup.BenchError, "kick"),
    ("dead", ValueError, None),
    ("weakkick", startup.BenchError, "thermal noise"),
    ("unsettled", startup.BenchError, "not settled"),
    ("drifting", startup.BenchError, "not settled"),
    ("bypassed", startup.BenchError, "bypass"),
    ("quiet", startup.BenchError, "does not oscillate"),
])
def test_bad_case_fails(tmp_path, kind, error, match):
    cases.write_case(str(tmp_path), kind)
    with pytest.raises(error, match=match):
        run_both(tmp_path)


def test_kick_density_of_a_held_gaussian():
    rng = np.random.default_rng(3)
    hold, n, sigma = 18.5e-12, 40000, 2e-6
    t = np.arange(n * 4) * hold / 4
    i = np.repeat(rng.standard_normal(n) * sigma, 4)
    density, measured_hold = startup.kick_density(t, i)
    assert measured_hold == pytest.approx(hold, rel=0.01)
    assert density == pytest.approx(2 * sigma ** 2 * hold, rel=0.05)


@pytest.mark.parametrize("name", ["startup_c4_v085_a.txt", "startup_c7_v150_b.txt",
                                  "startup_c7_v150_noise.txt", "startup_powerup_high.txt",
                                  "startup_powerup_low_op.txt"])
def test_missing_file_fails(tmp_path, name):
    cases.write_case(str(tmp_path), "ok")
    os.remove(tmp_path / name)
    with pytest.raises(OSError):
        run_both(tmp_path)


@pytest.mark.parametrize("name", ["startup_c7_v150_b.txt", "startup_powerup_low.txt"])
def test_garbled_file_fails(tmp_path, name):
    cases.write_case(str(tmp_path), "ok")
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        run_both(tmp_path)


def test_supply_short_of_its_level_fails(tmp_path):
    cases.write_case(str(tmp_path), "ok")
    path = tmp_path / "startup_powerup_low_op.txt"
    path.write_text(path.read_text().replace("1.80000000e+00 1.80000000e+00",
                                             "1.80000000e+00 2.10000000e+00", 1))
    with pytest.raises(startup.BenchError, match="never reaches"):
        run_both(tmp_path)


def test_noise_without_inductor_fails(tmp_path):
    cases.write_case(str(tmp_path), "ok")
    path = tmp_path / "startup_c4_v085_noise.txt"
    path.write_text(path.read_text().replace("xind", "xother"))
    with pytest.raises(startup.BenchError, match="inductor"):
        startup.startup(tmp_path, cases.VDD)
