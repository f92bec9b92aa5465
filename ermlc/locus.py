"""Cv-Wn design locus of the ermlc VCO."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

# Tank, from "Design of a radio-frequency oscillator integrated in CMOS technology", sections 2 and 3
INDUCTANCE = 1.34e-9  # differential, fixed first
SERIES_RESISTANCE_27C = 3.31  # Q 6.1 at 2.4 GHz
INDUCTOR_TC1 = 3.5e-3
FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
TAIL_CURRENT = 6.24e-3  # 39 x 160 uA: 4 mA reached loop gain 1.63 at ss_hot on the loopgain bench
DEVICE_CURRENT = TAIL_CURRENT / 2  # each quad device at balance
# First-cut load terms; the landed design's locus is calibrated on the benches instead
LOAD_CONDUCTANCE = 1e-3  # bank and buffer, differential
BANK_CAPACITANCE = 0.35e-12  # mid code, differential
BUFFER_CAPACITANCE = 0.15e-12  # buffer input and wires
GAIN_REQUIRED = 2.0
GAIN_TARGET = 2.5  # margin over the required 2 for layout parasitics
TUNING_FRACTION = 0.13

# Quad devices
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
QUAD_LENGTH = 0.15  # minimum
QUAD_FINGER = 5.0
# Wp = k Wn with k fixed by headroom and capacitance, not by equal gm: equal gm puts the pfet in
# weak inversion at k about 18 and 2.3 pF of quad capacitance, leaving no room for the bank
WIDTH_RATIO = 3.0
NFET_VDS = 0.6  # about the tank common mode
PFET_VSD = 0.7
SWEEP_WIDTH = 10.0
SWEEP_FINGERS = 2
DIFFUSION_LENGTH = 0.29  # gate edge to contacted strip edge

# Varactor, one pfet per side, gate on vtune
VARACTOR_LENGTH = 0.5  # less overlap share than minimum, channel still short for Q
VARACTOR_FINGER = 5.0  # short gate runs; the model has no gate resistance
VTUNE_LOW = 0.2
VTUNE_MID = 0.85
VTUNE_HIGH = 1.5
SWING = 0.25  # single-ended peak
VTUNE_GRID = np.round(np.arange(-0.1, 1.8001, 0.025), 4)

# Tail
TAIL_LENGTH = 0.5
TAIL_OVERDRIVE = 0.2
MIRROR_RATIO = 39
REFERENCE_CURRENT = TAIL_CURRENT / MIRROR_RATIO

COMBINED = "sky130A/libs.tech/combined"
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27.0, "res": "nom", "cap": "nom",
           "rescap": "res_typical__cap_typical"},
    "ss_hot": {"process": "ss", "vdd": 1.71, "temp": 85.0, "res": "high", "cap": "high",
               "rescap": "res_high__cap_high"},
}

# Landed design
FINAL_WIDTH_N = 300.0  # 4 x 75 um
FINAL_VARACTOR_UNITS = 16  # a side
FINAL_VARACTOR = {"width": 15.0, "length": 1.0, "fingers": 6}  # gate on vtune, S/D on vss
WELL_GRID = np.round(np.arange(-0.1, 1.6001, 0.025), 4)

# Calibration from the block benches, code 4 at vtune 0.85 V, core extracted
# osc: signoff run signoff/ermlc.toml, osc at tt, run c4_v085 (fosc_ghz, amp_mvpk)
OSC_FREQUENCY_TT = 2.44267e9
OSC_AMPLITUDE_TT = 1.03758  # differential peak
# loopgain: the same run, loopgain at tt and ss_hot, run c4_v085
# (f0 is the small-signal resonance, loss = Re(Y) + Gm, gm of one side of each pair)
LOOPGAIN = {
    "tt": {"f0": 2.4777e9, "loss": 12.12e-3, "gm_n": 45.88e-3, "gm_p": 33.08e-3},
    "ss_hot": {"f0": 2.4644e9, "loss": 12.56e-3, "gm_n": 39.22e-3, "gm_p": 28.50e-3},
}
# The final point must lie within one bank step (bit 0, 0.1 pF differential) of the frequency
# curve: about 3 % of the tank capacitance, or 38 MHz. The first cut lies 0.6 pF off it.
CURVE_TOLERANCE = 0.1e-12

MOS_VALUES = ["id", "gm", "gds", "vth", "cgg", "cgd", "cdg", "cdd", "capbd", "cgso", "cgdo", "cgbo"]


def parse_table(text, columns):
    """Rows of floats from wrdata text; anything else raises."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"line {number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"line {number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"line {number}: non-finite value")
        rows.append(values)
    if not rows:
        raise ValueError("no data rows")
    return np.array(rows)


def diffusion(width, fingers):
    """Drain and source areas and perimeters of a multi-finger device."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1

    # Count the gate edge in the perimeter (permod 1)
    strip_area = finger * DIFFUSION_LENGTH
    strip_perimeter = 2 * (finger + DIFFUSION_LENGTH)
    return {"ad": drains * strip_area, "as": sources * strip_area,
            "pd": drains * strip_perimeter, "ps": sources * strip_perimeter}


def instance(name, nodes, model, width, length, fingers, multiplier=1):
    """A kit device line with its diffusion geometry."""
    geometry = diffusion(width, fingers)
    return (f"X{name} {nodes} {model} w={width:.4g} l={length} nf={fingers} "
            f"ad={geometry['ad']:.4g} as={geometry['as']:.4g} "
            f"pd={geometry['pd']:.4g} ps={geometry['ps']:.4g} m={multiplier}")


def kit_header(corner):
    """Model includes of one corner without the .lib section."""
    setting = CORNERS[corner]
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    root = Path(os.environ["PDK_ROOT"]) / COMBINED
    process = setting["process"]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{setting['res']}.spice",
        f"continuous/parameters_cap_{setting['cap']}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        "continuous/models_diodes.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{setting['rescap']}.spice",
        f"rescap/{setting['rescap']}__lin.spice",
    ]
    for name in files:
        if not (root / name).is_file():
            raise FileNotFoundError(f"kit file missing: {root / name}")
    lines = [f"* {corner}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {root / name}" for name in files]
    lines.append(f".temp {setting['temp']}")
    return lines


def run_ngspice(deck, name, workdir, shape):
    """Run one batch deck and return its data rows."""
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    data_path = workdir / f"{name}.dat"
    log_path = workdir / f"{name}.log"
    if data_path.exists():
        data_path.unlink()
    deck_path.write_text(deck.replace("DATA_FILE", str(data_path)))

    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir,
                            capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    # Treat any error line as a failure: batch mode can exit 0 after one
    errors = re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or errors or not data_path.exists():
        raise RuntimeError(f"ngspice failed on {deck_path}, see {log_path}")
    table = parse_table(data_path.read_text(), shape[1])
    if len(table) != shape[0]:
        raise RuntimeError(f"{data_path}: {len(table)} rows, expected {shape[0]}")
    print(f"  {name}: {len(table)} points in {time.monotonic() - start:.1f} s", flush=True)
    return table


def mos_deck(corner, model, polarity, width, length, fingers, bias, gate_stop, multiplier=1):
    """DC sweep of the gate with the op-point values saved."""
    path = f"@m.xm.m{model}"
    vectors = [f"{path}[{value}]" for value in MOS_VALUES]
    lines = kit_header(corner)
    lines += [f"VD d 0 {polarity * bias}",
              "VG g 0 0",
              instance("M", "d g 0 0", model, width, length, fingers, multiplier),
              ".control", "set num_threads=1", "set wr_singlescale",
              "save " + " ".join(vectors),
              f"dc VG {polarity * 0.3} {polarity * gate_stop} {polarity * 0.005}",
              "wrdata DATA_FILE " + " ".join(vectors),
              ".endc", ".end"]
    points = round((gate_stop - 0.3) / 0.005) + 1
    return "\n".join(lines) + "\n", (points, len(MOS_VALUES) + 1)


def mos_table(data, width):
    """Per-um quantities against drain current density."""
    values = {name: data[:, index + 1] for index, name in enumerate(MOS_VALUES)}
    table = {
        "density": np.abs(values["id"]) / width,
        "vgs": np.abs(data[:, 0]),
        "vth": np.abs(values["vth"]),
        "gm": values["gm"] / width,
        "gds": values["gds"] / width,
        # Split the transcapacitances so that cgs + cdb + 4 cgd is the node's exact
        # capacitance under differential drive; the intrinsic gate-drain part differs
        # seen from gate and drain (charge partition), so take the mean
        "cgs": (values["cgg"] + values["cgd"] + values["cgso"] + values["cgbo"]) / width,
        "cgd": (values["cgdo"] - (values["cgd"] + values["cdg"]) / 2) / width,
        "cdb": (values["cdd"] + values["cdg"] + values["capbd"]) / width,
        "cgg": (values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]) / width,
    }
    keep = table["density"] > 1e-8
    return {name: column[keep] for name, column in table.items()}


def device_at(table, density):
    """Per-um quantities at a drain current density (A/um)."""
    densities = table["density"]
    if len(densities) < 2 or np.any(np.diff(densities) <= 0):
        raise ValueError("device table: density is not strictly increasing")
    if np.any(np.asarray(density) < densities[0]) or np.any(np.asarray(density) > densities[-1]):
        raise ValueError("density outside the device table")
    position = np.log(density)
    return {name: np.interp(position, np.log(densities), column)
            for name, column in table.items() if name != "density"}


def inside(table, density):
    """Whether densities lie within a device table."""
    density = np.asarray(density)
    return (density >= table["density"][0]) & (density <= table["density"][-1])


def width_for_gm(table, current, transconductance):
    """Width that gives this gm at this current (NaN where out of reach)."""
    densities = table["density"]
    efficiency = table["gm"] / densities

    # Use the branch above the peak of gm/ID, where it falls monotonically
    peak = int(np.argmax(efficiency))
    branch_density = densities[peak:][::-1]
    branch_efficiency = efficiency[peak:][::-1]
    if np.any(np.diff(branch_efficiency) <= 0):
        raise ValueError("device table: gm/ID is not monotonic above its peak")
    target = np.asarray(transconductance, dtype=float) / current
    density = np.exp(np.interp(np.log(target), np.log(branch_efficiency), np.log(branch_density)))
    reachable = (target >= branch_efficiency[0]) & (target <= branch_efficiency[-1])
    return np.where(reachable, current / density, np.nan)


def quad(nfet, pfet, width_n, width_p, current):
    """Differential conductances and capacitance of the complementary quad."""
    n = device_at(nfet, current / width_n)
    p = device_at(pfet, current / width_p)
    capacitance_nmos = (n["cgs"] + n["cdb"] + 4 * n["cgd"]) * width_n
    capacitance_pmos = (p["cgs"] + p["cdb"] + 4 * p["cgd"]) * width_p
    return {
        "g_active": (n["gm"] * width_n + p["gm"] * width_p) / 2,
        "g_output": (n["gds"] * width_n + p["gds"] * width_p) / 2,
        "capacitance": (capacitance_nmos + capacitance_pmos) / 2,
        "vgs_n": n["vgs"],
        "vsg_p": p["vgs"],
    }


def inductor_conductance(inductance, series_resistance, omega):
    """Parallel loss 1/(w Q L) of the inductor."""
    return series_resistance / (omega * inductance) ** 2


def tank_capacitance(inductance, omega):
    """Differential capacitance that resonates the inductor."""
    return 1 / (omega ** 2 * inductance)


def frequency_curve(tank, quad_capacitance, fixed_capacitance):
    """Varactor capacitance that puts the tank on frequency."""
    return tank - quad_capacitance - fixed_capacitance


def loop_gain(g_active, g_output, g_inductor, g_load, varactor, q_varactor, omega):
    """Start-up loop gain of the quad against the loaded tank."""
    return g_active / (g_inductor + omega * varactor / q_varactor + g_output + g_load)


def startup_boundary(g_active, g_output, g_inductor, g_load, q_varactor, omega, gain):
    """Largest varactor capacitance that still reaches this loop gain."""
    return q_varactor / omega * (g_active / gain - g_inductor - g_output - g_load)


def boundary_width(widths, boundary):
    """Smallest width at which the start-up boundary reaches zero varactor."""
    above = np.nonzero(np.asarray(boundary) >= 0)[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError("start-up boundary does not cross zero inside the width grid")
    index = above[0]
    low, high = boundary[index - 1], boundary[index]
    return widths[index - 1] + (widths[index] - widths[index - 1]) * (-low) / (high - low)


def choose_point(widths, gains, room, varactor, target):
    """Narrowest width that reaches the target gain with the varactor fitting."""
    gains = np.asarray(gains)
    fits = np.asarray(room) >= varactor
    if not fits.any():
        raise ValueError("the varactor fits on the frequency curve at no width")
    reaching = np.nonzero(fits & (gains >= target))[0]

    # Fall back to the best gain that fits; the caller judges it
    index = reaching[0] if len(reaching) else int(np.argmax(np.where(fits, gains, -np.inf)))
    return index, room[index] - varactor


def large_signal(vtune, capacitance, amplitude):
    """First-harmonic capacitance under a sinusoidal swing of the tank node."""
    # Weight sin^2 over the cycle: the fundamental of the charge in quadrature
    angles = np.linspace(0, 2 * np.pi, 128, endpoint=False)
    weights = 2 * np.sin(angles) ** 2
    shifted = vtune[:, None] - amplitude * np.cos(angles)[None, :]
    inside = (shifted >= vtune[0]) & (shifted <= vtune[-1])
    mean = np.mean(np.interp(shifted, vtune, capacitance) * weights, axis=1)
    return np.where(inside.all(axis=1), mean, np.nan)


def varactor_deck(corner, vcm):
    """One pfet per tuning voltage, S=D=B on the tank node, AC at the oscillation."""
    lines = kit_header(corner)
    vectors = []
    for index, vtune in enumerate(VTUNE_GRID):
        lines.append(f"VG{index} g{index} 0 {vtune}")
        lines.append(f"VN{index} n{index} 0 dc {vcm:.4f} ac 1")
        lines.append(instance(f"V{index}", f"n{index} g{index} n{index} n{index}", PFET,
                              SWEEP_WIDTH, VARACTOR_LENGTH, SWEEP_FINGERS))
        vectors.append(f"i(VN{index})")
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              f"ac lin 1 {FREQUENCY} {FREQUENCY}",
              "wrdata DATA_FILE " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", (1, 1 + 2 * len(VTUNE_GRID))


def varactor_table(data):
    """Capacitance and conductance per um^2 against vtune."""
    area = SWEEP_WIDTH * VARACTOR_LENGTH
    currents = data[0, 1::2] + 1j * data[0, 2::2]
    admittance = -currents  # ngspice counts source current into the + node
    capacitance = admittance.imag / OMEGA / area
    return {"vtune": VTUNE_GRID.copy(),
            "small": capacitance,
            "large": large_signal(VTUNE_GRID, capacitance, SWING),
            "conductance": admittance.real / area}


def varactor_summary(table):
    """C per um^2, Q and tuning at the three tuning voltages."""
    vtune = table["vtune"]
    points = [VTUNE_LOW, VTUNE_MID, VTUNE_HIGH]
    summary = {kind: np.interp(points, vtune, table[kind]) for kind in ("small", "large")}
    conductance = np.interp(points, vtune, table["conductance"])
    summary["q"] = OMEGA * summary["small"] / conductance

    # Express the worst loss over tuning as a Q at mid capacitance
    span = (vtune >= VTUNE_LOW - 1e-9) & (vtune <= VTUNE_HIGH + 1e-9)
    summary["q_worst"] = OMEGA * summary["small"][1] / table["conductance"][span].max()
    return summary


def final_varactor_deck(corner, vtune):
    """One landed varactor unit per well voltage, AC on the well at the oscillation."""
    lines = kit_header(corner)
    lines.append(f"VG g 0 {vtune}")
    vectors = []
    for index, well in enumerate(WELL_GRID):
        lines.append(f"VW{index} w{index} 0 dc {well} ac 1")
        lines.append(instance(f"U{index}", f"0 g 0 w{index}", PFET, FINAL_VARACTOR["width"],
                              FINAL_VARACTOR["length"], FINAL_VARACTOR["fingers"]))
        vectors.append(f"i(VW{index})")
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              f"ac lin 1 {FREQUENCY} {FREQUENCY}",
              "wrdata DATA_FILE " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", (1, 1 + 2 * len(WELL_GRID))


def final_varactor(data, vcm, amplitude):
    """Differential C (small and large signal) and conductance of the landed varactor."""
    admittance = -(data[0, 1::2] + 1j * data[0, 2::2])
    capacitance = admittance.imag / OMEGA
    large = large_signal(WELL_GRID, capacitance, amplitude)
    # Two sides in series, each with its units in parallel
    scale = FINAL_VARACTOR_UNITS / 2
    return {"small": float(np.interp(vcm, WELL_GRID, capacitance)) * scale,
            "large": float(np.interp(vcm, WELL_GRID, large)) * scale,
            "conductance": float(np.interp(vcm, WELL_GRID, admittance.real)) * scale}


def calibrate(quads, inductor, varactor, bench, osc_frequency):
    """Loss and capacitance terms that reproduce the benches at the landed design.

    quads and varactor hold each corner's model values at the landed widths, inductor the
    model's parallel loss. Returns the fixed capacitance, the large-signal factor of the
    quad capacitance, and per corner a gm scale and the loss the model leaves out."""
    small = tank_capacitance(INDUCTANCE, 2 * math.pi * bench["tt"]["f0"])
    large = tank_capacitance(INDUCTANCE, 2 * math.pi * osc_frequency)
    quad_tt = float(quads["tt"]["capacitance"])
    fixed = small - quad_tt - varactor["tt"]["small"]

    # Put the swing's extra capacitance that the varactor model does not explain on the quad
    excess = large - small - (varactor["tt"]["large"] - varactor["tt"]["small"])
    result = {"fixed": fixed, "quad_factor": 1 + excess / quad_tt,
              "small_total": small, "large_total": large, "gm_scale": {}, "g_rest": {}}
    for corner, values in bench.items():
        g_active = float(quads[corner]["g_active"])
        result["gm_scale"][corner] = (values["gm_n"] + values["gm_p"]) / 2 / g_active
        result["g_rest"][corner] = (values["loss"] - inductor[corner]
                                    - float(quads[corner]["g_output"])
                                    - varactor[corner]["conductance"])
    return result


def curve_offset(widths, curve, point):
    """Capacitance of a point above the frequency curve at its width."""
    width, capacitance = point
    if not widths[0] <= width <= widths[-1]:
        raise ValueError(f"Wn {width} um outside the width grid")
    return capacitance - float(np.interp(width, widths, curve))


def nfet_vgs(table, width_n):
    """Gate-source voltage of the nfet at its bias: the tank common mode."""
    return float(device_at(table, DEVICE_CURRENT / width_n)["vgs"])


def round_up(value, step):
    """Round up to a whole number of steps."""
    return step * math.ceil(value / step - 1e-9)


def even_fingers(width, finger):
    """Even finger count, fingers no wider than the given width."""
    count = math.ceil(width / finger - 1e-9)
    return count + count % 2


def plot(path, widths, boundaries, curves, points):
    """Write the locus figure."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 6), dpi=90)
    pico = 1e12
    styles = {"tt": "tab:green", "ss_hot": "tab:red"}
    for corner, boundary in boundaries.items():
        axes.plot(widths, boundary * pico, color=styles[corner],
                  label=f"start-up, loop gain {GAIN_REQUIRED:g} ({corner})")
    axes.fill_between(widths, 0, np.clip(boundaries["ss_hot"] * pico, 0, None),
                      color="tab:red", alpha=0.08, label="start-up region (ss_hot)")
    for label, curve, style in curves:
        axes.plot(widths, curve * pico, label=label, **style)
    for label, (width, capacitance), marker in points:
        axes.plot([width], [capacitance * pico], marker, label=label)
        axes.annotate(label, (width, capacitance * pico), textcoords="offset points",
                      xytext=(8, 8), fontsize=9)
    axes.set_xlim(widths[0], widths[-1])
    axes.set_ylim(0, 3.5)
    axes.set_xlabel("Wn (um)")
    axes.set_ylabel("Cv, differential (pF)")
    axes.set_title("ermlc Cv-Wn locus (generated by ermlc/locus.py)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def sweep_devices(workdir):
    """Per-um tables of both quad devices at both corners."""
    tables = {}
    for corner in CORNERS:
        for kind, model, polarity, bias in (("nfet", NFET, 1, NFET_VDS), ("pfet", PFET, -1, PFET_VSD)):
            deck, shape = mos_deck(corner, model, polarity, SWEEP_WIDTH, QUAD_LENGTH,
                                   SWEEP_FINGERS, bias, 1.8)
            data = run_ngspice(deck, f"{kind}_{corner}", workdir, shape)
            tables[kind, corner] = mos_table(data, SWEEP_WIDTH)
    return tables


def width_grid(tables):
    """Quad widths that every device table covers; the pfet a fixed multiple of the nfet."""
    widths = np.arange(8.0, 400.001, 0.5)
    for corner in CORNERS:
        widths = widths[inside(tables["nfet", corner], DEVICE_CURRENT / widths)]

    # Size the pfet as a fixed multiple of the nfet; ss_hot keeps the geometry
    widths_p = WIDTH_RATIO * widths
    valid = np.ones_like(widths, dtype=bool)
    for corner in CORNERS:
        valid &= inside(tables["pfet", corner], DEVICE_CURRENT / widths_p)
    if not valid.any():
        raise ValueError("the pfet table covers no width")
    return widths[valid], widths_p[valid]


def landed_locus(workdir, tables, widths):
    """Frequency curve and start-up boundaries calibrated on the landed design, and its point."""
    inductor = {corner: inductor_conductance(
        INDUCTANCE, SERIES_RESISTANCE_27C * (1 + INDUCTOR_TC1 * (CORNERS[corner]["temp"] - 27)),
        OMEGA) for corner in CORNERS}
    final = {corner: quad(tables["nfet", corner], tables["pfet", corner],
                          FINAL_WIDTH_N, WIDTH_RATIO * FINAL_WIDTH_N, DEVICE_CURRENT)
             for corner in CORNERS}

    # Sweep the landed varactor unit around each corner's tank common mode
    varactor = {}
    for corner in CORNERS:
        vcm = nfet_vgs(tables["nfet", corner], FINAL_WIDTH_N)
        deck, shape = final_varactor_deck(corner, VTUNE_MID)
        data = run_ngspice(deck, f"landed_varactor_{corner}", workdir, shape)
        varactor[corner] = final_varactor(data, vcm, OSC_AMPLITUDE_TT / 2)
        varactor[corner]["vcm"] = vcm
    calibration = calibrate(final, inductor, varactor, LOOPGAIN, OSC_FREQUENCY_TT)

    # Evaluate the calibrated terms over the width grid
    quads = {corner: quad(tables["nfet", corner], tables["pfet", corner], widths,
                          WIDTH_RATIO * widths, DEVICE_CURRENT) for corner in CORNERS}
    curve = (tank_capacitance(INDUCTANCE, OMEGA)
             - calibration["quad_factor"] * quads["tt"]["capacitance"] - calibration["fixed"])
    q_varactor = {corner: OMEGA * varactor[corner]["small"] / varactor[corner]["conductance"]
                  for corner in CORNERS}
    active = {corner: calibration["gm_scale"][corner] * quads[corner]["g_active"]
              for corner in CORNERS}
    boundaries = {corner: startup_boundary(active[corner], quads[corner]["g_output"],
                                           inductor[corner], calibration["g_rest"][corner],
                                           q_varactor[corner], OMEGA, GAIN_REQUIRED)
                  for corner in CORNERS}

    def gain(corner, width, capacitance):
        return float(np.interp(width, widths, loop_gain(
            active[corner], quads[corner]["g_output"], inductor[corner],
            calibration["g_rest"][corner], capacitance, q_varactor[corner], OMEGA)))

    return {"curve": curve, "boundaries": boundaries, "calibration": calibration,
            "varactor": varactor, "q_varactor": q_varactor, "inductor": inductor,
            "final": final, "gain": gain, "point": (FINAL_WIDTH_N, varactor["tt"]["large"])}


def size_varactor(workdir, vcm):
    """Sweep the varactor at each corner's common mode and size it for tuning."""
    summaries = {}
    for corner in CORNERS:
        deck, shape = varactor_deck(corner, vcm[corner])
        table = varactor_table(run_ngspice(deck, f"varactor_{corner}", workdir, shape))
        summaries[corner] = varactor_summary(table)

    # Size on the least tuning per area, small and large signal, both corners
    tuning_needed = TUNING_FRACTION * tank_capacitance(INDUCTANCE, OMEGA)
    span = min((summary[kind][2] - summary[kind][0]) / 2
               for summary in summaries.values() for kind in ("small", "large"))
    fingers = even_fingers(tuning_needed / span / VARACTOR_LENGTH, VARACTOR_FINGER)
    width = fingers * VARACTOR_FINGER
    return width, fingers, summaries


def size_tail(workdir, vsd):
    """Tail pfet for the tail current at the target overdrive."""
    deck, shape = mos_deck("tt", PFET, -1, SWEEP_WIDTH, TAIL_LENGTH, SWEEP_FINGERS, vsd, 1.6)
    reference = mos_table(run_ngspice(deck, "tail_reference", workdir, shape), SWEEP_WIDTH)
    overdrive = reference["vgs"] - reference["vth"]
    if np.any(np.diff(overdrive) <= 0):
        raise ValueError("tail table: overdrive is not increasing")
    density = np.exp(np.interp(TAIL_OVERDRIVE, overdrive, np.log(reference["density"])))

    # Build the tail from mirror-ratio copies of the reference transistor
    # (the kit bins on total width and ends at 1010 um, so one instance cannot hold it)
    unit = round_up(TAIL_CURRENT / density / MIRROR_RATIO, 0.5)
    unit_fingers = even_fingers(unit, QUAD_FINGER)
    width = unit * MIRROR_RATIO
    fingers = unit_fingers * MIRROR_RATIO
    deck, shape = mos_deck("tt", PFET, -1, unit, TAIL_LENGTH, unit_fingers, vsd, 1.6,
                           MIRROR_RATIO)
    final = mos_table(run_ngspice(deck, "tail", workdir, shape), width)
    at_bias = device_at(final, TAIL_CURRENT / width)
    return {"width": width, "fingers": fingers, "unit": unit, "unit_fingers": unit_fingers,
            "vsg": float(at_bias["vgs"]), "overdrive": float(at_bias["vgs"] - at_bias["vth"]),
            "cgg": float(at_bias["cgg"]) * width}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cv-Wn design locus of the ermlc VCO")
    parser.add_argument("--out", type=Path, default=Path("doc/locus.png"))
    parser.add_argument("--work", type=Path, default=Path("build/locus"))
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    workdir = arguments.work.resolve()

    # Sweep the quad devices
    print("sweeping quad devices", flush=True)
    tables = sweep_devices(workdir)

    widths, widths_p = width_grid(tables)

    # Evaluate the quad, the hot inductor and the room left for the varactor
    tank = tank_capacitance(INDUCTANCE, OMEGA)
    quads = {corner: quad(tables["nfet", corner], tables["pfet", corner], widths, widths_p,
                          DEVICE_CURRENT) for corner in CORNERS}
    inductor = {corner: inductor_conductance(
        INDUCTANCE, SERIES_RESISTANCE_27C * (1 + INDUCTOR_TC1 * (CORNERS[corner]["temp"] - 27)),
        OMEGA) for corner in CORNERS}
    room = frequency_curve(tank, quads["tt"]["capacitance"], BANK_CAPACITANCE + BUFFER_CAPACITANCE)

    # Iterate the tank common mode between the design point and the varactor
    vcm = {corner: 0.6 for corner in CORNERS}
    for iteration in range(1, 6):
        print(f"varactor pass {iteration}: Vcm " +
              ", ".join(f"{corner} {value:.3f} V" for corner, value in vcm.items()), flush=True)
        varactor_width, varactor_fingers, summaries = size_varactor(workdir, vcm)
        varactor_area = varactor_width * VARACTOR_LENGTH
        c_varactor = varactor_area * summaries["tt"]["large"][1] / 2
        q_varactor = {corner: summaries[corner]["q_worst"] for corner in CORNERS}
        gains = {corner: loop_gain(quads[corner]["g_active"], quads[corner]["g_output"],
                                   inductor[corner], LOAD_CONDUCTANCE, c_varactor,
                                   q_varactor[corner], OMEGA) for corner in CORNERS}
        index, c_mim = choose_point(widths, gains["ss_hot"], room, c_varactor, GAIN_TARGET)
        updated = {corner: nfet_vgs(tables["nfet", corner], widths[index]) for corner in CORNERS}
        settled = all(abs(updated[corner] - vcm[corner]) < 0.005 for corner in CORNERS)
        vcm = updated
        if settled:
            break
    else:
        raise RuntimeError("tank common mode did not settle")

    # Size the tail for the headroom left above the quad
    width_n = widths[index]
    width_p = round_up(widths_p[index], 0.5)
    tail_vsd = {corner: CORNERS[corner]["vdd"] - quads[corner]["vgs_n"][index]
                - quads[corner]["vsg_p"][index] for corner in CORNERS}
    print(f"sizing tail at VSD {tail_vsd['tt']:.3f} V", flush=True)
    tail = size_tail(workdir, tail_vsd["tt"])

    # Find the start-up boundaries
    boundaries = {corner: startup_boundary(quads[corner]["g_active"], quads[corner]["g_output"],
                                           inductor[corner], LOAD_CONDUCTANCE, q_varactor[corner],
                                           OMEGA, GAIN_REQUIRED) for corner in CORNERS}

    # Report the devices at the design point
    print("\ndevice table at the design point (per device, 2 mA)")
    print(f"{'device':6} {'corner':7} {'W um':>7} {'uA/um':>7} {'VGS V':>6} {'gm mS':>7} "
          f"{'gds mS':>7} {'Cgs fF':>7} {'Cgd fF':>7} {'Cdb fF':>7}")
    for kind, width in (("nfet", width_n), ("pfet", width_p)):
        for corner in CORNERS:
            value = device_at(tables[kind, corner], DEVICE_CURRENT / width)
            print(f"{kind:6} {corner:7} {width:7.1f} {DEVICE_CURRENT / width * 1e6:7.1f} "
                  f"{float(value['vgs']):6.3f} {float(value['gm']) * width * 1e3:7.2f} "
                  f"{float(value['gds']) * width * 1e3:7.3f} {float(value['cgs']) * width * 1e15:7.1f} "
                  f"{float(value['cgd']) * width * 1e15:7.1f} {float(value['cdb']) * width * 1e15:7.1f}")

    # Report the varactor
    print(f"\nvaractor pfet, S=D=B at Vcm, per um^2 at {FREQUENCY / 1e9:g} GHz")
    for corner, summary in summaries.items():
        for position, vtune in enumerate((VTUNE_LOW, VTUNE_MID, VTUNE_HIGH)):
            print(f"{corner:7} Vcm {vcm[corner]:.3f} V vtune {vtune:4.2f} V: "
                  f"C {summary['small'][position] * 1e15:.2f} fF/um^2 small-signal, "
                  f"{summary['large'][position] * 1e15:.2f} fF/um^2 large-signal, "
                  f"Q {summary['q'][position]:.0f}")
        tuning = varactor_area * (summary["large"][2] - summary["large"][0]) / 2
        print(f"{corner:7} tuning C(1.5)-C(0.2) differential {tuning * 1e12:.3f} pF large-signal, "
              f"worst-loss Q {summary['q_worst']:.0f}")

    # Report the sizes
    print(f"\nWn = {width_n:.1f} um nf = {even_fingers(width_n, QUAD_FINGER)}")
    print(f"Wp = {width_p:.1f} um nf = {even_fingers(width_p, QUAD_FINGER)}")
    print(f"k = {width_p / width_n:.2f}")
    equal_gm = width_for_gm(tables["pfet", "tt"], DEVICE_CURRENT,
                            width_n * device_at(tables["nfet", "tt"], DEVICE_CURRENT / width_n)["gm"])
    print(f"equal gm would need Wp = {float(equal_gm):.0f} um (not used)")
    print(f"Cv_diff = {c_varactor * 1e12:.3f} pF at vtune {VTUNE_MID} V, large-signal, tt")
    print(f"varactor W = {varactor_width:.0f} um L = {VARACTOR_LENGTH} um nf = {varactor_fingers}")
    print(f"tail W = {tail['width']:.1f} um L = {TAIL_LENGTH} um nf = {tail['fingers']} "
          f"VSG = {tail['vsg']:.3f} V |Vov| = {tail['overdrive']:.3f} V "
          f"Cgg = {tail['cgg'] * 1e15:.0f} fF")
    print(f"Mref W = {tail['unit']:.1f} um L = {TAIL_LENGTH} um nf = {tail['unit_fingers']} "
          f"for {REFERENCE_CURRENT * 1e6:.0f} uA")
    print(f"C_fixed_mim = {c_mim * 1e12:.3f} pF")
    print(f"C_quad_diff = {quads['tt']['capacitance'][index] * 1e12:.3f} pF")
    for corner in CORNERS:
        print(f"tail VSD {corner} = {tail_vsd[corner]:.3f} V")
    for corner in CORNERS:
        print(f"start-up without varactor {corner}: Wn >= "
              f"{boundary_width(widths, boundaries[corner]):.1f} um")
    for corner in CORNERS:
        print(f"loop gain {corner} = {gains[corner][index]:.2f}")
    if gains["ss_hot"][index] < GAIN_TARGET:
        print(f"loop gain target {GAIN_TARGET:g} at ss_hot out of reach: point at the best gain that fits")

    # Calibrate on the landed design
    print(f"\ncalibrating on the landed design, Wn {FINAL_WIDTH_N:g} um", flush=True)
    landed = landed_locus(workdir, tables, widths)
    report_landed(landed, widths, (width_n, c_varactor))

    # Plot the locus
    fixed = BANK_CAPACITANCE + BUFFER_CAPACITANCE + c_mim
    first_curve = frequency_curve(tank, quads["tt"]["capacitance"], fixed)
    curves = [("frequency, 2.44 GHz (tt, calibrated)", landed["curve"],
               {"color": "tab:blue"}),
              ("frequency, first-cut terms (tt)", first_curve,
               {"color": "tab:gray", "linestyle": "--"})]
    points = [(f"first cut, Wn {width_n:g} um", (width_n, c_varactor), "ks"),
              (f"final, Wn {FINAL_WIDTH_N:g} um", landed["point"], "ko")]
    plot(arguments.out, widths, landed["boundaries"], curves, points)
    print(f"wrote {arguments.out} in {time.monotonic() - start:.1f} s")

    # Judge the first cut on its own terms, and the final point on the calibrated locus
    worst = gains["ss_hot"][index]
    if worst < GAIN_REQUIRED:
        print(f"no design point: the best fitting point reaches loop gain {worst:.2f} "
              f"< {GAIN_REQUIRED:g} at ss_hot", file=sys.stderr)
        return 1
    problems = landed_problems(landed, widths)
    for problem in problems:
        print(f"final point: {problem}", file=sys.stderr)
    return 1 if problems else 0


def report_landed(landed, widths, first_cut):
    """Print the calibration and both points on the calibrated locus."""
    calibration = landed["calibration"]
    print(f"C_total small-signal = {calibration['small_total'] * 1e12:.3f} pF "
          f"(loopgain f0 {LOOPGAIN['tt']['f0'] / 1e9:.4f} GHz, tt)")
    print(f"C_total large-signal = {calibration['large_total'] * 1e12:.3f} pF "
          f"(osc {OSC_FREQUENCY_TT / 1e9:.5f} GHz, tt)")
    print(f"C_fixed = {calibration['fixed'] * 1e12:.3f} pF (bank, fixed MIM, buffer, wires)")
    print(f"quad large-signal factor = {calibration['quad_factor']:.3f}")
    for corner in CORNERS:
        varactor = landed["varactor"][corner]
        final = landed["final"][corner]
        print(f"{corner:7} Vcm {varactor['vcm']:.3f} V: varactor {varactor['small'] * 1e12:.3f} pF "
              f"small-signal, {varactor['large'] * 1e12:.3f} pF large-signal, "
              f"Q {landed['q_varactor'][corner]:.0f}; quad {float(final['capacitance']) * 1e12:.3f} pF, "
              f"Gm model {float(final['g_active']) * 1e3:.2f} mS, "
              f"gm scale {calibration['gm_scale'][corner]:.3f}, "
              f"inductor {landed['inductor'][corner] * 1e3:.2f} mS, "
              f"other loss {calibration['g_rest'][corner] * 1e3:.2f} mS")
    for label, point in (("first cut", first_cut), ("final", landed["point"])):
        offset = curve_offset(widths, landed["curve"], point)
        gains = ", ".join(f"{corner} {landed['gain'](corner, *point):.2f}" for corner in CORNERS)
        print(f"{label}: Wn {point[0]:g} um, Cv {point[1] * 1e12:.3f} pF, "
              f"{offset * 1e12:+.3f} pF from the curve, loop gain {gains}")


def landed_problems(landed, widths):
    """Ways in which the final point misses the calibrated locus."""
    point = landed["point"]
    problems = []
    offset = curve_offset(widths, landed["curve"], point)
    if abs(offset) > CURVE_TOLERANCE:
        problems.append(f"{offset * 1e12:+.3f} pF from the frequency curve "
                        f"(tolerance {CURVE_TOLERANCE * 1e12:g} pF)")
    limit = float(np.interp(point[0], widths, landed["boundaries"]["ss_hot"]))
    if point[1] > limit:
        problems.append(f"outside the start-up region at ss_hot ({limit * 1e12:.3f} pF)")
    return problems


if __name__ == "__main__":
    sys.exit(main())
