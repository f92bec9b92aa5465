"""Clock path figures: divider buffer and prescaler"""

import os
import sys

import numpy as np

from ermlc import freq, netlist, stress

WINDOW = 15e-9          # the last stretch of each dbuf run that is judged
PRE_WINDOW = 30e-9      # four whole fdiv periods or more at 2.18 GHz
MIN_PERIODS = 8
DIVISION = 16
PRESCALER = ("xvco", "xpre")
PRESCALER_CELL = "ermlc_pre"
SUPPLY = "vdd"
METERED_SUPPLY = "vdd_pre"
METER = "Vmeter_pre"

DBUF_RUNS = ["c0_v020", "c0_v150", "c7_v020", "c7_v150"]
PRE_RUNS = DBUF_RUNS + ["c0_v020_standby"]


class ClockError(ValueError):
    """A waveform that can't give the figure asked of it."""


def last_window(t, length=WINDOW):
    """Mask of the samples in the last ``length`` seconds of a run."""
    t = np.asarray(t, dtype=float)
    if t.size < 3 or t[-1] - t[0] <= length:
        raise ClockError(f"run of {(t[-1] - t[0]) * 1e9:.2f} ns, more than "
                         f"{length * 1e9:.1f} ns needed")
    return t >= t[-1] - length


def swing_pct(v, vdd):
    """Peak-to-peak swing as a percentage of vdd."""
    v = np.asarray(v, dtype=float)
    if v.size < 3 or not np.all(np.isfinite(v)):
        raise ClockError("too few or non-finite samples")
    if not vdd > 0:
        raise ClockError(f"vdd {vdd} must be positive")
    return 100 * float(v.max() - v.min()) / vdd


def duty_pct(t, v, level):
    """Share of each whole period (rising to rising edge through level) spent above level,
    averaged, in percent."""
    rising = freq.crossings(t, v, level, "rising")
    falling = freq.crossings(t, v, level, "falling")
    if len(rising) < MIN_PERIODS + 1:
        raise ClockError(f"{len(rising)} rising edges, {MIN_PERIODS + 1} needed")
    shares = []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if inside.size != 1:
            raise ClockError(f"{inside.size} falling edges in the period at {start * 1e9:.3f} ns")
        shares.append((inside[0] - start) / (stop - start))
    return 100 * float(np.mean(shares))


def periods_ratio(t, fast, slow, level, reference=None):
    """Whole periods of fast per whole period of slow, counted between the first and the
    last rising edge of slow through level. Fast is taken through reference, or through
    level when none is given."""
    slow_edges = freq.crossings(t, slow, level, "rising")
    if len(slow_edges) < 3:
        raise ClockError(f"{len(slow_edges)} rising edges of the slow signal, 3 needed")
    fast_edges = freq.crossings(t, fast, level if reference is None else reference, "rising")
    inside = fast_edges[(fast_edges >= slow_edges[0]) & (fast_edges < slow_edges[-1])]
    if inside.size < MIN_PERIODS:
        raise ClockError(f"{inside.size} fast periods in the window, {MIN_PERIODS} needed")
    return inside.size, len(slow_edges) - 1


def count_error(t, fast, slow, level, ratio=DIVISION, reference=None):
    """Periods of fast less ratio times the periods of slow over whole periods of slow."""
    fast_periods, slow_periods = periods_ratio(t, fast, slow, level, reference)
    return fast_periods - ratio * slow_periods, fast_periods, slow_periods


def edges(t, v, level):
    """Number of crossings of level in either direction."""
    return len(freq.crossings(t, v, level, "rising")) + len(freq.crossings(t, v, level,
                                                                           "falling"))


def whole_periods(t, clock, level):
    """Mask from the first to the last rising edge of clock in the samples given."""
    rising = freq.crossings(t, clock, level, "rising")
    if len(rising) < MIN_PERIODS + 1:
        raise ClockError(f"{len(rising)} rising clock edges, {MIN_PERIODS + 1} needed")
    return (t >= rising[0]) & (t <= rising[-1])


def mean_over(t, y, mask):
    """Time average of y over the masked samples (trapezoids on the simulator's steps)."""
    if np.count_nonzero(mask) < 3:
        raise ClockError("too few samples to average")
    return float(np.trapezoid(y[mask], t[mask]) / (t[mask][-1] - t[mask][0]))


def read_run(path, columns):
    data = freq.read_wrdata(path)
    missing = [name for name in columns if name not in data]
    if missing:
        raise ClockError(f"{path}: no column {', '.join(missing)}")
    return data


