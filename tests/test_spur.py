"""Tests of ermlc.spur on synthetic FM and AM tones with known sidebands."""

import math
from pathlib import Path

import numpy as np
import pytest

from ermlc import spur

CASES = Path(__file__).parent / "cases"
F0 = 2.44e9
FM = 10e6
STEP = 1 / (F0 * 32)
DURATION = 5e-7              # 5 periods of FM, the fit takes the last 4


def grid(duration=DURATION, seed=5):
    """Time points in the manner of ngspice: the step swings slowly by 30 % about its
    nominal value, and a random 30 % comes on top."""
    rng = np.random.default_rng(seed)
    count = int(duration / STEP * 1.2) + 10
    steps = STEP * (1 + 0.3 * np.sin(np.arange(count) * 0.0137)) * rng.uniform(0.7, 1.3, count)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= duration]


def fm_tone(t, beta, fm=FM, amplitude=0.5, phase=0.3):
    return amplitude * np.sin(2 * np.pi * F0 * t + beta * np.sin(2 * np.pi * fm * t) + phase)


def exact_dbc(beta):
    return 20 * math.log10(spur.bessel(1, beta) / spur.bessel(0, beta))


def write_wrdata(path, t, v, names=("time", "vout")):
    """Write in the layout of ngspice wrdata with wr_singlescale and wr_vecnames, at its
    nine significant digits."""
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(f"{name:<15}" for name in names) + "\n")
        for row in zip(t, v):
            handle.write("".join(f" {x: .8e}" for x in row) + "\n")


# check the series against tabulated values
@pytest.mark.parametrize("order, x, value", [
    (0, 0.0, 1.0), (1, 0.0, 0.0),
    (0, 1.0, 0.7651976865579666), (1, 1.0, 0.4400505857449335),
    (0, 5.0, -0.1775967713143383), (1, 5.0, -0.3275791375914652),
    (0, 2.404825557695773, 0.0), (1, 3.831705970207512, 0.0),
    (0, 10.0, -0.2459357644513483), (1, 10.0, 0.0434727461688614),
])
def test_bessel_series(order, x, value):
    assert spur.bessel(order, x) == pytest.approx(value, abs=1e-12)


def test_sideband_of_small_index():
    assert spur.sideband_dbc(0.02) == pytest.approx(-40.0, abs=0.01)
    assert spur.sideband_dbc(1e-4) == pytest.approx(20 * math.log10(0.5e-4), abs=1e-6)


@pytest.mark.parametrize("beta", [0.0, -0.01, math.nan, math.inf, 11.0])
def test_sideband_rejects_index(beta):
    with pytest.raises(ValueError):
        spur.sideband_dbc(beta)


# read the sideband of synthetic FM tones
@pytest.mark.parametrize("beta, fm, periods", [
    (0.02, 10e6, 4), (0.005, 10e6, 4), (0.02, 30e6, 4), (0.3, 1e6, 3),
])
def test_reads_the_sideband(beta, fm, periods):
    t = grid((periods + 1) / fm)
    carrier, deviation = spur.deviation(t, fm_tone(t, beta, fm), fm, periods)
    dbc = spur.sideband_dbc(deviation / fm)
    print(f"beta {beta} at {fm / 1e6:g} MHz: {dbc:.3f} dBc, exact {exact_dbc(beta):.3f}, "
          f"deviation {deviation / 1e3:.2f} kHz, carrier {carrier / 1e9:.6f} GHz")
    assert dbc == pytest.approx(exact_dbc(beta), abs=0.5)
    assert deviation == pytest.approx(beta * fm, rel=0.02)
    assert carrier == pytest.approx(F0, rel=1e-5)


@pytest.mark.parametrize("first, second", [(0.02, 0.01), (0.01, 0.02)])
def test_factor_of_two_in_deviation(first, second):
    t = grid()
    readings = [spur.spur_dbc(t, fm_tone(t, beta), FM) for beta in (first, second)]
    step = readings[0] - readings[1]
    print(f"beta {first} reads {readings[0]:.2f} dBc, beta {second} reads {readings[1]:.2f} dBc")
    assert step == pytest.approx(20 * math.log10(first / second), abs=0.5)
    assert (readings[0] > readings[1] + 5) == (first > second)
    assert (readings[1] > readings[0] + 5) == (second > first)


def test_amplitude_ripple_alone_reads_low():
    # the 20 mV offset makes the crossing times follow the envelope on each edge
    t = grid()
    envelope = 0.5 * (1 + 0.1 * np.sin(2 * np.pi * FM * t))
    v = envelope * np.sin(2 * np.pi * F0 * t) + 0.02
    dbc = spur.spur_dbc(t, v, FM)
    print(f"10 % amplitude ripple, no FM: {dbc:.1f} dBc")
    assert dbc < -60


