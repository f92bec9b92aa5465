"""Writes synthetic band-selection loop records (not simulations) for tests/test_afc_loop.py.

The tests call write_case(folder, kind) into a temporary folder, so no record is committed;
run it by hand (python3 tests/cases/make_loop_cases.py OUT KIND) to look at one. A record is a
VCD file laid out as ngspice's eprvcd writes the loop's digital nodes: one-bit signals, 1 fs
time unit, every signal 0 at the start and only changes after that.
The calibration is channel 6 at tt: clk_ref runs from 60 ps, rst_n rises at 110.07 ns, start
pulses at 140.06 ns, busy and pre_en rise at 156.32 ns, and the trials end at codes 4, 6 and 7
with counts 306, 297 and 293, so done rises with code 6 at 8062.57 ns.
Kinds:
  ok          the calibration above
  flag        the error output (flag) rises at 5437.57 ns, mid-calibration
  garbled     a time stamp with a letter in it
  unfinished  the record stops before busy falls
  empty       an empty file
"""

import os
import sys

SIGNALS = ["clk_ref", "rst_n", "start", "fdiv", "code2", "code1", "code0", "pre_en", "busy",
           "done", "flag", *(f"count{bit}" for bit in reversed(range(10)))]
IDS = {name: chr(ord("!") + index) for index, name in enumerate(SIGNALS)}
KINDS = ("ok", "flag", "garbled", "unfinished", "empty")

NS = 1_000_000
CLOCK_START = 60_000
HALF_PERIOD = 15_625_000
CLOCK_EDGES = 12
GRID = 10_000

# bus values from the given time on (fs)
CODES = [(70_000, 4), (2_812_570_000, 6), (5_437_570_000, 7), (8_062_570_000, 6)]
COUNTS = [(687_600_000, 1), (2_687_900_000, 306), (3_312_400_000, 1), (5_312_800_000, 297),
          (5_937_400_000, 1), (7_937_700_000, 293)]
LEVELS = [
    (110_070_000, "rst_n", 1),
    (140_060_000, "start", 1),
    (156_320_000, "busy", 1), (156_320_000, "pre_en", 1),
    (160_000_000, "fdiv", 1), (163_270_000, "fdiv", 0),
    (166_540_000, "fdiv", 1), (169_810_000, "fdiv", 0),
    (202_560_000, "start", 0),
    (8_062_570_000, "busy", 0), (8_062_570_000, "pre_en", 0), (8_062_570_000, "done", 1),
]
FLAG = (5_437_570_000, "flag", 1)
DONE = 8_062_570_000


def changes(kind):
    """{time: [(signal, level)]} of one record, each signal changing only where it moves."""
    events = list(LEVELS) + ([FLAG] if kind == "flag" else [])

    # clock edges on a 10 ps grid
    for edge in range(CLOCK_EDGES):
        when = (CLOCK_START + edge * HALF_PERIOD) // GRID * GRID
        events.append((when, "clk_ref", 1 - edge % 2))

    # bus bits that move
    for stem, width, series in (("code", 3, CODES), ("count", 10, COUNTS)):
        previous = 0
        for when, value in series:
            for bit in range(width):
                if (value ^ previous) >> bit & 1:
                    events.append((when, f"{stem}{bit}", value >> bit & 1))
            previous = value

    if kind == "unfinished":
        events = [event for event in events if event[0] < DONE]
    found = {}
    for when, name, level in sorted(events, key=lambda event: event[0]):
        found.setdefault(when, []).append((name, level))
    return found


def record(kind):
    lines = ["$version ngspice 45 $end", "$timescale 1 fs $end"]
    lines += [f"$var wire 1 {IDS[name]} {name} $end" for name in SIGNALS]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"0{IDS[name]}" for name in SIGNALS]
    lines.append("$end")
    for when, moved in changes(kind).items():
        stamp = f"#{when}"
        if kind == "garbled" and when == DONE:
            stamp = stamp.replace("5", "S", 1)
        lines.append(stamp)
        lines += [f"{level}{IDS[name]}" for name, level in moved]
    return "\n".join(lines) + "\n"


def write_case(folder, kind):
    """Write the record of kind into folder as afc_loop_KIND.vcd and return its path."""
    if kind not in KINDS:
        raise ValueError(f"unknown kind {kind}, one of {', '.join(KINDS)}")
    path = os.path.join(folder, f"afc_loop_{kind}.vcd")
    with open(path, "w") as handle:
        handle.write("" if kind == "empty" else record(kind))
    return path


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: make_loop_cases.py OUT KIND")
    print(write_case(sys.argv[1], sys.argv[2]))
