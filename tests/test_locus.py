"""Checks of the Cv-Wn locus."""

import math

import numpy as np
import pytest

from ermlc import locus

CURRENT = 2e-3
OMEGA = 2 * math.pi * 2.44e9
INDUCTANCE = 1.34e-9
G_INDUCTOR = 9.4e-3
G_LOAD = 1e-3
Q_VARACTOR = 40.0
FIXED = 0.5e-12


def constant_table(gm, gds, cgs, cgd, cdb):
    """Device with gm and capacitances per um independent of bias."""
    density = np.geomspace(1e-8, 1e-3, 60)
    ones = np.ones_like(density)
    return {"density": density, "vgs": 0.6 * ones, "vth": 0.4 * ones, "gm": gm * ones,
            "gds": gds * ones, "cgs": cgs * ones, "cgd": cgd * ones, "cdb": cdb * ones,
            "cgg": (cgs + cgd) * ones}


# Per um: nfet gm 0.2 mS, pfet 0.1 mS, so equal gm needs Wp = 2 Wn
NFET = constant_table(0.2e-3, 0.01e-3, 1.0e-15, 0.3e-15, 0.2e-15)
PFET = constant_table(0.1e-3, 0.01e-3, 1.2e-15, 0.25e-15, 0.3e-15)
RATIO = 2.0

# Differential, per um of Wn: C (2.4 + 2 * 2.5) / 2 fF, g_active (0.2 + 2 * 0.1) / 2 mS,
# g_output (0.01 + 2 * 0.01) / 2 mS
CAPACITANCE_PER_UM = 3.7e-15
G_ACTIVE_PER_UM = 0.2e-3
G_OUTPUT_PER_UM = 0.015e-3
WIDTHS = np.arange(10.0, 400.0, 0.5)


def hand_quad(widths=WIDTHS):
    return locus.quad(NFET, PFET, widths, RATIO * widths, CURRENT)


def hand_boundary(g_inductor, gain=2.0):
    state = hand_quad()
    return locus.startup_boundary(state["g_active"], state["g_output"], g_inductor, G_LOAD,
                                  Q_VARACTOR, OMEGA, gain)


def test_equal_gm_ratio():
    print("checking the pfet width for equal gm")
    gm_n = WIDTHS * 0.2e-3
    widths_p = locus.width_for_gm(PFET, CURRENT, gm_n)
    assert np.allclose(widths_p, RATIO * WIDTHS, rtol=1e-6)


def test_quad_closed_form():
    print("checking the quad against its closed form")
    state = hand_quad()
    assert np.allclose(state["capacitance"], CAPACITANCE_PER_UM * WIDTHS, rtol=1e-9)
    assert np.allclose(state["g_active"], G_ACTIVE_PER_UM * WIDTHS, rtol=1e-9)
    assert np.allclose(state["g_output"], G_OUTPUT_PER_UM * WIDTHS, rtol=1e-9)


def test_tank_numbers():
    print("checking the tank capacitance and the hot inductor loss")
    tank = locus.tank_capacitance(locus.INDUCTANCE, locus.OMEGA)
    assert tank == pytest.approx(3.17e-12, rel=5e-3)
    hot = locus.SERIES_RESISTANCE_27C * (1 + locus.INDUCTOR_TC1 * (85 - 27))
    assert hot == pytest.approx(3.98, abs=0.01)
    parallel = 1 / locus.inductor_conductance(locus.INDUCTANCE, hot, locus.OMEGA)
    assert 100 < parallel < 110


def test_frequency_curve_closed_form():
    print("checking the frequency curve against C_tank - C_quad - C_fixed")
    tank = locus.tank_capacitance(INDUCTANCE, OMEGA)
    curve = locus.frequency_curve(tank, hand_quad()["capacitance"], FIXED)
    expected = 1 / (OMEGA ** 2 * INDUCTANCE) - CAPACITANCE_PER_UM * WIDTHS - FIXED
    assert np.allclose(curve, expected, rtol=1e-9, atol=1e-18)


