"""Voltage stress of the 1.8 V devices on a synthetic deck of known answer"""

import os

import numpy as np
import pytest

from ermlc import netlist, stress

DECK = os.path.join(os.path.dirname(__file__), "cases", "stress_deck.sp")
PERIOD = 1 / 2.4e9


def waves(t):
    """Node voltages whose worst stress is 2.3 V gate to source on xp.xmp at the sine's peak."""
    phase = np.sin(2 * np.pi * t / PERIOD)
    return {"time": t, "vdd": np.full_like(t, 1.8), "na": 0.9 + 0.8 * phase,
            "nb": 0.7 - 1.2 * phase, "bias": np.full_like(t, 1.0), "xp.mid": np.full_like(t, 0.2)}


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:>18}" for name in names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:18.10e}" for value in row) + "\n")


def devices(text=None, tmp_path=None):
    path = DECK
    if text is not None:
        path = tmp_path / "deck.sp"
        path.write_text(text)
    return stress.rated_devices(netlist.read(str(path), title=True))


def test_rated_devices_and_nodes():
    found = devices()
    assert [d.name for d in found] == ["xp.xmn", "xp.xmp", "xp.xms", "xp.xmd"]
    assert stress.needed_nodes(found) == ["bias", "na", "nb", "vdd", "xp.mid"]


def test_known_answer():
    t = np.linspace(0, 4 * PERIOD, 801)
    worst = stress.worst(devices(), waves(t), 0, t[-1])
    assert worst.volts == pytest.approx(2.3, abs=1e-9)
    assert worst.device == "xp.xmp"
    assert worst.pair == ("g", "s")
    assert worst.time == pytest.approx(PERIOD / 4, abs=PERIOD / 200)
    assert "gate to source of xp.xmp (pfet_01v8)" in worst.describe()


def test_negative_voltage_counts_by_magnitude():
    # the pfet's 2.3 V is VGS = -2.3 V: a signed maximum would read the nfet's 1.9 V
    t = np.linspace(0, 4 * PERIOD, 801)
    data = waves(t)
    assert np.min(data["nb"] - data["vdd"]) == pytest.approx(-2.3)
    assert stress.worst(devices(), data, 0, t[-1]).volts == pytest.approx(2.3)


def test_swapped_drain_and_source_still_caught(tmp_path):
    with open(DECK) as handle:
        text = handle.read().replace("XMp a b vdd vdd", "XMp vdd b a vdd")
    t = np.linspace(0, 4 * PERIOD, 801)
    worst = stress.worst(devices(text, tmp_path), waves(t), 0, t[-1])
    assert worst.volts == pytest.approx(2.3, abs=1e-9)
    assert (worst.device, worst.pair) == ("xp.xmp", ("g", "d"))


def test_only_the_window_counts():
    t = np.linspace(0, 4 * PERIOD, 801)
    data = waves(t)
    data["xp.mid"] = data["xp.mid"].copy()
    data["xp.mid"][10] = -3.0  # spike before the window
    assert stress.worst(devices(), data, PERIOD, t[-1]).volts == pytest.approx(2.3)
    assert stress.worst(devices(), data, 0, t[-1]).volts == pytest.approx(4.0)  # bias 1.0 V over -3 V


def test_missing_node_fails():
    t = np.linspace(0, 4 * PERIOD, 801)
    data = waves(t)
    del data["xp.mid"]
    with pytest.raises(ValueError, match="not saved: xp.mid"):
        stress.worst(devices(), data, 0, t[-1])


def test_empty_window_fails():
    t = np.linspace(0, 4 * PERIOD, 801)
    with pytest.raises(ValueError, match="too few points"):
        stress.worst(devices(), waves(t), 5 * PERIOD, 6 * PERIOD)


def test_no_rated_device_fails(tmp_path):
    text = "* nothing rated\nXMh hv a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.end\n"
    with pytest.raises(ValueError, match="no 1.8 V"):
        devices(text, tmp_path)


def test_read_nodes_names(tmp_path):
    t = np.linspace(0, PERIOD, 11)
    columns = {"time": t, "v(vdd)": np.full_like(t, 1.8), "XP.MID": t, "vsup#branch": t}
    write_wrdata(tmp_path / "nodes.txt", columns)
    data = stress.read_nodes(tmp_path / "nodes.txt")
    assert set(data) == {"time", "vdd", "xp.mid", "vsup#branch"}


@pytest.mark.parametrize("damage", ["text", "short row", "nan", "empty"])
def test_garbled_waveform_fails(tmp_path, damage):
    t = np.linspace(0, 4 * PERIOD, 101)
    path = tmp_path / "nodes.txt"
    write_wrdata(path, waves(t))
    lines = path.read_text().splitlines()
    if damage == "text":
        lines[5] = lines[5].replace("e", "x", 1)
    elif damage == "short row":
        lines[7] = " ".join(lines[7].split()[:-1])
    elif damage == "nan":
        parts = lines[9].split()
        parts[2] = "nan"
        lines[9] = " ".join(parts)
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        stress.read_nodes(path)


def test_cell_leaves_out_devices_outside_its_instance(tmp_path):
    with open(DECK) as handle:
        text = handle.read()
    bench = text.replace("Xp vdd 0 na nb bias pair",
                         "Xp vdd 0 na nb bias pair\nXMload nb na 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15")
    everything = [d.name for d in devices(bench, tmp_path)]
    assert "xmload" in everything
    inside = stress.rated_devices(netlist.read(str(tmp_path / "deck.sp"), title=True), "pair")
    assert [d.name for d in inside] == ["xp.xmn", "xp.xmp", "xp.xms", "xp.xmd"]
    assert inside[0].nets[:2] == ("na", "nb")


def test_cell_must_have_one_instance(tmp_path):
    with open(DECK) as handle:
        text = handle.read()
    twice = text.replace("Xp vdd 0 na nb bias pair", "Xp vdd 0 na nb bias pair\nXq vdd 0 nc nd bias pair")
    path = tmp_path / "deck.sp"
    path.write_text(twice)
    with pytest.raises(ValueError, match="2 instances of pair"):
        stress.rated_devices(netlist.read(str(path), title=True), "pair")
    with pytest.raises(ValueError, match="0 instances of ermlc"):
        stress.rated_devices(netlist.read(DECK, title=True), "ermlc")
