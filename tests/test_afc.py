"""Band-selection bench: tuning tables and figures."""

import importlib.util
import os

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")

spec = importlib.util.spec_from_file_location(
    "afc_bench", os.path.join(HERE, "..", "benches", "afc.py"))
afc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(afc)


def case(name):
    return os.path.join(CASES, name)


def lines(name):
    with open(case(name)) as handle:
        return handle.read().splitlines()


def test_good_table_reads_every_point():
    tuning = afc.read_tuning(case("afc_tuning_good.csv"))
    assert sorted(tuning) == sorted(afc.CORNERS)
    assert tuning["tt"][0][0.2] == pytest.approx(2.6)
    assert tuning["ss_cold"][5][0.85] == pytest.approx(2.26)
    assert tuning["ff_cold"][7][1.5] == pytest.approx(2.08)


def test_scaled_tables_move_each_code_by_its_distance_from_code_4():
    tables = dict(afc.scaled_tables(afc.read_tuning(case("afc_tuning_good.csv"))))
    assert len(tables) == 12

    # tt code 0 lies 160 MHz above code 4 at 0.85 V
    assert tables["tt, step x1.0"][0][0.85] == pytest.approx(2.47)
    assert tables["tt, step x1.3"][0][0.85] == pytest.approx(2.47 + 0.048)
    assert tables["tt, step x0.7"][0][0.85] == pytest.approx(2.47 - 0.048)

    # the whole curve moves, so each code keeps its tuning range (ss_hot code 7 at 2.16 GHz)
    wide = tables["ss_hot, step x1.3"][7]
    assert wide[0.2] - wide[1.5] == pytest.approx(0.26)
    assert wide[0.85] == pytest.approx(2.16 - 0.036)
    assert tables["ss_hot, step x1.3"][4][0.2] == pytest.approx(2.44 - 0.03)


def test_tables_include_holds_integer_khz(tmp_path):
    tables = afc.scaled_tables(afc.read_tuning(case("afc_tuning_good.csv")))
    text = afc.write_tables(tables, tmp_path, "afc_tuning_good.csv").read_text()
    assert "localparam int TABLES = 12;" in text
    assert 'table_name[1] = "tt, step x1.3";' in text
    # table 1, code 0, 0.85 V is entry (1 * 8 + 0) * 3 + 1
    assert "table_khz[25] = 2518000;" in text


@pytest.mark.parametrize("name", ["afc_tuning_missing.csv", "afc_tuning_garbled.csv",
                                  "afc_tuning_empty.csv", "afc_tuning_absent.csv"])
def test_bad_table_fails(name):
    with pytest.raises(afc.BenchError):
        afc.read_tuning(case(name))


def test_figures_read_from_the_output():
    figures = afc.read_figures(lines("afc_output_good.txt"), ("failures", "checks"))
    assert figures == {"failures": 1, "checks": 410}


@pytest.mark.parametrize("name", ["afc_output_no_failures.txt", "afc_output_garbled.txt"])
def test_missing_or_garbled_figure_fails(name):
    with pytest.raises(afc.BenchError):
        afc.read_figures(lines(name), ("failures", "checks"))


def test_repeated_or_unexpected_figure_fails():
    good = lines("afc_output_good.txt")
    with pytest.raises(afc.BenchError):
        afc.read_figures(good + ["failures = 0"], ("failures", "checks"))
    with pytest.raises(afc.BenchError):
        afc.read_figures(good + ["margin = 41.3"], ("failures", "checks"))