def test_startup_boundary_closed_form():
    print("checking the start-up boundary against its closed form")
    boundary = hand_boundary(G_INDUCTOR)
    expected = Q_VARACTOR / OMEGA * ((G_ACTIVE_PER_UM / 2 - G_OUTPUT_PER_UM) * WIDTHS
                                     - G_INDUCTOR - G_LOAD)
    assert np.allclose(boundary, expected, rtol=1e-9, atol=1e-18)
    width = locus.boundary_width(WIDTHS, boundary)
    assert width == pytest.approx((G_INDUCTOR + G_LOAD) / (G_ACTIVE_PER_UM / 2 - G_OUTPUT_PER_UM),
                                  rel=1e-6)


def test_doubled_inductor_loss_moves_boundary():
    print("checking that doubling the inductor loss moves the boundary as expected")
    single = locus.boundary_width(WIDTHS, hand_boundary(G_INDUCTOR))
    double = locus.boundary_width(WIDTHS, hand_boundary(2 * G_INDUCTOR))
    assert double / single == pytest.approx((2 * G_INDUCTOR + G_LOAD) / (G_INDUCTOR + G_LOAD),
                                            rel=1e-3)


def test_point_on_frequency_curve_inside_startup():
    print("checking the chosen point against both curves")
    tank = locus.tank_capacitance(INDUCTANCE, OMEGA)
    state = hand_quad()
    varactor = 0.8e-12
    room = locus.frequency_curve(tank, state["capacitance"], FIXED)
    gains = locus.loop_gain(state["g_active"], state["g_output"], G_INDUCTOR, G_LOAD, varactor,
                            Q_VARACTOR, OMEGA)
    index, mim = locus.choose_point(WIDTHS, gains, room, varactor, 2.5)
    assert mim >= 0
    assert gains[index] >= 2.5
    assert gains[index - 1] < 2.5

    # Check the point sits on the frequency curve that includes its MIM
    curve = locus.frequency_curve(tank, state["capacitance"], FIXED + mim)
    assert curve[index] == pytest.approx(varactor, rel=0.01)

    # Check the point lies inside the start-up region
    boundary = locus.startup_boundary(state["g_active"], state["g_output"], G_INDUCTOR, G_LOAD,
                                      Q_VARACTOR, OMEGA, 2.0)
    assert varactor <= boundary[index]


def test_point_falls_back_to_best_gain():
    print("checking the fallback when the target gain is out of reach")
    widths = np.array([10.0, 20.0, 30.0, 40.0])
    gains = np.array([1.0, 1.5, 1.9, 2.2])
    room = np.array([1.0, 0.9, 0.8, 0.1])
    index, mim = locus.choose_point(widths, gains, room, 0.5, 2.5)
    assert index == 2
    assert mim == pytest.approx(0.3)
    with pytest.raises(ValueError):
        locus.choose_point(widths, gains, room, 2.0, 2.5)


def test_large_signal_capacitance():
    print("checking the first-harmonic capacitance on linear C-V")
    vtune = np.linspace(-1.0, 2.0, 121)
    capacitance = 2e-15 + 3e-15 * vtune
    result = locus.large_signal(vtune, capacitance, 0.25)
    inside = (vtune >= -0.75) & (vtune <= 1.75)
    assert np.allclose(result[inside], capacitance[inside], rtol=1e-9)
    assert np.all(np.isnan(result[~inside]))


def test_diffusion_geometry():
    print("checking the diffusion geometry of a two-finger device")
    geometry = locus.diffusion(10.0, 2)
    assert geometry["ad"] == pytest.approx(1.45)
    assert geometry["as"] == pytest.approx(2.9)
    assert geometry["pd"] == pytest.approx(10.58)
    assert geometry["ps"] == pytest.approx(21.16)


def test_parse_table():
    print("checking the ngspice data parser")
    table = locus.parse_table(" 1.0 2.0\n3.0 4e-3\n\n", 2)
    assert table.shape == (2, 2)
    for garbled in ("1.0 2.0\n3.0\n", "1.0 abc\n", "1.0 nan\n", "", "\n\n"):
        with pytest.raises(ValueError):
            locus.parse_table(garbled, 2)


