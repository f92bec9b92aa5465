"""Bench figures from ngspice waveforms."""

import os
import sys

import numpy as np

from ermlc import freq, netlist, stress

CYCLES = 20

# The IP's top cell: its devices are the ones held to their rating, not the bench's loads
IP_CELL = "ermlc"

# The top's blocks by side. The tank side is judged apart from the clock path, whose clocked
# CMOS passes 1.95 V at ff_cold by Miller overshoot of its own (design review R5-2).
SIDES = {"xcore": "tank", "xbias": "tank", "xbank": "tank", "xbuf": "tank",
         "xdbuf": "clock", "xpre": "clock"}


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
    """Figures of one run that can be read, and the reason for each that cannot.
    Power and device stress need only whole cycles; the frequency must have settled and
    the amplitudes must be flat, or those figures are refused."""
    data = freq.read_wrdata(path)
    t = data["time"]
    tank = data["vtank"]
    figures, refused = {}, {}
    try:
        figures["window"] = steady_window(t, tank)
    except freq.NoOscillation as exc:
        reason = f"no oscillation: {exc}"
        return figures, dict.fromkeys(("f", "amp", "vout", "power", "window"), reason)
    start, stop = figures["window"]
    figures["power"] = vdd * window_mean(t, data["isup"], start, stop)

    try:
        figures["f"] = freq.settled_frequency(t, tank, CYCLES)
    except ValueError as exc:
        refused["f"] = str(exc)

    # both amplitudes only once the tank's envelope is flat
    try:
        freq.steady_amplitude(t, tank, CYCLES, flatness=0.01, min_amplitude=0.01)
        figures["amp"] = freq.amplitude(t, tank, CYCLES)
        figures["vout"] = freq.amplitude(t, data["vout"], CYCLES)
    except ValueError as exc:
        refused["amp"] = refused["vout"] = str(exc)
    return figures, refused


OSC_RUNS = ["c4_v085", "c4_v020", "c4_v150", "c0_v085", "c7_v085"]
OSC_FIGURES = (("amp", "amp_mvpk", 1e3, "{:.2f}"), ("vout", "vout_mvpk", 1e3, "{:.2f}"),
               ("power", "power_mw", 1e3, "{:.3f}"))


def print_figure(run, name, value, reason):
    """NAME = value, or NAME = nan with the reason, so a refused figure fails its row
    while the run's other figures are still judged."""
    if reason is None:
        print(f"{name} = {value}")
    else:
        print(f"run {run}: {name} refused: {reason}")
        print(f"{name} = nan")


def osc(folder, vdd):
    # read the deck that ngspice ran for its 1.8 V devices
    deck = os.path.join(folder, "run.sp")
    devices = stress.rated_devices(netlist.read(deck, title=True), IP_CELL)
    print(f"{deck}: {len(devices)} devices of 1.8 V rating on "
          f"{len(stress.needed_nodes(devices))} nodes")
    tank_side = tank_side_devices(devices)

    # print the main run's frequency under the judged name, the others under their own
    for index, name in enumerate(OSC_RUNS, start=1):
        figures, refused = oscillation(os.path.join(folder, f"osc_{index}.txt"), vdd)
        if "f" in figures:
            print(f"run {name}: {figures['f'] / 1e9:.5f} GHz")
        label = "fosc_ghz" if name == "c4_v085" else f"f_{name}_ghz"
        for key, figure, scale, form in (("f", label, 1e-9, "{:.6f}"),) + OSC_FIGURES:
            value = form.format(figures[key] * scale) if key in figures else None
            print_figure(name, figure, value, refused.get(key))

        # largest voltage across a 1.8 V device over the same window
        if "window" not in figures:
            print_figure(name, "vmax_v", None, refused["window"])
            print_figure(name, "vmax_tank_v", None, refused["window"])
            continue
        waves = stress.read_nodes(os.path.join(folder, f"osc_nodes_{index}.txt"))
        worst = stress.worst(devices, waves, *figures["window"])
        print(f"run {name}: vmax {worst.describe()}")
        print(f"vmax_v = {worst.volts:.4f}")
        worst = stress.worst(tank_side, waves, *figures["window"])
        print(f"run {name}: tank side vmax {worst.describe()}")
        print(f"vmax_tank_v = {worst.volts:.4f}")


def tank_side_devices(devices):
    """The devices of the tank-side blocks, each named by the instance under the IP's own;
    a device in a block of neither side is an error, so a renamed block cannot drop out of
    both figures."""
    blocks = [device.path[1] if len(device.path) > 2 else "" for device in devices]
    unknown = sorted(set(blocks) - set(SIDES))
    if unknown:
        raise ValueError(f"devices in blocks of no known side: {' '.join(unknown) or '(top)'}")
    found = [device for device, block in zip(devices, blocks) if SIDES[block] == "tank"]
    if not found:
        raise ValueError("no 1.8 V device on the tank side")
    return found