@pytest.mark.parametrize("phase", [0.0, math.pi / 4, math.pi / 2, 3 * math.pi / 4])
def test_other_modulation_frequency_reads_low(phase):
    # 200 kHz of deviation reads -40 dBc at 10 MHz; the same at 7 MHz leaks in through
    # the rectangular window of the fit, about 15 dB down over 4 periods
    t = grid()
    deviation = 0.02 * FM
    v = 0.5 * np.sin(2 * np.pi * F0 * t + deviation / 7e6 * np.sin(2 * np.pi * 7e6 * t + phase))
    dbc = spur.spur_dbc(t, v, FM)
    print(f"200 kHz of deviation at 7 MHz, phase {phase:.2f}: {dbc:.1f} dBc at 10 MHz")
    assert dbc < -50


def test_settle_time_limits_the_record():
    t = grid()
    v = fm_tone(t, 0.02)
    assert spur.spur_dbc(t, v, FM, periods=3, start=150e-9) == pytest.approx(-40.0, abs=0.5)
    with pytest.raises(ValueError, match="modulation periods"):
        spur.deviation(t, v, FM, periods=4, start=150e-9)


# reject records that cannot be measured
def test_too_short_record_fails():
    t = grid()
    with pytest.raises(ValueError, match="modulation periods"):
        spur.deviation(t, fm_tone(t, 0.02), FM, periods=6)


def test_flat_waveform_fails():
    t = grid()
    for level in (0.0, 0.9):
        with pytest.raises(spur.NoOscillation):
            spur.deviation(t, np.full_like(t, level), FM)


def test_small_waveform_fails():
    t = grid()
    with pytest.raises(spur.NoOscillation, match="amplitude"):
        spur.deviation(t, fm_tone(t, 0.02, amplitude=2e-4), FM)


def test_noise_fails():
    t = grid()
    v = np.random.default_rng(11).normal(0.0, 0.01, t.size)
    with pytest.raises(spur.NoOscillation, match="irregular"):
        spur.deviation(t, v, FM)


def test_too_few_carrier_cycles_fails():
    t = grid(5e-6 / 200)
    with pytest.raises(ValueError, match="carrier cycles"):
        spur.deviation(t, fm_tone(t, 0.02, fm=200e6), 200e6)


def test_nan_and_time_order_fail():
    t = grid()
    v = fm_tone(t, 0.02)
    bad = v.copy()
    bad[1000] = math.nan
    with pytest.raises(ValueError):
        spur.deviation(t, bad, FM)
    backwards = t.copy()
    backwards[[1000, 1001]] = backwards[[1001, 1000]]
    with pytest.raises(ValueError, match="increasing"):
        spur.deviation(backwards, v, FM)
    repeated = t.copy()
    repeated[1001] = repeated[1000]
    with pytest.raises(ValueError, match="increasing"):
        spur.deviation(repeated, v, FM)


@pytest.mark.parametrize("fm, periods", [(0.0, 4), (-FM, 4), (math.nan, 4), (FM, 0), (FM, 2.5)])
def test_bad_arguments_fail(fm, periods):
    t = grid()
    with pytest.raises(ValueError):
        spur.deviation(t, fm_tone(t, 0.02), fm, periods)


# read files and run the command
def test_read_and_main(tmp_path, capsys):
    t = grid()
    path = tmp_path / "spur_tran.txt"
    write_wrdata(path, t, fm_tone(t, 0.02))
    time, v = spur.read(path)
    assert time.size == t.size and v.size == t.size
    assert spur.main([str(path), "--fm", "10e6"]) == 0
    out = capsys.readouterr().out
    print(out)
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert set(figures) == {"spur_dbc", "dev_khz"}
    assert float(figures["spur_dbc"]) == pytest.approx(-40.0, abs=0.5)
    assert float(figures["dev_khz"]) == pytest.approx(200.0, rel=0.02)


@pytest.mark.parametrize("name", ["spur_empty.txt", "spur_text_in_number.txt", "spur_nan.txt",
                                  "spur_three_columns.txt", "spur_repeated_name.txt",
                                  "spur_no_header.txt"])
def test_read_rejects(name):
    print("garbled:", name)
    with pytest.raises(ValueError):
        spur.read(CASES / name)


def test_read_missing_file():
    with pytest.raises(FileNotFoundError):
        spur.read(CASES / "spur_no_such_file.txt")


@pytest.mark.parametrize("name", ["spur_no_such_file.txt", "spur_empty.txt",
                                  "spur_text_in_number.txt", "spur_nan.txt",
                                  "spur_three_columns.txt", "spur_repeated_name.txt",
                                  "spur_no_header.txt", "spur_short.txt"])
def test_main_fails_on_bad_file(name, capsys):
    assert spur.main([str(CASES / name), "--fm", "10e6"]) != 0
    error = capsys.readouterr().err
    print(name, "->", error.strip())
    assert error.startswith("spur: ")