def test_device_table_rejects_disorder():
    print("checking that a disordered device table raises")
    table = dict(NFET)
    table["density"] = table["density"][::-1].copy()
    with pytest.raises(ValueError):
        locus.device_at(table, 1e-5)
    with pytest.raises(ValueError):
        locus.device_at(NFET, 1.0)


def test_missing_kit_raises(monkeypatch, tmp_path):
    print("checking that a missing kit raises")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        locus.kit_header("tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError):
        locus.kit_header("tt")


@pytest.mark.parametrize("returncode, output", [(1, ""), (0, "Error on line 12\n")])
def test_failed_simulation_raises(monkeypatch, tmp_path, returncode, output):
    print(f"checking that ngspice exit {returncode} with {output!r} raises")

    def fake_run(command, **options):
        return locus.subprocess.CompletedProcess(command, returncode, output, "")

    monkeypatch.setattr(locus.subprocess, "run", fake_run)
    with pytest.raises(RuntimeError):
        locus.run_ngspice("* deck\n.end\n", "failing", tmp_path, (1, 2))


# The landed design on the calibrated locus: these run ngspice on the kit (a few seconds)
@pytest.fixture(scope="module")
def landed(tmp_path_factory):
    print("sweeping the kit's devices and the landed varactor")
    workdir = tmp_path_factory.mktemp("locus")
    tables = locus.sweep_devices(workdir)
    widths, _ = locus.width_grid(tables)
    return widths, locus.landed_locus(workdir, tables, widths)


def test_final_point_on_frequency_curve(landed):
    widths, result = landed
    offset = locus.curve_offset(widths, result["curve"], result["point"])
    print(f"final point {offset * 1e12:+.3f} pF from the curve, "
          f"tolerance {locus.CURVE_TOLERANCE * 1e12:g} pF")
    assert abs(offset) <= locus.CURVE_TOLERANCE
    assert locus.landed_problems(result, widths) == []


@pytest.mark.parametrize("width_shift, capacitance_shift", [
    (0.0, 0.25e-12), (0.0, -0.25e-12), (-112.5, 0.0), (60.0, 0.0)])
def test_wrong_point_off_frequency_curve(landed, width_shift, capacitance_shift):
    widths, result = landed
    width, capacitance = result["point"]
    wrong = (width + width_shift, capacitance + capacitance_shift)
    offset = locus.curve_offset(widths, result["curve"], wrong)
    print(f"point moved to Wn {wrong[0]:g} um, Cv {wrong[1] * 1e12:.3f} pF: "
          f"{offset * 1e12:+.3f} pF from the curve")
    assert abs(offset) > locus.CURVE_TOLERANCE
    assert locus.landed_problems(dict(result, point=wrong), widths)


def test_final_point_inside_startup(landed):
    widths, result = landed
    width, capacitance = result["point"]
    for corner in locus.CORNERS:
        limit = np.interp(width, widths, result["boundaries"][corner])
        print(f"{corner}: Cv {capacitance * 1e12:.3f} pF, start-up limit {limit * 1e12:.3f} pF")
        assert capacitance < limit


def test_calibration_reproduces_loopgain(landed):
    # the calibrated model gives the loopgain bench's own gain at the landed point
    _, result = landed
    width = locus.FINAL_WIDTH_N
    for corner, bench in locus.LOOPGAIN.items():
        expected = (bench["gm_n"] + bench["gm_p"]) / 2 / bench["loss"]
        capacitance = result["varactor"][corner]["small"]
        got = result["gain"](corner, width, capacitance)
        print(f"{corner}: loop gain {got:.3f}, bench {expected:.3f}")
        assert got == pytest.approx(expected, rel=0.01)


def test_curve_offset_outside_grid():
    with pytest.raises(ValueError):
        locus.curve_offset(WIDTHS, np.zeros_like(WIDTHS), (500.0, 1e-12))