def resonance(f, yre, yim):
    """Frequency and Re(Y) where Im(Y) rises through zero (a parallel tank),
    linearly interpolated. Raises ValueError when there is none, or more than one."""
    f, yre, yim = (np.asarray(x, dtype=float) for x in (f, yre, yim))
    if not (f.shape == yre.shape == yim.shape) or f.size < 3:
        raise ValueError("f, Re(Y) and Im(Y) must be equal-length arrays of 3 or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(yre)) and np.all(np.isfinite(yim))):
        raise ValueError("NaN or inf in the admittance")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequency must rise")
    up = np.nonzero((yim[:-1] < 0) & (yim[1:] >= 0))[0]
    if up.size != 1:
        raise ValueError(f"{up.size} resonances in {f[0]:.4g} to {f[-1]:.4g} Hz, one needed")
    i = up[0]
    share = -yim[i] / (yim[i + 1] - yim[i])
    return f[i] + share * (f[i + 1] - f[i]), yre[i] + share * (yre[i + 1] - yre[i])


def loop_gain(gm_n, gm_p, g_net):
    """Gm / (g_net + Gm) with Gm = (gm_n + gm_p) / 2: g_net = Re(Y) of the tank with the
    core attached, so g_net + Gm is all the loss the quad drives."""
    gm = (gm_n + gm_p) / 2
    loss = g_net + gm
    if not (gm > 0 and loss > 0):
        raise ValueError(f"Gm {gm:.4g} S and loss {loss:.4g} S must both be positive")
    return gm / loss


LOOPGAIN_COLUMNS = ("yre", "yim", "gmn1v", "gmp1v", "gmn2v", "gmp2v")


def loopgain_run(path):
    """Resonance, quad gm and loop gain of one AC run of the loopgain bench. The gm columns
    are the sums over one side of each pair (1) and over the other side (2)."""
    data = freq.read_wrdata(path)
    missing = [name for name in LOOPGAIN_COLUMNS if name not in data]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    gm = {}
    for name in LOOPGAIN_COLUMNS[2:]:
        column = data[name]
        if np.ptp(column) > 1e-9 * abs(column[0]):
            raise ValueError(f"{path}: {name} is not one operating-point value")
        gm[name] = float(column[0])
    f0, g_net = resonance(list(data.values())[0], data["yre"], data["yim"])
    gain = loop_gain(gm["gmn1v"], gm["gmp1v"], g_net)
    return {"f0": f0, "g_net": g_net, "gain": gain,
            "gm_n": gm["gmn1v"], "gm_p": gm["gmp1v"], "gm_n2": gm["gmn2v"], "gm_p2": gm["gmp2v"],
            "loss": g_net + (gm["gmn1v"] + gm["gmp1v"]) / 2}


def tail_headroom(vsd, vdsats):
    """Source-drain voltage, largest |Vdsat| and their difference for the tail devices.
    The difference is negative in triode. A tail whose drain sits above its source
    means the wrong nodes were read."""
    vdsats = np.abs(np.atleast_1d(np.asarray(vdsats, dtype=float)))
    if vdsats.size == 0 or not np.all(np.isfinite(vdsats)) or not np.isfinite(vsd):
        raise ValueError("tail VSD and Vdsat must be finite numbers")
    if vsd <= 0:
        raise ValueError(f"tail VSD {vsd:.4g} V: the drain is not below the source")
    if np.max(vdsats) == 0:
        raise ValueError("tail Vdsat reads 0")
    vdsat = float(np.max(vdsats))
    return float(vsd), vdsat, float(vsd) - vdsat


def tail_headroom_file(path):
    """tail_headroom from the bench's operating-point file (columns vsd and vdsat)."""
    data = freq.read_wrdata(path)
    missing = [name for name in ("vsd", "vdsat") if name not in data]
    if missing or data["vsd"].size != 1:
        raise ValueError(f"{path}: one row with vsd and vdsat expected")
    return tail_headroom(float(data["vsd"][0]), data["vdsat"])


def push(folder, vdd):
    """Frequency at the low and high supply, each from its own run, and the pushing."""
    runs = []
    for index in (1, 2):
        data = freq.read_wrdata(os.path.join(folder, f"push_{index}.txt"))
        supply = float(np.median(data["vsupplied"]))
        f = freq.settled_frequency(data["time"], data["vtank"], CYCLES)
        runs.append((supply, f))
        print(f"run {index}: supply {supply:.3f} V, {f / 1e9:.6f} GHz")
        print(f"f_{int(round(supply * 100)):03d}_ghz = {f / 1e9:.6f}")
    (v_low, f_low), (v_high, f_high) = runs
    print(f"mhz_per_v = {freq.pushing(f_low, f_high, v_low, v_high):.3f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        raise SystemExit(f"usage: python3 -m ermlc.post {{{','.join(COMMANDS)}}}")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise SystemExit("post: SIGNOFF_VDD is not set")
    COMMANDS[argv[0]](run_folder(), vdd)


COMMANDS = {"osc": osc, "push": push}

if __name__ == "__main__":
    main()
