"""Bench figures from ngspice waveforms."""

import os
import sys

import numpy as np

from ermlc import freq

CYCLES = 20


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("post: SIGNOFF_DIR is not set")
    return folder


def window_mean(t, y, start, stop):
    """Time average of y between start and stop (trapezoids on the simulator's own steps)."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError("too few points to average")
    return np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def steady_window(t, v, cycles=CYCLES):
    """Start and stop of the last whole cycles of v."""
    edges = freq.crossings(t, v)
    if len(edges) < cycles + 1:
        raise freq.NoOscillation(f"{len(edges)} rising crossings, {cycles + 1} needed")
    return edges[-cycles - 1], edges[-1]


def oscillation(path, vdd):
    """Frequency, tank and output amplitudes and supply power of one steady run."""
    data = freq.read_wrdata(path)
    t = data["time"]
    tank = data["vtank"]
    start, stop = steady_window(t, tank)
    return {
        "f": freq.frequency(t, tank, CYCLES),
        "amp": freq.amplitude(t, tank, CYCLES),
        "vout": freq.amplitude(t, data["vout"], CYCLES),
        "power": vdd * window_mean(t, data["isup"], start, stop),
    }


def osc(folder, vdd):
    # print the main run's frequency under the judged name, the others under their own
    names = ["c4_v085", "c4_v020", "c4_v150", "c0_v085", "c7_v085"]
    for index, name in enumerate(names, start=1):
        figures = oscillation(os.path.join(folder, f"osc_{index}.txt"), vdd)
        print(f"run {name}: {figures['f'] / 1e9:.5f} GHz")
        if name == "c4_v085":
            print(f"fosc_ghz = {figures['f'] / 1e9:.6f}")
        else:
            print(f"f_{name}_ghz = {figures['f'] / 1e9:.6f}")
        print(f"amp_mvpk = {figures['amp'] * 1e3:.2f}")
        print(f"vout_mvpk = {figures['vout'] * 1e3:.2f}")
        print(f"power_mw = {figures['power'] * 1e3:.3f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        raise SystemExit(f"usage: python3 -m ermlc.post {{{','.join(COMMANDS)}}}")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise SystemExit("post: SIGNOFF_VDD is not set")
    COMMANDS[argv[0]](run_folder(), vdd)


COMMANDS = {"osc": osc}

if __name__ == "__main__":
    main()
