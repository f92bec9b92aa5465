"""Bench post scripts: loop gain at resonance, pushing and the settle guard."""

import os
from types import SimpleNamespace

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


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([np.broadcast_to(columns[name], np.shape(columns[names[0]]))
                            for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:>18}" for name in names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:18.10e}" for value in row) + "\n")


def loopgain_file(path, g_net, gm_n=40e-3, gm_p=30e-3, gm_n2=None, gm_p2=None):
    f = np.linspace(1.8e9, 3.2e9, 701)
    yre, yim = tank(f, g_net)
    columns = {"frequency": f, "yre": yre, "yim": yim, "gmn1v": gm_n, "gmp1v": gm_p,
               "gmn2v": gm_n if gm_n2 is None else gm_n2, "gmp2v": gm_p if gm_p2 is None else gm_p2}
    write_wrdata(path, columns)
    return path


def test_loopgain_run_known_gain(tmp_path):
    run = post.loopgain_run(loopgain_file(tmp_path / "loopgain_1.txt", -23e-3))
    assert run["f0"] == pytest.approx(2.44e9, rel=1e-4)
    assert run["g_net"] == pytest.approx(-23e-3, rel=1e-6)
    assert run["loss"] == pytest.approx(12e-3, rel=1e-5)
    assert run["gain"] == pytest.approx(35 / 12, rel=1e-5)


def test_loopgain_run_uses_one_side_and_reports_the_other(tmp_path):
    path = loopgain_file(tmp_path / "loopgain_1.txt", -23e-3, gm_n2=41e-3, gm_p2=29e-3)
    run = post.loopgain_run(path)
    assert (run["gm_n"], run["gm_p"], run["gm_n2"], run["gm_p2"]) == (40e-3, 30e-3, 41e-3, 29e-3)
    assert run["gain"] == pytest.approx(35 / 12, rel=1e-5)


def test_loopgain_run_fails_on_a_missing_column(tmp_path):
    path = loopgain_file(tmp_path / "loopgain_1.txt", -23e-3)
    text = path.read_text().replace("gmp2v", "gmpxv")
    path.write_text(text)
    with pytest.raises(ValueError, match="no column gmp2v"):
        post.loopgain_run(path)


def test_loopgain_run_fails_when_gm_moves_over_the_sweep(tmp_path):
    path = loopgain_file(tmp_path / "loopgain_1.txt", -23e-3, gm_n=np.linspace(40e-3, 41e-3, 701))
    with pytest.raises(ValueError, match="not one operating-point value"):
        post.loopgain_run(path)


def test_tail_headroom_in_saturation_and_triode():
    assert post.tail_headroom(0.328, [0.248]) == pytest.approx((0.328, 0.248, 0.080))
    # triode at bias is a figure, not an error: the review's ss_cold numbers
    vsd, vdsat, headroom = post.tail_headroom(0.061, [0.222])
    assert headroom == pytest.approx(-0.161)


def test_tail_headroom_takes_the_largest_magnitude():
    # extracted fingers each carry their own Vdsat, in either sign convention
    assert post.tail_headroom(0.3, [0.21, -0.25, 0.24])[1] == pytest.approx(0.25)


@pytest.mark.parametrize("vsd, vdsats", [(-0.1, [0.2]), (0.0, [0.2]), (0.3, []),
                                         (0.3, [0.0]), (float("nan"), [0.2]), (0.3, [np.inf])])
def test_tail_headroom_rejects_impossible_values(vsd, vdsats):
    with pytest.raises(ValueError):
        post.tail_headroom(vsd, vdsats)


def test_tail_headroom_file(tmp_path):
    write_wrdata(tmp_path / "tail_op.txt", {"v(vdd)": [1.8], "vsd": [0.3], "vdsat": [0.2]})
    assert post.tail_headroom_file(tmp_path / "tail_op.txt")[2] == pytest.approx(0.1)
    write_wrdata(tmp_path / "tail_op.txt", {"v(vdd)": [1.8], "vsd": [0.3]})
    with pytest.raises(ValueError):
        post.tail_headroom_file(tmp_path / "tail_op.txt")


@pytest.fixture(autouse=True)
def stress_case_cell(monkeypatch):
    """The stress case's deck holds the circuit in subcircuit pair, not ermlc, with its
    devices in no block: they count as the tank side."""
    monkeypatch.setattr(post, "IP_CELL", "pair")
    monkeypatch.setattr(post, "tank_side_devices", lambda devices: devices)


def osc_folder(folder, swing=1.2, drop=None, tank=None):
    """Five steady runs with node waveforms on the stress case's deck; tank, if given,
    replaces the third run's tank waveform."""
    with open(os.path.join(CASES, "stress_deck.sp")) as handle:
        (folder / "run.sp").write_text(handle.read())
    t = np.arange(0, 20e-9, 1 / 2.44e9 / 40)
    phase = np.sin(2 * np.pi * 2.44e9 * t)
    for index in range(1, 6):
        vtank = tank(t) if tank and index == 3 else phase
        write_wrdata(folder / f"osc_{index}.txt", {"time": t, "vtank": vtank, "vout": 0.8 * phase,
                                                   "isup": np.full_like(t, 7e-3)})
        nodes = {"time": t, "vdd": np.full_like(t, 1.8), "na": 0.9 + 0.8 * phase,
                 "nb": 0.7 - swing * phase, "bias": np.full_like(t, 1.0),
                 "xp.mid": np.full_like(t, 0.2), "vsup#branch": np.full_like(t, -7e-3)}
        if drop:
            del nodes[drop]
        write_wrdata(folder / f"osc_nodes_{index}.txt", nodes)


