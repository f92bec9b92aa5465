"""Netlist reader and core roles on the schematic and on an extracted-style core"""

import importlib.util
import os

import pytest

from ermlc import netlist

HERE = os.path.dirname(__file__)
ROOT = os.path.dirname(HERE)
CORE = os.path.join(ROOT, "blocks", "ermlc_core.spice")
spec = importlib.util.spec_from_file_location("make_netlist_cases",
                                              os.path.join(HERE, "cases", "make_netlist_cases.py"))
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

SCHEMATIC_COUNTS = {"quad_n1": 4, "quad_n2": 4, "quad_p1": 4, "quad_p2": 4,
                    "tail": 1, "mirror": 1, "varactor": 32}


def widths(roles):
    return {role: round(sum(float(d.element.params["w"]) for d in devices), 6)
            for role, devices in roles.items()}


def write(tmp_path, text, name="core.spice"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_schematic_core_roles():
    roles = netlist.core_roles(netlist.read(CORE))
    assert {role: len(devices) for role, devices in roles.items()} == SCHEMATIC_COUNTS
    assert [d.name for d in roles["quad_n1"]] == [f"xmn1_{k}" for k in range(1, 5)]
    assert [d.name for d in roles["quad_p2"]] == [f"xmp2_{k}" for k in range(1, 5)]
    assert roles["tail"][0].name == "xmtail"
    assert roles["mirror"][0].name == "xmref"


def test_schematic_lists_devices_with_terminals():
    core = netlist.read(CORE).subckts["ermlc_core"]
    devices = core.devices()
    assert len(devices) == 50
    tail = next(d for d in devices if d.name == "xmtail")
    assert tail.model == "sky130_fd_pr__pfet_01v8"
    assert tail.nets == ("vtop", "tailg", "vdd", "vdd")
    assert tail.params["nf"] == "312"


def test_probe_paths_in_the_top():
    top = netlist.read(os.path.join(ROOT, "blocks", "ermlc.spice"))
    top.subckts.update(netlist.read(CORE).subckts)
    for cell in ("ermlc_bias", "ermlc_bank", "ermlc_buf", "ermlc_dbuf", "ermlc_pre"):
        top.subckts.update(netlist.read(os.path.join(ROOT, "blocks", f"{cell}.spice")).subckts)
    top.top.elements.append(netlist._element("harness", "Xvco vdd 0 en b0 b1 b2 vtune iref outp "
                                                        "outn ckp ckn pre_en fdiv ermlc"))
    path = netlist.instances(top, "ermlc_core")
    assert path == [("xvco", "xcore")]
    roles = netlist.core_roles(top, path[0])
    first = roles["quad_n1"][0]
    assert first.probe("gm") == "@m.xvco.xcore.xmn1_1.msky130_fd_pr__nfet_01v8_lvt[gm]"
    assert first.nets == ("xvco.tp", "xvco.tn", "0", "0")
    assert roles["tail"][0].nets == ("xvco.xcore.vtop", "xvco.tailg", "vdd", "vdd")


def test_extracted_core_gives_the_same_roles(tmp_path):
    extracted = netlist.core_roles(netlist.read(write(tmp_path, cases.extracted())))
    schematic = netlist.core_roles(netlist.read(CORE))
    assert set(extracted) == set(schematic)
    assert widths(extracted) == widths(schematic)
    assert len(extracted["quad_n1"]) == 60
    assert len(extracted["quad_p2"]) == 180
    assert len(extracted["tail"]) == 312
    assert len(extracted["mirror"]) == 8
    assert extracted["tail"][0].probe("vdsat").endswith(".msky130_fd_pr__pfet_01v8[vdsat]")


def test_m_device_probe_path(tmp_path):
    line = f"M9000 tp tn vss vss {cases.NFET}__model.12 w=5 l=0.15"
    top = netlist.read(write(tmp_path, cases.extracted(extra=[line])))
    top.top.elements.append(netlist._element("bench", f"xcore {cases.PORTS} ermlc_core"))
    roles = netlist.core_roles(top, ("xcore",))
    device = roles["quad_n1"][-1]
    assert device.probe("gm") == "@m.xcore.m9000[gm]"
    assert device.model == cases.NFET


@pytest.mark.parametrize("missing, drop", [
    ("tail", lambda model, d, g, s, b: g == "tailg"),
    ("mirror", lambda model, d, g, s, b: g == "iref"),
    ("quad_n1", lambda model, d, g, s, b: model == cases.NFET and g == "tn"),
    ("quad_p2", lambda model, d, g, s, b: model == cases.PFET and g == "tp"),
    ("varactor", lambda model, d, g, s, b: g == "vtune"),
])
def test_missing_role_fails(tmp_path, missing, drop):
    text = cases.extracted(drop=drop)
    with pytest.raises(netlist.NetlistError, match=f"no device for {missing}$"):
        netlist.core_roles(netlist.read(write(tmp_path, text)))


@pytest.mark.parametrize("line", [
    f"X9000 tp vtune vss vss {cases.NFET} w=5 l=0.15",          # nfet on vtune
    f"X9000 tp tn vdd vtop {cases.PFET} w=5 l=0.15",            # quad pfet on vdd
    f"X9000 vtop tailg tp vdd {cases.PFET} w=4 l=0.5",          # tail into the tank
    f"X9000 tp tn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15",  # wrong flavour
])
def test_unknown_device_fails(tmp_path, line):
    with pytest.raises(netlist.NetlistError, match="fit no role"):
        netlist.core_roles(netlist.read(write(tmp_path, cases.extracted(extra=[line]))))


@pytest.mark.parametrize("line", [
    "X9000 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 junk l=0.15",
    "X9000 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w= l=0.15",
    "X9000 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w={5 l=0.15",
    "M9000 tp tn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15",
    "Z9000 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt",
    "%%% tp tn",
    ".subckt inner a b",
    ".endc",
    ".frobnicate 1",
])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(netlist.NetlistError):
        netlist.core_roles(netlist.read(write(tmp_path, cases.extracted(extra=[line]))))


def test_instance_of_an_unknown_subcircuit_fails(tmp_path):
    text = cases.extracted(extra=["X9000 tp tn vss mystery_cell"])
    with pytest.raises(netlist.NetlistError, match="no subcircuit mystery_cell"):
        netlist.core_roles(netlist.read(write(tmp_path, text)))


def test_reader_structure_errors(tmp_path):
    with pytest.raises(netlist.NetlistError, match="continuation"):
        netlist.read(write(tmp_path, "+ w=5\n"))
    with pytest.raises(netlist.NetlistError, match="has no .ends"):
        netlist.read(write(tmp_path, ".subckt a x y\nR1 x y 1k\n"))
    with pytest.raises(netlist.NetlistError, match="no file"):
        netlist.read(write(tmp_path, ".include missing.spice\n"))
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.core_roles(netlist.read(write(tmp_path, cases.extracted().replace(
            cases.PORTS, "vdd vss tn tp vtune iref tailg"))))


def test_reader_syntax(tmp_path):
    text = "\n".join([
        "* title line, skipped",
        ".param wn=5",
        ".subckt Cell A B",
        "XM1 A B VSS VSS sky130_fd_pr__NFET_01V8 w = {wn} l=0.15 $ inline comment",
        "+ nf=2",
        "* a comment",
        ".ends cell",
        ".control",
        "this is not spice",
        ".endc",
        "X1 n1 n2 cell",
        ".end",
        "garbage after the end",
    ])
    circuit = netlist.read(write(tmp_path, text), title=True)
    (device,) = netlist.flatten(circuit)
    assert device.name == "x1.xm1"
    assert device.nets == ("n1", "n2", "x1.vss", "x1.vss")
    assert device.element.params == {"w": "{wn}", "l": "0.15", "nf": "2"}
    assert device.probe("gm") == "@m.x1.xm1.msky130_fd_pr__nfet_01v8[gm]"


def test_includes_are_followed_and_the_kit_skipped(tmp_path):
    (tmp_path / "cells.spice").write_text(cases.extracted())
    deck = "\n".join(["* deck",
                      ".include /opt/nowhere/sky130A/libs.tech/combined/models_fet.spice",
                      ".include cells.spice",
                      f"Xcore {cases.PORTS} ermlc_core",
                      ".end"])
    circuit = netlist.read(write(tmp_path, deck, "deck.sp"), title=True)
    assert netlist.instances(circuit, "ermlc_core") == [("xcore",)]
    assert len(netlist.core_roles(circuit, ("xcore",))["varactor"]) == 192
