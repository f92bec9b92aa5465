"""Tests of the model bench's static steps (benches/model.py)"""

import importlib.util
import os

import pytest

HERE = os.path.dirname(__file__)
spec = importlib.util.spec_from_file_location(
    "model_bench", os.path.join(HERE, "..", "benches", "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

KNOTS = len(bench.SOURCE_AMPLITUDES)


def card():
    values = {"isat": 0.066, "tail_c": -90e-15, "tail_vcm": 0.35, "tail_isat": 4.2,
              "push_c": -1e-15}
    values.update({f"core_c{k}": 1.8e-12 + k * 0.05e-12 for k in range(KNOTS)})
    values.update({f"vcm{k}": 0.5 + k * 0.02 for k in range(KNOTS)})
    return values


# a VSG step folded into the card

def test_vsg_step_moves_every_knot_and_isat():
    base = card()
    held = bench.with_vsg(base, 0.007)
    for k in range(KNOTS):
        assert held[f"core_c{k}"] == pytest.approx(base[f"core_c{k}"] - 90e-15 * 0.007)
        assert held[f"vcm{k}"] == pytest.approx(base[f"vcm{k}"] + 0.35 * 0.007)
    assert held["isat"] == pytest.approx(0.066 * (1 + 4.2 * 0.007))
    assert held["push_c"] == base["push_c"]


def test_vsg_step_leaves_the_card_given_alone():
    base = card()
    bench.with_vsg(base, -0.01)
    assert base == card()


def test_opposite_vsg_steps_span_the_step():
    low, high = bench.with_vsg(card(), -0.005), bench.with_vsg(card(), 0.005)
    assert high["vcm0"] - low["vcm0"] == pytest.approx(0.35 * 0.01)


# the top with the bank held

def test_held_bank_top_moves_only_the_bank_supply(tmp_path):
    path = bench.held_bank_top({"dir": tmp_path})
    lines = path.read_text().splitlines()
    assert lines[0] == ".global vbank_held"
    banks = [line for line in lines if line.split() and line.split()[-1] == "ermlc_bank"]
    assert len(banks) == 1 and banks[0].split()[1] == "vbank_held"
    source = (bench.ROOT / "blocks" / "ermlc.spice").read_text().splitlines()
    others = [line for line in source if "ermlc_bank" not in line
              and not line.lower().startswith(".include")]
    for line in others:
        assert line in lines
    for line in lines:
        if line.lower().startswith(".include"):
            assert os.path.isabs(line.split()[1])
