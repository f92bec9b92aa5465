"""Parallel-finger merge (ermlc.merge) on small extracted-style netlists."""

import pytest

from ermlc import merge

EXTRACTED = """\
* a core, extracted by Magic
.subckt core vdd vss tp tn vtune
X0 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X1 vss tn tp vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3 as=0.7 ps=4 w=5 l=0.15
X2 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2 as=0.6 ps=3
+ w=5 l=0.15
X3 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=324.79999 ps=2.4024k w=4 l=0.5
X5 vss vtune vss tp sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=1
X6 vss vtune vss tp sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=1
X7 vss vtune vss tp sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=1
X8 vtop vss sky130_fd_pr__cap_mim_m3_1 l=70 w=70
C0 tp vss 2.8e-13
.ends core
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            params = dict(word.split("=") for word in words[6:])
            found[words[0]] = (tuple(words[1:5]), {k: float(v) for k, v in params.items()})
    return found


def test_parallel_fingers_become_one_device():
    text, (before, after) = merge.merge(EXTRACTED)
    print(text)
    assert (before, after) == (8, 4)
    got = devices(text)
    nets, size = got["X0"]
    assert nets == ("tp", "tn", "vss", "vss")
    assert size["w"] == pytest.approx(15)
    assert size["nf"] == 3
    # X1 is turned round: its as (on tp) joins the drain side
    assert size["ad"] == pytest.approx(1.55 + 0.7 + 0.5)
    assert size["as"] == pytest.approx(0.825 + 0.4 + 0.6)
    assert size["pd"] == pytest.approx(10.62 + 4 + 2)
    assert size["ps"] == pytest.approx(5.33 + 3 + 3)


def test_the_other_side_stays_apart_and_other_lines_stay():
    text, _ = merge.merge(EXTRACTED)
    got = devices(text)
    assert got["X3"][0] == ("tn", "tp", "vss", "vss")
    assert got["X4"][1]["ps"] == pytest.approx(2402.4)
    assert "X8 vtop vss sky130_fd_pr__cap_mim_m3_1 l=70 w=70" in text
    assert "C0 tp vss 2.8e-13" in text
    assert text.rstrip().endswith(".ends core")


def test_a_signal_body_keeps_its_unit():
    text, (_, after) = merge.merge(EXTRACTED, {"tp": 2})
    got = devices(text)
    assert after == 5
    assert got["X5"][1]["nf"] == 2 and got["X5"][1]["w"] == pytest.approx(5)
    assert got["X7"][1]["nf"] == 1 and got["X7"][1]["w"] == pytest.approx(2.5)


@pytest.mark.parametrize("bad, match", [
    (EXTRACTED.replace("w=4 l=0.5", "w=4x l=0.5"), "not a number"),
    (EXTRACTED.replace("ad=0.58 pd=4.29", "ad=0.58 pd"), "key=value"),
    (EXTRACTED.replace(".ends core\n", ""), "no .ends"),
    (EXTRACTED.replace("l=1\n", "\n", 1), "no l"),
    (EXTRACTED.replace("w=4 l=0.5", "w=4 l=0.5 nf=2"), "already has nf"),
    ("* nothing\n", "no MOS"),
])
def test_garbled_netlist_fails(bad, match):
    with pytest.raises(merge.MergeError, match=match):
        merge.merge(bad)


def test_scale_suffixes():
    assert merge.value("2.4024k", "t") == pytest.approx(2402.4)
    assert merge.value("1.5u", "t") == pytest.approx(1.5e-6)
    assert merge.value("3meg", "t") == pytest.approx(3e6)
    assert merge.value("7", "t") == 7