def test_osc_prints_vmax_for_every_run(tmp_path, capsys):
    osc_folder(tmp_path)
    post.osc(str(tmp_path), 1.8)
    out = capsys.readouterr().out
    values = [float(line.split(" = ")[1]) for line in out.splitlines()
              if line.startswith("vmax_v = ")]
    assert values == pytest.approx([2.3] * 5, abs=2e-3)
    assert out.count(": vmax 2.300 V gate to source of xp.xmp (pfet_01v8)") == 5


def test_osc_prints_the_tank_side_for_every_run(tmp_path, capsys):
    osc_folder(tmp_path)
    post.osc(str(tmp_path), 1.8)
    out = capsys.readouterr().out
    values = [float(line.split(" = ")[1]) for line in out.splitlines()
              if line.startswith("vmax_tank_v = ")]
    assert values == pytest.approx([2.3] * 5, abs=2e-3)


def test_tank_side_leaves_the_clock_path_out(monkeypatch):
    monkeypatch.undo()
    devices = [SimpleNamespace(path=("xvco", block, "xm1")) for block in post.SIDES]
    found = post.tank_side_devices(devices)
    assert sorted(device.path[1] for device in found) == ["xbank", "xbias", "xbuf", "xcore"]


def test_tank_side_refuses_a_block_of_no_side(monkeypatch):
    monkeypatch.undo()
    devices = [SimpleNamespace(path=("xvco", "xcore", "xm1")),
               SimpleNamespace(path=("xvco", "xmixer", "xm1"))]
    with pytest.raises(ValueError, match="no known side: xmixer"):
        post.tank_side_devices(devices)


def test_tank_side_refuses_a_device_in_the_top(monkeypatch):
    monkeypatch.undo()
    devices = [SimpleNamespace(path=("xvco", "xcore", "xm1")), SimpleNamespace(path=("xvco", "xm1"))]
    with pytest.raises(ValueError, match="no known side: \\(top\\)"):
        post.tank_side_devices(devices)


def test_tank_side_needs_a_tank_device(monkeypatch):
    monkeypatch.undo()
    devices = [SimpleNamespace(path=("xvco", "xpre", "xm1"))]
    with pytest.raises(ValueError, match="no 1.8 V device on the tank side"):
        post.tank_side_devices(devices)


def test_osc_fails_on_an_unsaved_node(tmp_path):
    osc_folder(tmp_path, drop="bias")
    with pytest.raises(ValueError, match="not saved: bias"):
        post.osc(str(tmp_path), 1.8)


def test_osc_fails_without_the_deck(tmp_path):
    osc_folder(tmp_path)
    (tmp_path / "run.sp").unlink()
    with pytest.raises(FileNotFoundError):
        post.osc(str(tmp_path), 1.8)


def osc_values(out, name):
    return [float(line.split(" = ")[1]) for line in out.splitlines()
            if line.startswith(f"{name} = ")]


def test_osc_prints_power_of_a_drifting_run(tmp_path, capsys):
    # 2.44 GHz rising by 0.2 GHz over 20 ns: whole cycles, but not settled
    def drifting(t):
        return np.sin(2 * np.pi * (2.44e9 * t + 0.5 * 1e19 * t**2))
    osc_folder(tmp_path, tank=drifting)
    post.osc(str(tmp_path), 1.8)
    out = capsys.readouterr().out
    assert osc_values(out, "power_mw") == pytest.approx([12.6] * 5)
    assert np.isnan(osc_values(out, "f_c4_v150_ghz")[0])
    assert "f_c4_v150_ghz refused: not settled" in out
    assert osc_values(out, "fosc_ghz") == pytest.approx([2.44], rel=1e-4)


def test_osc_refuses_amplitudes_of_a_growing_run(tmp_path, capsys):
    def growing(t):
        return (0.5 + 2.5e7 * t) * np.sin(2 * np.pi * 2.44e9 * t)
    osc_folder(tmp_path, tank=growing)
    post.osc(str(tmp_path), 1.8)
    out = capsys.readouterr().out
    for name in ("amp_mvpk", "vout_mvpk"):
        values = osc_values(out, name)
        assert np.isnan(values[2]) and np.all(np.isfinite(np.delete(values, 2)))
    assert len(osc_values(out, "power_mw")) == 5
    assert np.all(np.isfinite(osc_values(out, "power_mw")))


def test_osc_refuses_every_figure_of_a_dead_run(tmp_path, capsys):
    osc_folder(tmp_path, tank=lambda t: 1e-3 * np.ones_like(t))
    post.osc(str(tmp_path), 1.8)
    out = capsys.readouterr().out
    for name in ("f_c4_v150_ghz", "amp_mvpk", "vout_mvpk", "power_mw", "vmax_v"):
        values = osc_values(out, name)
        assert np.isnan(values[-1] if name == "f_c4_v150_ghz" else values[2])
    assert len(osc_values(out, "vmax_v")) == 5
