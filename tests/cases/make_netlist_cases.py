#!/usr/bin/env python3
"""Extracted-style core netlist for the netlist tests"""

import sys

HEADER = "* NGSPICE file created from ermlc_core.ext - technology: sky130A\n\n"
PORTS = "vdd vss tp tn vtune iref tailg"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"


def core_lines():
    """Device lines in the layout extractor's manner: one device per finger, drain and
    source swapped on alternate fingers, dummies at the array ends, renumbered."""
    fingers = []

    # quad: four units a side, 15 nfet and 45 pfet fingers each
    for drain, gate in (("tp", "tn"), ("tn", "tp")):
        for count in range(4 * 15):
            d, s = (drain, "vss") if count % 2 else ("vss", drain)
            fingers.append((d, gate, s, "vss", NFET, "w=5 l=0.15"))
        for count in range(4 * 45):
            d, s = (drain, "vtop") if count % 2 else ("vtop", drain)
            fingers.append((d, gate, s, "vtop", PFET, "w=5 l=0.15"))
    for _ in range(4):
        fingers.append(("vss", "vss", "vss", "vss", NFET, "w=5 l=0.15"))

    # tail and mirror interdigitated, two dummies at each end
    for _ in range(2):
        fingers.append(("vdd", "vdd", "vdd", "vdd", PFET, "w=4 l=0.5"))
    for count in range(312 + 8):
        if count % 40 == 20:
            fingers.append(("iref", "iref", "vdd", "vdd", PFET, "w=4 l=0.5"))
        else:
            fingers.append(("vtop", "tailg", "vdd", "vdd", PFET, "w=4 l=0.5"))
    for _ in range(2):
        fingers.append(("vdd", "vdd", "vdd", "vdd", PFET, "w=4 l=0.5"))

    # varactors: 16 units a side of 6 fingers, each array in its own well
    for well in ("tp", "tn"):
        for count in range(16 * 6):
            fingers.append(("vss", "vtune", "vss", well, PFET, "w=2.5 l=1"))

    # a floating dummy on a net with no label
    fingers.append(("a_n1204_3310#",) * 4 + (PFET, "w=2.5 l=1"))

    lines = []
    for index, (d, g, s, b, model, size) in enumerate(fingers):
        lines.append(f"X{index} {d} {g} {s} {b} {model} ad=0.825 pd=5.33 as=0.825 ps=5.33 {size}")
    return lines


def parasitic_lines():
    return [
        "C0 tp vss 0.61393p $ **FLOATING",
        "C1 tn vss 0.61393p",
        "C2 tp tn 45.2154f",
        "C3 vtop vss 0.17351p",
        "C4 w_740_16320# vss 2.4024k",
    ]


def extracted(extra=(), drop=None):
    """Text of the extracted core, with extra device lines and without the lines that
    drop(model, d, g, s, b) selects."""
    lines = core_lines()
    if drop:
        lines = [line for line in lines if not drop(line.split()[5], *line.split()[1:5])]
    lines += list(extra)
    index = len(lines)
    mim = [f"X{index} vtop vss sky130_fd_pr__cap_mim_m3_1", "+ l=70 w=70"]
    body = "\n".join(lines + mim + parasitic_lines())
    return HEADER + f".subckt ermlc_core {PORTS}\n{body}\n.ends\n"


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "core_extracted.spice"
    with open(out, "w") as handle:
        handle.write(extracted())
    print(f"wrote {out}")
