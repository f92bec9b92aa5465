"""Start-up figures from the startup bench"""

import os
import re
import sys

import numpy as np

from ermlc import freq, phasenoise

CYCLES = 20
FLATNESS = 0.01
MIN_AMPLITUDE = 0.3
KICK_FACTOR = 2.0
GATE_SETTLED_V = 2e-3      # tail gate drift allowed over the 5 ns before the enable edge
GATE_WINDOW = 5e-9
SUPPLY_READY = 0.9
POWERUP_BAND = 0.01        # of the smaller of the node's voltage to vss and to vdd
POWERUP_HOLD = 0.5e-6      # the node must stay inside the band this long before the run ends
BYPASS_OFF = 0.1           # of vdd, on the bypass gate at the end of run D

# the tank's own loss elements in the .noise output (inductor, varactors, bank)
TANK_SOURCES = r"\.xvco\.(xind\.|xcore\.xcv|xbank\.)"


class BenchError(RuntimeError):
    pass


def kick_density(t, ikick):
    """One-sided low-frequency density (A^2/Hz) of a held random current:
    2 var(i) t_hold, with t_hold the mean time between level changes."""
    t, ikick = np.asarray(t, float), np.asarray(ikick, float)
    changes = np.count_nonzero(np.diff(ikick) != 0)
    if changes < 100:
        raise BenchError(f"the tank kick changes level {changes} times: it is missing or frozen")
    hold = (t[-1] - t[0]) / changes
    return 2 * float(np.var(ikick)) * hold, hold


def tank_density(path, f0):
    """Sum of the tank's own noise densities across the tank at f0 (A^2/Hz)."""
    densities = phasenoise.read_noise(path, f0)
    tank = {n: d for n, d in densities.items() if re.search(TANK_SOURCES, n)}
    if not any(re.search(r"\.xind\.", n) for n in tank):
        raise BenchError(f"{path}: no inductor loss in the .noise output")
    return sum(tank.values())


def enable_time(t, en, vdd):
    """Last rising crossing of vdd/2 by en."""
    up = freq.crossings(t, en, vdd / 2, "rising")
    if up.size == 0:
        raise BenchError("en never rises through vdd/2 in run B")
    return float(up[-1])


def at_time(t, y, when):
    if not t[0] <= when <= t[-1]:
        raise BenchError(f"{when * 1e9:.1f} ns is outside run B (ends at {t[-1] * 1e9:.1f} ns)")
    return float(np.interp(when, t, y))


POINTS = ("c4_v085", "c7_v150")


def point(folder, vdd, label):
    """t90 and supply current of one point of the code and tuning plane."""
    folder = str(folder)
    a = freq.read_wrdata(os.path.join(folder, f"startup_{label}_a.txt"))
    b = freq.read_wrdata(os.path.join(folder, f"startup_{label}_b.txt"))

    # check the kick against the tank's thermal noise, in both runs
    kicks = {name: kick_density(run["time"], run["ikick"]) for name, run in (("A", a), ("B", b))}
    f0 = freq.frequency(a["time"], a["vtank"], CYCLES, min_amplitude=0.01)
    tank = tank_density(os.path.join(folder, f"startup_{label}_noise.txt"), f0)
    for name, (density, hold) in kicks.items():
        ratio = density / tank
        print(f"{label} run {name}: kick {density:.3e} A^2/Hz, held {hold * 1e12:.1f} ps, "
              f"{ratio:.2f} of the tank's thermal noise {tank:.3e} A^2/Hz at {f0 / 1e9:.4f} GHz")
        if not 1 / KICK_FACTOR <= ratio <= KICK_FACTOR:
            raise BenchError(f"{label} run {name}: kick density {ratio:.2f} times the tank's "
                             "thermal noise")

    # take the steady amplitude from run A
    amp = freq.steady_amplitude(a["time"], a["vtank"], CYCLES, flatness=FLATNESS,
                                min_amplitude=MIN_AMPLITUDE)

    # check the tail gate settled, then time run B from the enable edge
    t = b["time"]
    t_en = enable_time(t, b["en"], vdd)
    before = (t >= t_en - GATE_WINDOW) & (t <= t_en - 1e-9)
    if np.count_nonzero(before) < 3:
        raise BenchError(f"{label}: too few points before the enable edge")
    drift = float(np.ptp(b["vgate"][before]))
    print(f"{label} run B: enable at {t_en * 1e9:.2f} ns, tail gate drift {drift * 1e3:.2f} mV "
          f"over the {GATE_WINDOW * 1e9:.0f} ns before it")
    if drift > GATE_SETTLED_V:
        raise BenchError(f"{label}: tail gate moves {drift * 1e3:.1f} mV before enable: not settled")
    after = t >= t_en
    t90 = freq.t90(t[after], b["vtank"][after], t_en, amp)
    isup = {n: at_time(t, b["isup"], t_en + n * 1e-9) for n in (50, 100)}
    isup_final = float(np.median(a["isup"][a["time"] > a["time"][-1] / 2]))
    print(f"{label} run A: steady supply current {isup_final * 1e3:.3f} mA")
    print(f"amp_a_mvpk = {amp * 1e3:.1f}")
    print(f"isup_50ns_ma = {isup[50] * 1e3:.3f}")
    print(f"isup_100ns_ma = {isup[100] * 1e3:.3f}")
    print(f"t90_ns = {t90 * 1e9:.2f}")
    return t90


