"""Writes synthetic start-up bench folders (not simulations) for tests/test_startup.py.

The tests call write_case(folder, kind) into a temporary folder, so nothing large is
committed; run it by hand (python3 tests/cases/make_startup_cases.py OUT KIND) to look at one.
Files and columns are those benches/startup.sp writes:
  startup_POINT_noise.txt  frequency inoise_spectrum onoise_spectrum and two inductor loss columns
  startup_POINT_a.txt      time vtank ikick isup
  startup_POINT_b.txt      time vtank en ikick isup vgate
  startup_powerup_RUN.txt  time vdd vf vgate byp (RUN low), with vtank (RUN high)
  startup_powerup_RUN_op.txt  vsup v(vdd) v(xvco.xbias.vf) v(xvco.tailg), one row
with the same data at both points (c4_v085 and c7_v150).
Kinds:
  ok        the tank noise 1.66e-22 A^2/Hz (4kT/100 ohm), the kick at that density, run A a
            0.5 V sine, run B an envelope that grows by e every ns from 36 uV, 2 ns after en
  nokick    no kick (zero current), and nothing starts: both runs stay at round-off level
  dead      the kick is there but the tank never grows (no loop gain)
  unsettled the tail gate still moves 20 mV in the 5 ns before the enable edge
  weakkick  the kick at a tenth of the tank's thermal noise
  drifting  the tail gate of power-up run D still 20 mV off its operating point at the end
  bypassed  the filter bypass of power-up run D still on at the end
  quiet     the tank of power-up run D does not oscillate
In the power-up runs the supply ramps to 1.8 V over 1 us and the timed node decays from
0.3 V above its operating point of 0.6 V from the end of the ramp, with a time constant of
100 ns in run C (en low) and 200 ns in run D (en high).
"""

import math
import os
import sys

import numpy as np

F0 = 2.44e9
STEP = 1 / (F0 * 24)          # 24 samples a period
HOLD = 4                      # kick held 4 samples
TANK_DENSITY = 4 * 1.380649e-23 * 300.15 / 100.0
AMP = 0.5
T_EN = 10e-9                  # en crosses vdd/2 here in run B
DELAY = 2e-9                  # growth starts this long after en
TAU = 1e-9                    # e-fold time of the envelope
FLOOR = 36e-6                 # starting amplitude
ISUP = 7.2e-3
VDD = 1.8
RAMP = 1e-6
GATE_FINAL = 0.6
GATE_STEP = 0.3
POWERUP_TAU = {"low": 100e-9, "high": 200e-9}


def t90_expected():
    """Closed form of the ok case: the envelope FLOOR e^(t/TAU) meets 0.9 AMP."""
    return DELAY + TAU * math.log(0.9 * AMP / FLOOR)


