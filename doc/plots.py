#!/usr/bin/env python3
"""Datasheet plots: start-up envelope, phase-noise contributors and band-selection timing"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ermlc import afc, freq, startup  # noqa: E402
from ermlc.numbers import finite  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
POINTS = startup.POINTS
POINT_NAMES = {"c4_v085": "code 4, vtune 0.85 V", "c7_v150": "code 7, vtune 1.5 V"}
LIMITS = ROOT / "signoff" / "ermlc.limits.toml"
SIZE_INCHES = (6.4, 4.0)
DPI = 100
MAX_BYTES = 100_000
T90_AGREEMENT_NS = 0.05
SHOWN_NS = (-2.0, 30.0)
PN_BASE = -150.0
PN_LIMIT = -120.0
PN_STRETCH = -124.0
SUM_TOLERANCE_DB = 0.02
SHARE_TOLERANCE = 0.6
SCALAR = re.compile(r"^(\w+) = (\S+)$")
SHARE = re.compile(r"^noise share\s+(\S+)%\s+(.+?)\s*$")
PN_KEYS = ("code", "vtune_v", "f0_ghz", "l3m_tank_dbc", "l3m_tail_dbc", "l3m_dbc")
AFC_SIZE_INCHES = (10.0, 5.0)
AFC_DPI = 80
AFC_TAIL_US = 0.3
PLOTS = ("startup", "pn", "afc")


class InputError(RuntimeError):
    pass


def supplies():
    """{corner: vdd} from the locked corner list."""
    with LIMITS.open("rb") as handle:
        corners = {corner["name"]: corner["vdd"] for corner in tomllib.load(handle)["corner"]}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise InputError(f"{LIMITS}: no corner {', '.join(missing)}")
    return corners


def number(path, name, text):
    return finite(text, f"{path}: {name}", InputError)


def scalars(path, names):
    """{name: value} for 'name = value' lines, each name exactly once."""
    found = {}
    for line in path.read_text().splitlines():
        match = SCALAR.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise InputError(f"{path}: {match.group(1)} printed twice")
            found[match.group(1)] = number(path, match.group(1), match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{path}: no value for {', '.join(missing)}")
    return found


def printed_t90(path):
    """The two t90_ns lines of a startup post log, in the bench's point order."""
    values = []
    for line in path.read_text().splitlines():
        match = SCALAR.match(line.strip())
        if match and match.group(1) == "t90_ns":
            values.append(number(path, "t90_ns", match.group(2)))
    if len(values) != len(POINTS):
        raise InputError(f"{path}: {len(values)} t90_ns lines, {len(POINTS)} expected")
    return dict(zip(POINTS, values))


def startup_curve(folder, label, vdd, printed):
    """(time after en in ns, envelope in mV, 90 % level in mV, t90 in ns) of run B."""
    steady = freq.read_wrdata(folder / f"startup_{label}_a.txt")
    run = freq.read_wrdata(folder / f"startup_{label}_b.txt")
    for name, data, columns in (("A", steady, ("time", "vtank")), ("B", run, ("time", "vtank", "en"))):
        absent = [column for column in columns if column not in data]
        if absent:
            raise InputError(f"{folder}: run {name} of {label} has no {', '.join(absent)}")
    amplitude = freq.steady_amplitude(steady["time"], steady["vtank"], startup.CYCLES,
                                      flatness=startup.FLATNESS,
                                      min_amplitude=startup.MIN_AMPLITUDE)
    time, vtank = run["time"], run["vtank"]
    edges = freq.crossings(time, run["en"], vdd / 2, "rising")
    if edges.size == 0:
        raise InputError(f"{folder}: en never rises in run B of {label}")
    enable = float(edges[-1])
    after = time >= enable
    t90 = freq.t90(time[after], vtank[after], enable, amplitude) * 1e9

    # refuse a waveform that does not give the figure the post printed
    if abs(t90 - printed) > T90_AGREEMENT_NS:
        raise InputError(f"{folder}: {label} gives t90 {t90:.2f} ns, the post printed {printed:.2f} ns")
    peak_time, peaks = freq.envelope(time, vtank)
    return (peak_time - enable) * 1e9, peaks * 1e3, 0.9 * amplitude * 1e3, t90


