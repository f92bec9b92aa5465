"""Clock path figures on synthetic waveforms"""

import os

import numpy as np
import pytest

from ermlc import clock

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
STEP = 2e-12


def square(t, f, duty=0.5, low=0.0, high=VDD, rise=20e-12):
    """A clock with straight edges of the given rise time and duty cycle at mid-swing."""
    phase = (t * f) % 1.0
    period = 1 / f
    edge = rise / period
    high_share = np.clip(phase / edge + 0.5, 0, 1)
    fall_share = np.clip((duty - phase) / edge + 0.5, 0, 1)
    level = np.minimum(high_share, fall_share)
    level = np.where(phase > duty + edge, 0, level)
    return low + (high - low) * level


def times(stop=30e-9):
    return np.arange(0, stop, STEP)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_duty_reads_known_values_both_ways():
    print("duty of a 40 % and a 60 % clock")
    t = times()
    assert clock.duty_pct(t, square(t, 2.4e9, 0.40), VDD / 2) == pytest.approx(40, abs=0.3)
    assert clock.duty_pct(t, square(t, 2.4e9, 0.60), VDD / 2) == pytest.approx(60, abs=0.3)


def test_duty_needs_whole_periods():
    t = times(3e-9)
    with pytest.raises(clock.ClockError):
        clock.duty_pct(t, square(t, 1e9), VDD / 2)


def test_swing_is_a_share_of_vdd():
    print("swing of a rail-to-rail and a half-swing clock")
    t = times()
    assert clock.swing_pct(square(t, 2.4e9), VDD) == pytest.approx(100, abs=0.1)
    assert clock.swing_pct(square(t, 2.4e9, high=VDD / 2), VDD) == pytest.approx(50, abs=0.1)
    with pytest.raises(clock.ClockError):
        clock.swing_pct(square(t, 2.4e9), 0)


def test_toggle_ratio_catches_a_wrong_division():
    print("a divide-by-2 load and a divide-by-3 one")
    t = times()
    fast = square(t, 2.4e9)
    counted, periods = clock.periods_ratio(t, fast, square(t, 1.2e9), VDD / 2)
    assert counted == 2 * periods and periods >= 30
    counted, periods = clock.periods_ratio(t, fast, square(t, 0.8e9), VDD / 2)
    assert counted / periods == pytest.approx(3)


def test_count_error_of_the_prescaler():
    print("tank against f/16 and against f/15")
    t = times(40e-9)
    tank = np.sin(2 * np.pi * 2.78e9 * t)
    error, fast, slow = clock.count_error(t, tank, square(t, 2.78e9 / 16), VDD / 2,
                                          reference=0.0)
    assert error == 0 and fast == 16 * slow
    error, _, slow = clock.count_error(t, tank, square(t, 2.78e9 / 15), VDD / 2, reference=0.0)
    assert error == -slow


def test_still_output_has_no_edges():
    t = times()
    assert clock.edges(t, np.full_like(t, 1e-4), VDD / 2) == 0
    assert clock.edges(t, square(t, 1e9), VDD / 2) in (59, 60)


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_metered_top_moves_only_the_prescaler_supply():
    print("the prescaler's vdd behind its own ammeter")
    text = clock.metered_top(read_case("pre_top_one.spice"))
    lines = text.splitlines()
    assert "Xpre vdd_pre vss ckp ckn pre_en fdiv ermlc_pre" in lines
    meter = lines.index("Xpre vdd_pre vss ckp ckn pre_en fdiv ermlc_pre") + 1
    assert lines[meter] == "Vmeter_pre vdd vdd_pre 0"
    assert "Xdbuf vdd vss tp tn en ckp ckn ermlc_dbuf" in lines
    assert ".include ermlc_ind.spice" in lines
    assert text.count("vdd_pre") == 2


@pytest.mark.parametrize("case", ["pre_top_none.spice", "pre_top_two.spice",
                                  "pre_top_vss_first.spice"])
def test_metered_top_refuses_a_top_it_cannot_split(case):
    print(f"top case {case}")
    with pytest.raises(clock.ClockError):
        clock.metered_top(read_case(case))


F_TANK = 2.4e9


def make_pre_folder(folder, divide=16, standby_ua=0.05, running_ua=120.0, overshoot=0.0):
    """Tables of the pre bench: the tank, ckp at f0, fdiv at f0/divide (still in the last run),
    the harness's supply current and the prescaler's ammeter as constants, and the node
    voltages of the case deck's one prescaler inverter."""
    with open(os.path.join(CASES, "pre_deck.sp")) as source:
        deck = source.read()
    with open(os.path.join(folder, "pre.sp"), "w") as target:
        target.write(deck)
    t = times(40e-9)
    for index in range(1, 6):
        standby = index == 5
        clock_wave = square(t, F_TANK)
        divided = np.zeros_like(t) if standby else square(t, F_TANK / divide)
        own = (standby_ua if standby else running_ua) * 1e-6
        write_table(os.path.join(folder, f"pre_{index}.txt"), {
            "time": t, "vtank": np.sin(2 * np.pi * F_TANK * t), "supply": np.full_like(t, VDD),
            "clock": clock_wave, "divided": divided, "isup": np.full_like(t, 8e-3),
            "ipre": np.full_like(t, own)})
        fdiv = divided.copy()
        if index == 2:
            fdiv[len(t) - 100] = VDD + overshoot
        write_table(os.path.join(folder, f"pre_nodes_{index}.txt"), {
            "time": t, "v(ckp)": clock_wave, "v(fdiv)": fdiv,
            "v(xvco.vdd_pre)": np.full_like(t, VDD)})


