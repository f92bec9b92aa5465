#!/usr/bin/env python3
"""ermlc tuning range"""

import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ermlc import freq, spice, tune  # noqa: E402
from ermlc.spice import RunError as BenchError  # noqa: E402

CODES = range(8)
VTUNE = [round(0.2 + 1.3 * k / 12, 6) for k in range(13)]
VTUNE_ENDS = (VTUNE[0], VTUNE[-1])
AC_POINTS = 561
AC_START, AC_STOP = 1.2e9, 4.0e9
CYCLES = 20

# The same circuit in both decks, so that a mismatch sample draws the same devices in each.
CIRCUIT = f"""\
.include {ROOT}/benches/harness.spice

* differential probe current across the tank, zero in the transients
Iac xvco.tn xvco.tp dc 0 ac 1
"""


def bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def deck(title, header, netlist, body):
    top = os.path.join(ROOT, "blocks", "ermlc.spice")
    return (f"* {title}\n.include {header}\n.include {netlist}\n.include {top}\n\n"
            + CIRCUIT + "\n" + body + ".end\n")


def ac_deck(header, netlist):
    compose = [f"compose bit{bit} values {' '.join(str(bits(c)[bit]) for c in CODES)}"
               for bit in range(3)]
    loops = "\n".join([
        ".save v(xvco.tp) v(xvco.tn)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *compose,
        f"compose vtunes values {' '.join(str(v) for v in VTUNE)}",
        "",
        "* sweep every code over the tuning points, numeric loop variables only",
        f"foreach code {' '.join(str(c) for c in CODES)}",
        "  let vbit0 = bit0[$code] * vsupply",
        "  let vbit1 = bit1[$code] * vsupply",
        "  let vbit2 = bit2[$code] * vsupply",
        "  alter vb0 dc = $&vbit0",
        "  alter vb1 dc = $&vbit1",
        "  alter vb2 dc = $&vbit2",
        f"  foreach k {' '.join(str(k) for k in range(len(VTUNE)))}",
        "    let vnow = vtunes[$k]",
        "    alter vt dc = $&vnow",
        f"    ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        "    let zd = v(xvco.tp) - v(xvco.tn)",
        "    let yr = real(1 / zd)",
        "    let yi = imag(1 / zd)",
        "    wrdata ac_c{$code}_{$k}.txt yr yi",
        "    destroy all",
        "  end",
        "end",
        ".endc",
        "",
    ])
    return deck("ermlc tuning: AC resonance per code and tuning voltage", header, netlist, loops)