def plot_startup(spec, out):
    vdd = supplies()
    t90 = {corner: printed_t90(spec / "startup" / corner / "post.log") for corner in CORNERS}

    # pick the slowest point of the run, and show tt at the same point
    worst_corner, worst_point = max(((corner, label) for corner in CORNERS for label in POINTS),
                                    key=lambda key: t90[key[0]][key[1]])
    shown = ["tt"] if worst_corner == "tt" else ["tt", worst_corner]
    print(f"start-up: slowest is {worst_corner}, {POINT_NAMES[worst_point]} "
          f"({t90[worst_corner][worst_point]:.2f} ns)", flush=True)

    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    for corner, colour in zip(shown, ("tab:blue", "tab:red")):
        folder = spec / "startup" / corner
        try:
            time, envelope, level, when = startup_curve(folder, worst_point, vdd[corner],
                                                        t90[corner][worst_point])
        except ValueError as error:
            raise InputError(f"{folder}, {worst_point}: {error}") from None
        inside = (time >= SHOWN_NS[0]) & (time <= SHOWN_NS[1])
        axes.plot(time[inside], envelope[inside], color=colour, linewidth=1.2,
                  label=f"{corner}, t90 {when:.2f} ns")
        axes.axhline(level, color=colour, linestyle=":", linewidth=0.8)
        axes.axvline(when, color=colour, linestyle="--", linewidth=0.8)
        print(f"start-up: {corner} plotted, t90 {when:.2f} ns, 90 % at {level:.0f} mV", flush=True)
    axes.set_xlim(*SHOWN_NS)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("time after en rises through vdd/2 (ns)")
    axes.set_ylabel("tank envelope (mV peak, differential)")
    axes.set_title(f"Start-up at {POINT_NAMES[worst_point]} (dotted: 90 % of steady amplitude)",
                   fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=9)
    save(figure, out / "startup.png")


def pn_parts(path):
    """Phase-noise parts at 3 MHz from one pn command log, in dBc/Hz."""
    values = scalars(path, PN_KEYS)
    shares = {}
    for line in path.read_text().splitlines():
        match = SHARE.match(line.strip())
        if match:
            label = match.group(2)
            if label in shares:
                raise InputError(f"{path}: noise share of {label} printed twice")
            shares[label] = number(path, f"noise share {label}", match.group(1))
    for label in ("quad nfet", "quad pfet", "inductor"):
        if label not in shares:
            raise InputError(f"{path}: no noise share for {label}")
    if abs(sum(shares.values()) - 100) > SHARE_TOLERANCE:
        raise InputError(f"{path}: noise shares add up to {sum(shares.values()):.1f} %")

    # check that the printed total is the power sum of its two parts
    tank, tail, total = values["l3m_tank_dbc"], values["l3m_tail_dbc"], values["l3m_dbc"]
    summed = 10 * math.log10(10 ** (tank / 10) + 10 ** (tail / 10))
    if abs(summed - total) > SUM_TOLERANCE_DB:
        raise InputError(f"{path}: total {total} dBc/Hz is not the sum of {tank} and {tail}")

    # split the tank part by the shares of its density
    quad = shares["quad nfet"] + shares["quad pfet"]
    return {
        "quad": tank + 10 * math.log10(quad / 100),
        "inductor": tank + 10 * math.log10(shares["inductor"] / 100),
        "tank part": tank,
        "tail FM": tail,
        "total": total,
        "point": f"code {values['code']:.0f}, {values['vtune_v']:.3f} V",
    }


def plot_pn(spec, out):
    parts = {}
    for corner in CORNERS:
        parts[corner] = pn_parts(spec / "pn" / corner / "command.log")
        print(f"phase noise: {corner} total {parts[corner]['total']:.2f} dBc/Hz "
              f"({parts[corner]['point']})", flush=True)

    names = ("quad", "inductor", "tank part", "tail FM", "total")
    colours = ("tab:orange", "tab:green", "tab:olive", "tab:purple", "tab:gray")
    width = 0.16
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    for index, (name, colour) in enumerate(zip(names, colours)):
        positions = np.arange(len(CORNERS)) + (index - 2) * width
        heights = [parts[corner][name] - PN_BASE for corner in CORNERS]
        axes.bar(positions, heights, width, bottom=PN_BASE, color=colour, label=name)
    for position, corner in enumerate(CORNERS):
        total = parts[corner]["total"]
        axes.text(position + 2 * width, total + 0.4, f"{total:.1f}", ha="center", fontsize=8)
    axes.axhline(PN_LIMIT, color="black", linewidth=0.8)
    axes.axhline(PN_STRETCH, color="black", linestyle="--", linewidth=0.8)
    axes.text(-0.45, PN_LIMIT + 0.3, "row limit", fontsize=8)
    axes.text(-0.45, PN_STRETCH + 0.3, "stretch row", fontsize=8)
    axes.set_xticks(range(len(CORNERS)),
                    [f"{corner}\n{parts[corner]['point']}" for corner in CORNERS], fontsize=8)
    axes.set_ylim(PN_BASE, PN_LIMIT + 6)
    axes.set_ylabel("L(3 MHz) (dBc/Hz, estimate)")
    axes.set_title("Phase-noise contributors at 3 MHz from 2.44 GHz", fontsize=10)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8, ncol=5)
    save(figure, out / "pn_contributors.png")