def test_pre_post_reads_known_figures(tmp_path, capsys):
    print("pre post on f0/16, 120 uA running, 0.05 uA held, 0.12 V over vdd in run 2")
    make_pre_folder(tmp_path, overshoot=0.12)
    clock.pre(str(tmp_path))
    out = capsys.readouterr().out
    assert figures(out, "count_error") == [0] * 4
    assert figures(out, "standby_ua") == [pytest.approx(0.05, rel=1e-3)]
    assert figures(out, "running_ua") == [pytest.approx(120, rel=1e-3)] * 4
    assert figures(out, "standby_edges") == [0]
    assert figures(out, "power_cal_mw") == [pytest.approx(14.4, rel=1e-3)] * 4
    # The case deck's own load outside the prescaler has a node that is not saved, so the
    # post would fail if it counted that load.
    vmax = figures(out, "vmax_v")
    assert len(vmax) == 5
    assert vmax[1] == pytest.approx(1.92, abs=1e-3)
    assert max(vmax[:1] + vmax[2:]) == pytest.approx(1.8, abs=1e-3)


def test_pre_post_shows_a_wrong_division(tmp_path, capsys):
    make_pre_folder(tmp_path, divide=8)
    clock.pre(str(tmp_path))
    errors = figures(capsys.readouterr().out, "count_error")
    assert errors and all(error < -1 for error in errors)


def test_pre_post_fails_on_missing_or_garbled_input(tmp_path):
    print("missing node table, missing ammeter column, garbled table")
    make_pre_folder(tmp_path)
    os.remove(os.path.join(tmp_path, "pre_nodes_3.txt"))
    with pytest.raises(OSError):
        clock.pre(str(tmp_path))
    make_pre_folder(tmp_path)
    t = times(40e-9)
    write_table(os.path.join(tmp_path, "pre_4.txt"), {
        "time": t, "vtank": np.sin(2 * np.pi * F_TANK * t), "supply": np.full_like(t, VDD),
        "clock": square(t, F_TANK), "divided": square(t, F_TANK / 16),
        "isup": np.full_like(t, 8e-3)})
    with pytest.raises(clock.ClockError):
        clock.pre(str(tmp_path))
    make_pre_folder(tmp_path)
    with open(os.path.join(tmp_path, "pre_5.txt"), "w") as target:
        target.write(read_case("clock_garbled.txt"))
    with pytest.raises(ValueError):
        clock.pre(str(tmp_path))


def make_dbuf_folder(folder, duty=(0.5, 0.5), divide=2):
    t = times()
    for index in range(1, 5):
        f = (2.2e9, 2.4e9, 2.6e9, 2.75e9)[index - 1]
        write_table(os.path.join(folder, f"dbuf_{index}.txt"), {
            "time": t, "supply": np.full_like(t, VDD),
            "clockp": square(t, f, duty[0]), "clockn": square(t, f, duty[1]),
            "halfp": square(t, f / divide), "halfn": square(t, f / 2)})


def figures(text, name):
    return [float(line.split("=")[1]) for line in text.splitlines()
            if line.startswith(name + " =")]


def test_dbuf_post_prints_every_side(tmp_path, capsys):
    print("dbuf post on unequal duty cycles in both orders")
    for duty in ((0.47, 0.53), (0.53, 0.47)):
        make_dbuf_folder(tmp_path, duty)
        clock.dbuf(str(tmp_path))
        out = capsys.readouterr().out
        duties = figures(out, "duty_pct")
        assert len(duties) == 8
        assert min(duties) == pytest.approx(47, abs=0.3)
        assert max(duties) == pytest.approx(53, abs=0.3)
        assert figures(out, "toggle_ratio") == [2.0] * 8


def test_dbuf_post_shows_a_wrong_division(tmp_path, capsys):
    make_dbuf_folder(tmp_path, divide=4)
    clock.dbuf(str(tmp_path))
    ratios = figures(capsys.readouterr().out, "toggle_ratio")
    assert ratios.count(4.0) == 4 and ratios.count(2.0) == 4


def test_dbuf_post_fails_on_missing_or_garbled_input(tmp_path):
    print("missing run, garbled and empty tables")
    make_dbuf_folder(tmp_path)
    os.remove(os.path.join(tmp_path, "dbuf_3.txt"))
    with pytest.raises(OSError):
        clock.dbuf(str(tmp_path))
    for case in ("clock_garbled.txt", "clock_empty.txt"):
        make_dbuf_folder(tmp_path)
        with open(os.path.join(CASES, case)) as source:
            text = source.read()
        with open(os.path.join(tmp_path, "dbuf_2.txt"), "w") as target:
            target.write(text)
        with pytest.raises(ValueError):
            clock.dbuf(str(tmp_path))


def test_dbuf_post_fails_on_a_short_run(tmp_path):
    t = times(10e-9)
    for index in range(1, 5):
        write_table(os.path.join(tmp_path, f"dbuf_{index}.txt"), {
            "time": t, "supply": np.full_like(t, VDD), "clockp": square(t, 2.4e9),
            "clockn": square(t, 2.4e9), "halfp": square(t, 1.2e9), "halfn": square(t, 1.2e9)})
    with pytest.raises(clock.ClockError):
        clock.dbuf(str(tmp_path))