def tran_deck(header, netlist, vdd, runs):
    lines = [
        "* start near the amplitude and the oscillating common mode, as osc does",
        ".ic v(xvco.tp)=1.02 v(xvco.tn)=0.02",
        ".save v(xvco.tp) v(xvco.tn)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code, vtune, name in runs:
        lines += [
            "",
            f"* code {code}, vtune {vtune} V",
            *(f"alter vb{bit} dc = {vdd * level:g}" for bit, level in enumerate(bits(code))),
            f"alter vt dc = {vtune}",
            "tran 2p 40n 14n 4p",
            "let vtank = v(xvco.tp) - v(xvco.tn)",
            f"wrdata {name} vtank",
            "destroy all",
        ]
    lines += [".endc", ""]
    return deck("ermlc tuning: oscillation at the tuning ends", header, netlist, "\n".join(lines))


def ac_resonances(folder):
    """{code: resonance frequencies over VTUNE} from the AC files."""
    expect = np.linspace(AC_START, AC_STOP, AC_POINTS)
    table = {}
    for code in CODES:
        row = []
        for k, vtune in enumerate(VTUNE):
            path = os.path.join(folder, f"ac_c{code}_{k}.txt")
            data = freq.read_wrdata(path)
            if list(data) != ["frequency", "yr", "yi"]:
                raise BenchError(f"{path}: columns {list(data)}")
            if data["frequency"].size != AC_POINTS or not np.allclose(data["frequency"], expect):
                raise BenchError(f"{path}: not the {AC_POINTS}-point sweep")
            try:
                row.append(tune.resonance(data["frequency"], data["yi"]))
            except ValueError as exc:
                raise BenchError(f"code {code}, vtune {vtune} V: {exc}") from None
        table[code] = np.array(row)
    return table


def oscillation(folder, runs):
    """{code: (f at vtune 0.2, f at vtune 1.5)} from the transient files."""
    found = {}
    for code, vtune, name in runs:
        data = freq.read_wrdata(os.path.join(folder, name))
        try:
            f = freq.settled_frequency(data["time"], data["vtank"], CYCLES)
            amp = freq.amplitude(data["time"], data["vtank"], CYCLES)
        except (KeyError, ValueError) as exc:
            raise BenchError(f"{name}: {exc}") from None
        print(f"tran code {code} vtune {vtune:.2f} V: {f / 1e9:.5f} GHz, "
              f"{amp * 1e3:.0f} mV peak")
        found.setdefault(code, []).append(f)
    return {code: tuple(pair) for code, pair in found.items()}


def transients(env, code, label):
    runs = [(code, vtune, f"tran_c{code}_v{round(vtune * 100):03d}.txt") for vtune in VTUNE_ENDS]
    text = tran_deck(env["header"], env["netlist"], env["vdd"], runs)
    spice.run(env, label, text.splitlines(), [name for *_, name in runs])
    return oscillation(str(env["dir"]), runs)[code]


def main():
    env = spice.environment()
    folder = str(env["dir"])
    clock = time.monotonic()

    # find the small-signal resonance of every code over the tuning range
    ac_files = [f"ac_c{code}_{k}.txt" for code in CODES for k in range(len(VTUNE))]
    spice.run(env, "tune_ac", ac_deck(env["header"], env["netlist"]).splitlines(), ac_files)
    table = ac_resonances(folder)
    print(f"ac sweeps done in {time.monotonic() - clock:.0f} s")

    # check that every code tunes down as vtune rises
    bad = []
    for code in CODES:
        curve = " ".join(f"{f / 1e9:.4f}" for f in table[code])
        print(f"ac code {code} (GHz over vtune 0.2 to 1.5 V): {curve}")
        try:
            tune.check_monotonic(VTUNE, table[code])
        except ValueError as exc:
            print(f"code {code} does not tune monotonically: {exc}")
            bad.append(code)

    # rank the codes by their small-signal margin
    ends = {code: (table[code][0], table[code][-1]) for code in CODES}
    ranking = tune.rank_codes(ends)
    for code in ranking:
        print(f"ac code {code}: margin {tune.margin_mhz(*ends[code]):.1f} MHz")

    # run the best code at both tuning ends
    measured = {ranking[0]: transients(env, ranking[0], "tune_tran1")}

    # The small-signal resonance at the operating point reads 1 to 2% low against the
    # oscillation, which averages the varactor over the swing. Scale every code by the
    # first code's two ratios, so the second choice is the best code in large signal.
    scaled = tune.scale_ends(ends, ranking[0], measured[ranking[0]])
    ranking = tune.rank_codes(scaled)
    for code in ranking:
        print(f"scaled code {code}: margin {tune.margin_mhz(*scaled[code]):.1f} MHz")
    second = next(code for code in ranking if code not in measured)

    # run the best of the scaled codes at both tuning ends
    measured[second] = transients(env, second, "tune_tran2")

    # take the better code's margin from the transients
    margins = []
    for code, pair in measured.items():
        margin = tune.margin_mhz(*pair)
        print(f"tran code {code}: margin {margin:.1f} MHz")
        margins.append(margin)
    print(f"bench done in {time.monotonic() - clock:.0f} s")
    print(f"margin_mhz = {tune.best(margins):.2f}")
    if bad:
        print(f"non-monotonic codes: {' '.join(str(code) for code in bad)}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError) as exc:
        print(f"tune: {exc}", file=sys.stderr)
        sys.exit(1)