def dbuf(folder):
    for index, name in enumerate(DBUF_RUNS, start=1):
        data = read_run(os.path.join(folder, f"dbuf_{index}.txt"),
                        ("time", "supply", "clockp", "clockn", "halfp", "halfn"))
        t = data["time"]
        inside = last_window(t)
        t = t[inside]
        vdd = float(np.median(data["supply"][inside]))
        level = vdd / 2

        # swing, duty and the load's toggle on each side
        for side in ("p", "n"):
            clock = data["clock" + side][inside]
            half = data["half" + side][inside]
            swing = swing_pct(clock, vdd)
            duty = duty_pct(t, clock, level)
            fast, slow = periods_ratio(t, clock, half, level)
            print(f"run {name} ck{side}: {swing:.1f} % of {vdd:.3f} V, duty {duty:.2f} %, "
                  f"{fast} clock periods in {slow} load periods")
            print(f"swing_pct = {swing:.2f}")
            print(f"duty_pct = {duty:.2f}")
            print(f"toggle_ratio = {fast / slow:.4f}")


def metered_top(text):
    """The top's text with the prescaler's vdd pin on a net of its own, fed from vdd through
    a 0 V source, so that the source reads the prescaler's supply current alone."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines)
             if line.split() and line.split()[0].lower() == PRESCALER[1]]
    if len(found) != 1:
        raise ClockError(f"{len(found)} {PRESCALER[1]} lines in the top, one expected")
    index = found[0]
    words = lines[index].split()
    if len(words) < 3 or words[1].lower() != SUPPLY:
        raise ClockError(f"the top's {words[0]} line does not begin with {SUPPLY}: "
                         f"{lines[index].strip()}")
    words[1] = METERED_SUPPLY
    lines[index] = " ".join(words)
    lines.insert(index + 1, f"{METER} {SUPPLY} {METERED_SUPPLY} 0")
    return "\n".join(lines) + "\n"


def prescaler_devices(deck):
    """The prescaler's rated MOS devices, with nets as ngspice names them in the deck."""
    return stress.rated_devices(netlist.read(deck, title=True), PRESCALER_CELL)


def pre(folder, deck="pre.sp", runs=PRE_RUNS):
    devices = prescaler_devices(os.path.join(folder, deck))
    print(f"prescaler: {len(devices)} rated devices, "
          f"{len(stress.needed_nodes(devices))} nodes for their voltages")

    for index, name in enumerate(runs, start=1):
        data = read_run(os.path.join(folder, f"pre_{index}.txt"),
                        ("time", "vtank", "supply", "clock", "divided", "isup", "ipre"))
        inside = last_window(data["time"], PRE_WINDOW)
        t = data["time"][inside]
        vdd = float(np.median(data["supply"][inside]))
        level = vdd / 2
        whole = whole_periods(t, data["clock"][inside], level)
        own = mean_over(t, data["ipre"][inside], whole)
        fdiv = data["divided"][inside]

        # prescaler's own worst device voltage
        waves = stress.read_nodes(os.path.join(folder, f"pre_nodes_{index}.txt"))
        if not np.array_equal(waves["time"], data["time"]):
            raise ClockError(f"run {name}: the node and figure tables differ in time")
        worst = stress.worst(devices, waves, t[0], t[-1])
        print(f"run {name}: vmax {worst.describe()}")
        print(f"vmax_v = {worst.volts:.4f}")

        if name.endswith("standby"):
            # still output and leakage only
            count = edges(t, fdiv, level)
            print(f"run {name}: fdiv {fdiv.min():.3f} to {fdiv.max():.3f} V, {count} crossings, "
                  f"prescaler {own * 1e6:.4f} uA")
            print(f"standby_edges = {count}")
            print(f"standby_ua = {own * 1e6:.4f}")
            continue

        # division, swing and power while calibrating
        error, fast, slow = count_error(t, data["vtank"][inside], fdiv, level, reference=0.0)
        swing = swing_pct(fdiv, vdd)
        power = vdd * mean_over(t, data["isup"][inside], whole)
        print(f"run {name}: {fast} tank periods in {slow} fdiv periods, fdiv {swing:.1f} % "
              f"of {vdd:.3f} V, prescaler {own * 1e6:.2f} uA")
        print(f"count_error = {error}")
        print(f"fdiv_swing_pct = {swing:.2f}")
        print(f"power_cal_mw = {power * 1e3:.3f}")
        print(f"running_ua = {own * 1e6:.2f}")


COMMANDS = {"dbuf": dbuf, "pre": pre}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        raise SystemExit(f"usage: python3 -m ermlc.clock {{{','.join(COMMANDS)}}}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("clock: SIGNOFF_DIR is not set")
    try:
        COMMANDS[argv[0]](folder)
    except (ClockError, freq.NoOscillation, netlist.NetlistError, OSError, ValueError) as exc:
        raise SystemExit(f"clock: {exc}")


if __name__ == "__main__":
    main()