def settle_time(t, v, final, band, t_from):
    """Time from t_from until v stays within band of final."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    after = t >= t_from
    if np.count_nonzero(after) < 3:
        raise BenchError(f"the run ends {t[-1] * 1e6:.2f} us, before {t_from * 1e6:.2f} us")
    t, v = t[after], v[after]
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1 or t[-1] - t[last + 1] < POWERUP_HOLD:
        raise BenchError(f"{v[-1]:.4f} V at the end against {final:.4f} V: not settled "
                         f"{POWERUP_HOLD * 1e6:.1f} us before the run ends")
    return float(t[last + 1] - t_from)


# run C holds en low, so its tail gate sits at vdd and the filter node is timed instead
POWERUP_RUNS = (("low", "C", "vf", "v(xvco.xbias.vf)"),
                ("high", "D", "vgate", "v(xvco.tailg)"))


def powerup(folder, name, run, column, op_column):
    """Time from the supply at 90 % to the node within its band of the operating point."""
    folder = str(folder)
    data = freq.read_wrdata(os.path.join(folder, f"startup_powerup_{name}.txt"))
    op = freq.read_wrdata(os.path.join(folder, f"startup_powerup_{name}_op.txt"))
    vdd, final = float(op["v(vdd)"][0]), float(op[op_column][0])
    band = POWERUP_BAND * min(final, vdd - final)
    if not band > 0:
        raise BenchError(f"run {run}: operating point {final:.4f} V outside the supply {vdd:.4f} V")

    t = data["time"]
    ready = freq.crossings(t, data["vdd"], SUPPLY_READY * vdd, "rising")
    if ready.size == 0:
        raise BenchError(f"run {run}: the supply never reaches {SUPPLY_READY * vdd:.3f} V")
    if name == "high":
        end = t >= t[-1] - 100e-9
        if np.max(data["byp"][end]) > BYPASS_OFF * vdd:
            raise BenchError(f"run {run}: the filter bypass is still on at the end of the run")
        swing = float(np.ptp(data["vtank"][end])) / 2
        print(f"power-up run {run}: tank {swing * 1e3:.0f} mV peak over the last 100 ns")
        if swing < MIN_AMPLITUDE:
            raise BenchError(f"run {run}: the tank does not oscillate at the end of the run")
    settle = settle_time(t, data[column], final, band, float(ready[0]))
    print(f"power-up run {run}, en {name}: supply at 90 % at {ready[0] * 1e6:.3f} us, "
          f"{column} within {band * 1e3:.2f} mV of {final:.4f} V after {settle * 1e6:.3f} us")
    print(f"powerup_us = {settle * 1e6:.3f}")
    return settle


def startup(folder, vdd):
    for label in POINTS:
        point(folder, vdd, label)


def powerups(folder):
    for name, run, column, op_column in POWERUP_RUNS:
        powerup(folder, name, run, column, op_column)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["powerup"]):
        raise SystemExit("usage: python3 -m ermlc.startup [powerup]")
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SystemExit("startup: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        if argv:
            powerups(folder)
        else:
            startup(folder, float(vdd))
    except (BenchError, ValueError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