def test_main_fails_on_flat_and_short_records(tmp_path):
    t = grid()
    flat = tmp_path / "spur_flat.txt"
    write_wrdata(flat, t, np.zeros_like(t))
    assert spur.main([str(flat), "--fm", "10e6"]) != 0
    good = tmp_path / "spur_tran.txt"
    write_wrdata(good, t, fm_tone(t, 0.02))
    assert spur.main([str(good), "--fm", "10e6", "--periods", "6"]) != 0


def test_main_needs_fm(tmp_path):
    with pytest.raises(SystemExit) as exit_status:
        spur.main([str(CASES / "spur_short.txt")])
    assert exit_status.value.code != 0


# carrier drift and the supply record
def drifting_tone(t, beta, drift_hz, fm=FM):
    # the carrier moves linearly by drift_hz over the record, as the bias filter settles
    span = t[-1] - t[0]
    phase = 2 * np.pi * (F0 * t + drift_hz * t * t / (2 * span))
    return 0.5 * np.sin(phase + beta * np.sin(2 * np.pi * fm * t))


@pytest.mark.parametrize("drift_hz", [500e3, -500e3])
def test_drift_does_not_leak_into_the_tone(drift_hz):
    # over one period, a ramp left in the fit would read about a third of its span as tone
    t = grid(2.6e-7)
    carrier, deviation = spur.deviation(t, drifting_tone(t, 0.01, drift_hz), FM, 1,
                                        start=1.5e-7)
    print(f"drift {drift_hz / 1e3:+.0f} kHz: deviation {deviation / 1e3:.2f} kHz, 100 expected")
    assert deviation == pytest.approx(100e3, rel=0.05)
    middle = t[-1] - 0.5 / FM
    assert carrier == pytest.approx(F0 + drift_hz * middle / t[-1], abs=2e3)


@pytest.mark.parametrize("first, second", [(0.01, 0.02), (0.02, 0.01)])
def test_supply_ripple_reads_its_peak(first, second):
    t = grid(2.6e-7)
    readings = [spur.supply_ripple(t, 1.8 + peak * np.sin(2 * np.pi * FM * t + 0.7), FM, 1)
                for peak in (first, second)]
    assert readings[0] == pytest.approx(first, rel=1e-3)
    assert readings[1] == pytest.approx(second, rel=1e-3)


def test_supply_ripple_rejects_a_short_record():
    t = grid(0.5e-7)
    with pytest.raises(ValueError, match="shorter"):
        spur.supply_ripple(t, 1.8 + 0.01 * np.sin(2 * np.pi * FM * t), FM, 1)


def write_ripple_run(folder, ripple=0.01, beta=0.005):
    t = grid(2.6e-7)
    tank, supply = folder / "spur_tank.txt", folder / "spur_supply.txt"
    write_wrdata(tank, t, fm_tone(t, beta), ("time", "vtank"))
    write_wrdata(supply, t, 1.8 + ripple * np.cos(2 * np.pi * FM * t), ("time", "vsupplied"))
    return tank, supply


def test_main_with_supply_prints_the_sensitivity(tmp_path, capsys):
    tank, supply = write_ripple_run(tmp_path)
    arguments = [str(tank), "--fm", "10e6", "--periods", "1", "--start", "150e-9",
                 "--supply", str(supply), "--ripple", "0.01"]
    assert spur.main(arguments) == 0
    out = capsys.readouterr().out
    print(out)
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert set(figures) == {"spur_dbc", "dev_khz", "ripple_mv", "mhz_per_v"}
    assert float(figures["dev_khz"]) == pytest.approx(50.0, rel=0.02)
    assert float(figures["ripple_mv"]) == pytest.approx(10.0, rel=1e-3)
    assert float(figures["mhz_per_v"]) == pytest.approx(5.0, rel=0.02)


@pytest.mark.parametrize("asked", ["0.02", "0.005", "0", "-0.01"])
def test_main_fails_on_the_wrong_ripple(tmp_path, capsys, asked):
    tank, supply = write_ripple_run(tmp_path)
    arguments = [str(tank), "--fm", "10e6", "--periods", "1", "--supply", str(supply),
                 "--ripple", asked]
    assert spur.main(arguments) != 0
    assert capsys.readouterr().err.startswith("spur: ")


@pytest.mark.parametrize("name", ["spur_no_such_file.txt", "spur_nan.txt", "spur_three_columns.txt",
                                  "spur_short.txt"])
def test_main_fails_on_a_bad_supply_record(tmp_path, capsys, name):
    tank, _ = write_ripple_run(tmp_path)
    arguments = [str(tank), "--fm", "10e6", "--periods", "1", "--supply", str(CASES / name),
                 "--ripple", "0.01"]
    assert spur.main(arguments) != 0
    print(name, "->", capsys.readouterr().err.strip())


def test_main_needs_supply_and_ripple_together(tmp_path):
    tank, supply = write_ripple_run(tmp_path)
    for extra in (["--supply", str(supply)], ["--ripple", "0.01"]):
        with pytest.raises(SystemExit) as exit_status:
            spur.main([str(tank), "--fm", "10e6", *extra])
        assert exit_status.value.code != 0