def level_steps(events, name, stop):
    """(times, 0/1 levels) of one signal for a step plot up to stop."""
    times, levels = [], []
    for when, level in events[name]:
        if level not in "01":
            raise InputError(f"{name} is {level} at {when * 1e9:.3f} ns")
        times.append(when)
        levels.append(int(level))
    return np.append(times, stop), np.append(levels, levels[-1])


def plot_afc(spec, out):
    folder = spec / "model" / "tt"
    records = sorted(folder.glob("afc_loop_ch*.vcd"))
    if not records:
        raise InputError(f"{folder}: no closed-loop record; run the model bench at tt")
    loop = afc.read_loop(records[0])
    events, stop = loop["events"], loop["done"] + AFC_TAIL_US * 1e-6
    channel = int(records[0].stem.removeprefix("afc_loop_ch"))
    print(f"band selection: channel {channel}, trials "
          + ", ".join(f"code {code} count {count}" for code, count in loop["trials"])
          + f", code {loop['code']}, {loop['cal_s'] * 1e6:.3f} us", flush=True)

    # build the traces
    code_times, codes = afc.bus_series(events, "code", afc.BITS)
    count_times, counts = afc.bus_series(events, "count", afc.COUNT_BITS)
    traces = [("code", np.append(code_times, stop), np.append(codes, codes[-1])),
              ("count", np.append(count_times, stop), np.append(counts, counts[-1])),
              ("busy", *level_steps(events, "busy", stop)),
              ("done", *level_steps(events, "done", stop))]

    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=AFC_SIZE_INCHES,
                                gridspec_kw={"height_ratios": [2, 2, 1, 1]})
    for axis, (name, times, values) in zip(axes, traces):
        axis.step(np.asarray(times) * 1e6, values, where="post", color="tab:blue", linewidth=1)
        axis.set_ylabel(name, rotation=0, ha="right", va="center")
        axis.grid(True, linewidth=0.3)
    axes[0].set_yticks(range(2 ** afc.BITS))
    axes[0].tick_params(axis="y", labelsize=7)
    for axis in axes[2:]:
        axis.set_yticks([0, 1])
        axis.set_ylim(-0.2, 1.3)

    # mark each trial's count where its decision is taken
    ends = [when for when, value in zip(*afc.bus_series(events, "code", afc.BITS))
            if loop["start"] < when <= loop["done"]]
    for end, (code, count) in zip(ends, loop["trials"]):
        axes[1].annotate(f"{count} at code {code}", (end * 1e6, count), fontsize=8,
                         xytext=(-4, 4), textcoords="offset points", ha="right")
    axes[1].set_ylim(0, max(counts) * 1.25)
    axes[-1].set_xlim(0, stop * 1e6)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(f"Band selection around the model at tt, channel {channel}: "
                      f"start at {loop['start'] * 1e6:.2f} us, done after "
                      f"{loop['cal_s'] * 1e6:.2f} us", fontsize=10)
    save(figure, out / "afc_timing.png", AFC_DPI)


def save(figure, path, dpi=DPI):
    figure.tight_layout()
    figure.savefig(path, dpi=dpi, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise InputError(f"{path}: {size} bytes, more than {MAX_BYTES}")
    print(f"wrote {path} ({size // 1000} kB)", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default=str(ROOT / "build" / "signoff" / "ermlc" / "spec"),
                        help="spec folder of a signoff run (default: the last ermlc run)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    parser.add_argument("--plot", choices=PLOTS, action="append",
                        help="draw only this plot (repeatable; default: all)")
    arguments = parser.parse_args()
    spec, out = Path(arguments.spec), Path(arguments.out)
    if not spec.is_dir():
        raise InputError(f"{spec}: no such folder; run signoff run signoff/ermlc.toml first")
    chosen = arguments.plot or PLOTS
    if "startup" in chosen:
        plot_startup(spec, out)
    if "pn" in chosen:
        plot_pn(spec, out)
    if "afc" in chosen:
        plot_afc(spec, out)


if __name__ == "__main__":
    try:
        main()
    except (InputError, ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