def kick(n, rng, density):
    sigma = math.sqrt(density / (2 * HOLD * STEP))
    held = rng.standard_normal(n // HOLD + 1) * sigma
    return np.repeat(held, HOLD)[:n]


def write_table(path, names, columns):
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in zip(*columns):
            fh.write(" ".join(f"{x:.8e}" for x in row) + "\n")


def write_noise(path):
    f = np.linspace(2.0e9, 3.0e9, 41)
    part = np.full_like(f, 1e-9)                  # each loss resistor's output density, V/sqrt(Hz)
    onoise = np.sqrt(2) * part
    gain = math.sqrt(TANK_DENSITY / 2) / 1e-9     # A/V, so that the two add to TANK_DENSITY
    write_table(path, ["frequency", "inoise_spectrum", "onoise_spectrum",
                       "onoise_r.xvco.xind.rsp", "onoise_r.xvco.xind.rsn"],
                [f, onoise * gain, onoise, part, part])


def powerup_expected(name):
    """Closed form: supply at 90 % at 0.9 us, then the decay to 1 % of 0.6 V (6 mV)."""
    band = 0.01 * min(GATE_FINAL, VDD - GATE_FINAL)
    return (1 - 0.9) * RAMP + POWERUP_TAU[name] * math.log(GATE_STEP / band)


POINTS = ("c4_v085", "c7_v150")


def write_case(folder, kind):
    for label in POINTS:
        write_point(folder, kind, label)
    for name in POWERUP_TAU:
        write_powerup(folder, kind, name)


def write_powerup(folder, kind, name):
    os.makedirs(folder, exist_ok=True)
    t = np.arange(1, 3001) * 1e-9
    vdd = VDD * np.clip(t / RAMP, 0, 1)
    node = GATE_FINAL + GATE_STEP * np.exp(-np.clip(t - RAMP, 0, None) / POWERUP_TAU[name])
    if kind == "drifting" and name == "high":
        node = node + 0.02
    node = np.minimum(node, vdd)
    byp = np.where(t < 2e-6, vdd, 0.0)
    if kind == "bypassed" and name == "high":
        byp = vdd
    names, columns = ["time", "vdd", "vf", "vgate", "byp"], [t, vdd, node, node, byp]
    if name == "low":
        columns[3] = vdd
    else:
        # the tank sampled every ns: a sine at 1/3.3 of a GHz reaches its peaks closely enough
        amp = 0.0 if kind == "quiet" else AMP
        names.append("vtank")
        columns.append(amp * np.sin(2 * np.pi * t / 3.3e-9) * np.clip(t / RAMP, 0, 1))
    write_table(os.path.join(folder, f"startup_powerup_{name}.txt"), names, columns)
    gate_op = VDD if name == "low" else GATE_FINAL
    write_table(os.path.join(folder, f"startup_powerup_{name}_op.txt"),
                ["vsup", "v(vdd)", "v(xvco.xbias.vf)", "v(xvco.tailg)"],
                [[VDD], [VDD], [GATE_FINAL], [gate_op]])


def write_point(folder, kind, label):
    os.makedirs(folder, exist_ok=True)
    rng = np.random.default_rng(7)
    density = {"nokick": 0.0, "weakkick": 0.1 * TANK_DENSITY}.get(kind, TANK_DENSITY)
    write_noise(os.path.join(folder, f"startup_{label}_noise.txt"))

    # run A: steady from the start (the real run grows first; the post reads its last cycles)
    t = np.arange(1, int(40e-9 / STEP)) * STEP
    grows = kind not in ("nokick", "dead")
    amp_a = AMP if grows else 1e-12
    v = amp_a * np.sin(2 * np.pi * F0 * t)
    write_table(os.path.join(folder, f"startup_{label}_a.txt"), ["time", "vtank", "ikick", "isup"],
                [t, v, kick(t.size, rng, density), np.full_like(t, ISUP)])

    # run B: en rises at T_EN, the envelope grows from FLOOR after DELAY and clips at AMP
    t = np.arange(1, int(120e-9 / STEP)) * STEP
    en = VDD * np.clip((t - T_EN) / 1e-9 + 0.5, 0, 1)
    grow = np.clip(t - T_EN - DELAY, 0, None) / TAU
    env = np.minimum(FLOOR * np.exp(np.minimum(grow, 50)), AMP) if grows else np.full_like(t, 1e-12)
    v = env * np.sin(2 * np.pi * F0 * t)
    isup = ISUP * np.clip((t - T_EN) / 30e-9, 0, 1)
    vgate = np.where(t < T_EN, VDD, 0.9)
    if kind == "unsettled":
        vgate = vgate - np.where(t < T_EN, 4e6 * np.clip(t - (T_EN - 5e-9), 0, None), 0)
    write_table(os.path.join(folder, f"startup_{label}_b.txt"),
                ["time", "vtank", "en", "ikick", "isup", "vgate"],
                [t, v, en, kick(t.size, rng, density), isup, vgate])


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: make_startup_cases.py OUT KIND")
    write_case(sys.argv[1], sys.argv[2])
