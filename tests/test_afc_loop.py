"""Band-selection loop arithmetic, channel choice and loop output"""

import importlib.util
import os

import pytest

from ermlc import afc

CASES = os.path.join(os.path.dirname(__file__), "cases")

spec = importlib.util.spec_from_file_location("make_loop_cases",
                                              os.path.join(CASES, "make_loop_cases.py"))
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)
PARAMETERS = {"SETTLE_CYCLES": 16, "WINDOW_CYCLES": 64, "TIMEOUT_CYCLES": 8, "OFFSET": 27,
              "BASE": 1201}


def case(name):
    return os.path.join(CASES, name)


def table(top_mhz=2600.0, step_mhz=40.0):
    """Code k at the top frequency less k steps, so a larger code is lower."""
    return {code: (top_mhz - step_mhz * code) * 1e6 for code in range(8)}


def test_parameters_are_read_from_the_logic():
    found = afc.logic_parameters()
    assert {name: found[name] for name in PARAMETERS} == PARAMETERS


def test_logic_without_offset_is_refused():
    with pytest.raises(afc.LoopError, match="OFFSET"):
        afc.logic_parameters(case("afc_loop_no_offset.sv"))


def test_count_and_compare_frequency():
    assert afc.predicted_count(2440e6, PARAMETERS) == pytest.approx(305.0)
    assert afc.target(10, PARAMETERS) == 1184
    assert afc.target_hz(10, PARAMETERS) == pytest.approx(2368e6)


def test_expected_trials_on_a_known_table():
    # channel 10 compares at 2368 MHz, so 2440 keeps bit 2, 2360 drops bit 1, 2400 keeps bit 0
    trials, code = afc.expected_trials(table(), 10, PARAMETERS)
    assert [(trial, round(count, 6), kept) for trial, count, kept in trials] == [
        (4, 305.0, True), (6, 295.0, False), (5, 300.0, True)]
    assert code == 5

    # channel 39 compares at 2426 MHz, between codes 4 and 5
    assert afc.expected_trials(table(), 39, PARAMETERS)[1] == 4


def test_keep_holds_at_equality():
    # 2368 MHz gives 296 counts, exactly a quarter of the target of 1184
    frequencies = {**table(), 6: 2368e6}
    assert afc.expected_trials(frequencies, 10, PARAMETERS)[1] == 6


def test_incomplete_table_is_refused():
    frequencies = table()
    del frequencies[3]
    with pytest.raises(afc.LoopError):
        afc.expected_trials(frequencies, 10, PARAMETERS)


def test_channels_keep_clear_of_every_code():
    # with codes every 40 MHz, channels 16 (2380 MHz) and 36 (2420 MHz) lie 20 MHz from both
    frequencies = table()
    assert afc.distance_hz(frequencies, 14, PARAMETERS) == pytest.approx(16e6)
    assert afc.distance_hz(frequencies, 13, PARAMETERS) == pytest.approx(14e6)
    assert afc.choose_channels(frequencies, PARAMETERS) == [16, 36]
    assert afc.choose_channels(frequencies, PARAMETERS, margin=20e6) == [16, 36]
    with pytest.raises(afc.LoopError):
        afc.choose_channels(frequencies, PARAMETERS, margin=21e6)


def test_no_channel_clear_of_a_dense_bank():
    # codes every 30 MHz leave no channel 16 MHz from all of them
    with pytest.raises(afc.LoopError, match="two needed"):
        afc.choose_channels(table(top_mhz=2500.0, step_mhz=30.0), PARAMETERS)


def test_loop_output_is_read(tmp_path):
    loop = afc.read_loop(records.write_case(tmp_path, "ok"))
    assert loop["trials"] == [(4, 306), (6, 297), (7, 293)]
    assert loop["code"] == 6
    assert loop["cal_s"] == pytest.approx(8062.57e-9 - 140.06e-9)


@pytest.mark.parametrize("kind", ["empty", "garbled", "unfinished", "flag", "absent"])
def test_bad_loop_output_is_refused(tmp_path, kind):
    path = tmp_path / "afc_loop_absent.vcd" if kind == "absent" else \
        records.write_case(tmp_path, kind)
    with pytest.raises(afc.LoopError):
        afc.read_loop(path)


def test_code_error_keeps_its_sign():
    assert afc.code_error([(5, 5), (3, 4)]) == -1
    assert afc.code_error([(6, 4), (3, 4)]) == 2
