#!/usr/bin/env python3
"""ermlc Verilog-A model against the transistors"""

import math
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from ermlc import afc, fit, freq, netlist, spice, spur  # noqa: E402
from ermlc.spice import RunError as BenchError  # noqa: E402

F_DRIVE = 2.44e9
CYCLES = 20
STOP = "26n"
# The model's envelope and common mode recover from the start over about 15 ns; it is cheap,
# so it runs longer than the transistors and both are read over their last 20 cycles.
MODEL_STOP = "40n"
SOURCE_OHMS = 5.0
SOURCE_FILTER_HENRY = 2e-9
SHUNT_CODE = 4
SOURCE_AMPLITUDES = (0.7, 0.9, 1.1, 1.3, 1.5)
PUSH_SUPPLIES = (1.71, 1.89)
TEMP_STEP = 10.0
CODES = range(8)
VTUNES = (0.2, 0.85, 1.5)
CV_RANGE = (-1.1, 1.8)
CV_STEP = 0.05

# spur point and ripple: mid-range tuning, as for pushing
SPUR_POINT = (4, 0.85)
RIPPLE_VOLTS = 0.01
RIPPLE_HZ = 10e6
# The model is read after 150 ns, as the transistors are. Its vtune settles over the first
# 50 ns or so, and a read from 40 ns took that drift for deviation: 1.47 MHz/V at ss_hot
# against 1.22 to 1.27 in each later ripple period (model_spur of `signoff sim
# signoff/ermlc.toml model --corner ss_hot`, read period by period).
SPUR_SETTLE = 150e-9
SPUR_PERIODS = 4
RIPPLE_TOLERANCE = 0.2

# the tail's sensitivities to its VSG, from steps of iref, and the ripple that reaches the
# VSG at the ripple frequency, from the driven circuit with the ripple on its supply
TAIL_STEP = 0.05
GATE_SETTLE = 30e-9
GATE_PERIODS = 1

CALIBRATION_STEPS = 2
IREF = 160e-6  # the harness's reference current

# pushing and the tail's coefficients refitted on the oscillating circuit at SPUR_POINT, from
# static steps of the supply and of iref, each run long enough for the step to settle
STATIC_SUPPLY_STEP = 0.02
ISAT_STEP = 0.02
STATIC_STOP = "60n"
STATIC_ROUNDS = 3

# closed loop of the band selection, vtune held mid-range
LOOP_VTUNE = 0.85
# A trial's count can miss its prediction by the window's phase (under one count) and by the
# loop's coarser time step, so only a larger miss voids the expected code.
COUNT_TOLERANCE = 1.5

# ngspice runs at once in one corner's bench, each on one thread: the runs after the fit are
# independent, and the bench is the longest of the configuration
JOBS = 4

TRAN = "tran 2p {stop} 0 4p"
START = ".ic v(xvco.tp)=1.1 v(xvco.tn)=0.1"


def head(env, title, top):
    return [f"* {title} at {env['corner']}", f".include {env['header']}",
            f".include {env['netlist']}", f".include {top}",
            f".include {ROOT / 'benches' / 'harness.spice'}", ""]


def compiled_model(config):
    """The compiled model that the configuration gives ngspice in [spice] osdi. signoff loads
    it into its own decks; a command bench is handed no such setting, so it reads it here."""
    with open(config, "rb") as handle:
        paths = tomllib.load(handle).get("spice", {}).get("osdi", [])
    if len(paths) != 1:
        raise BenchError(f"{config}: [spice] osdi lists {len(paths)} models, one expected")
    path = ROOT / paths[0]
    if not path.is_file():
        raise BenchError(f"no compiled model {path}: run make model")
    return path


def control(lines, osdi=None):
    first = [".control"] + ([f"pre_osdi {osdi}"] if osdi else [])
    return first + ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"] + lines \
        + [".endc", ".end"]


def top_copy(env, name, edit, head=()):
    """A copy of the top in the run folder as NAME.spice, its includes made absolute and each
    instance line's words passed through edit, which returns the words to keep or None."""
    source = ROOT / "blocks" / "ermlc.spice"
    lines = list(head)
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            words = edit(words)
            if words is None:
                continue
            line = " ".join(words)
        elif words and words[0].lower() == ".include":
            line = f".include {ROOT / 'blocks' / words[1]}"
        lines.append(line)
    path = env["dir"] / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return source, path


def active_top(env):
    """The top without its bank and inductor: core, bias, buffer and wire loads as wired."""
    dropped = []

    def drop(words):
        if words[-1] in ("ermlc_bank", "ermlc_ind"):
            dropped.append(words[-1])
            return None
        return words

    source, path = top_copy(env, "active_top", drop)
    if sorted(dropped) != ["ermlc_bank", "ermlc_ind"]:
        raise BenchError(f"{source}: expected one bank and one inductor, found {dropped}")
    return path


def drive_lines(env):
    """Differential sine at f0 into the tank nodes through the source impedance: 5 ohm and a
    series filter tuned to f0, so that the harmonics are not shorted by the source. The bank
    (at its centre code) and the inductor are across the port as blocks of their own, with
    ammeters, so that the driven circuit sees the tank's impedance at the harmonics as when it
    oscillates. The common mode is left to the circuit (1 Gohm to ground)."""
    filter_l = SOURCE_FILTER_HENRY
    filter_c = 1 / ((2 * math.pi * F_DRIVE) ** 2 * filter_l)
    bits = [env["vdd"] * ((SHUNT_CODE >> bit) & 1) for bit in range(3)]
    return [
        f".include {ROOT / 'blocks' / 'ermlc_ind.spice'}",
        ".param amp=1.0",
        f"Vdp sp cm sin(0 {{amp/2}} {F_DRIVE:g})",
        f"Vdn cm sn sin(0 {{amp/2}} {F_DRIVE:g})",
        "Rcm cm 0 1g",
        f"Rsp sp sp2 {SOURCE_OHMS:g}", f"Lsp sp2 sp3 {filter_l:g}",
        f"Csp sp3 xvco.tp {filter_c:g}",
        f"Rsn sn sn2 {SOURCE_OHMS:g}", f"Lsn sn2 sn3 {filter_l:g}",
        f"Csn sn3 xvco.tn {filter_c:g}",
        "Vmbp xvco.tp bp 0", "Vmbn xvco.tn bn 0",
        "Xshunt vdd 0 bp bn kb0 kb1 kb2 ermlc_bank",
        *(f"Vk{bit} kb{bit} 0 {level:g}" for bit, level in enumerate(bits)),
        "Vmlp xvco.tp lp 0", "Vmln xvco.tn ln 0",
        "Xshuntl lp ln ermlc_ind",
        ".save " + " ".join(DRIVE_PROBES),
    ]


DRIVE_PROBES = ["v(xvco.tp)", "v(xvco.tn)", "v(sp)", "v(sp2)", "v(sn)", "v(sn2)",
                "i(vmbp)", "i(vmbn)", "i(vmlp)", "i(vmln)"]


def read_drive(path, extra=(), shunt=True):
    """Tank voltage, the driven circuit's current and its mean common mode from a drive run.
    With the shunt blocks, the current is the port's less the bank's and the inductor's."""
    data = freq.read_wrdata(path)
    probes = DRIVE_PROBES if shunt else ["v(xvco.tp)", "v(xvco.tn)", "v(sp)", "v(sn)"]
    names = ["time", *probes, *extra]
    if list(data)[:len(names)] != names:
        raise BenchError(f"{path}: columns {list(data)}")
    t, vp, vn = data["time"], data["v(xvco.tp)"], data["v(xvco.tn)"]
    if shunt:
        port = ((data["v(sp)"] - data["v(sp2)"])
                - (data["v(sn)"] - data["v(sn2)"])) / (2 * SOURCE_OHMS)
        current = (port - (data["i(vmbp)"] - data["i(vmbn)"]) / 2
                   - (data["i(vmlp)"] - data["i(vmln)"]) / 2)
    else:
        current = ((data["v(sp)"] - vp) - (data["v(sn)"] - vn)) / (2 * SOURCE_OHMS)
    g, c, amplitude = fit.admittance(t, vp - vn, current, F_DRIVE, CYCLES)
    _, vcm = fit.harmonic(t, (vp + vn) / 2, F_DRIVE, CYCLES)
    ripple, _ = fit.harmonic(t, (vp + vn) / 2, F_DRIVE, CYCLES, order=2)
    square, _ = fit.harmonic(t, (vp - vn) ** 2, F_DRIVE, CYCLES, order=2)
    point = {"amplitude": amplitude, "g": g, "c": c, "vcm": vcm,
             "ripple": float((ripple / square).real)}
    return point, data


# characterisation runs

def inductor(env):
    deck = [f"* ermlc inductor at {env['corner']}", f".include {env['header']}",
            f".include {ROOT / 'blocks' / 'ermlc_ind.spice'}",
            "Xind a 0 ermlc_ind", "Iac 0 a dc 0 ac 1", ".save v(a)"]
    hot = env["temp"] + TEMP_STEP
    lines = []
    for name in ("corner", "step"):
        lines += [f"ac lin 1 {F_DRIVE:g} {F_DRIVE:g}", f"let r_{name} = real(v(a))",
                  f"let l_{name} = imag(v(a)) / (2 * pi * {F_DRIVE:g})",
                  f"echo inductor {name} $&r_{name} $&l_{name}", f"option temp={hot:g}"]
    text, _ = spice.run(env, "model_inductor", deck + control(lines[:-1]), analyses=2,
                        temperatures=[env["temp"], hot])
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "inductor":
            values[words[1]] = (float(words[2]), float(words[3]))
    if sorted(values) != ["corner", "step"]:
        raise BenchError("inductor: missing AC readings")
    (r, inductance), (r_hot, _) = values["corner"], values["step"]
    if not (r > 0 and inductance > 0):
        raise BenchError(f"inductor: R {r}, L {inductance}")
    return {"l_tank": inductance, "r_tank": r, "tc_tank": (r_hot / r - 1) / TEMP_STEP,
            "t_tank": env["temp"]}


def gate_nets(env, top):
    """Supply and tail-gate nets of the one core in the active circuit."""
    _, nets, _ = spice.find_core(env, "model_gate", head(env, "ermlc active circuit", top))
    return nets[netlist.CORE_PORTS.index("vdd")], nets[netlist.CORE_PORTS.index("tailg")]


def drive_active(env, top, supplies, amplitudes, name, irefs=None, gate=None):
    """The active circuit driven at each (supply, source amplitude, reference current). With
    gate, the supply and tail-gate nets, each point also holds the tail's mean VSG."""
    irefs = [IREF] * len(supplies) if irefs is None else irefs
    probes = ["v(outp)", "v(outn)", "i(vsup)", "v(vdd)", "v(iref)"]
    if gate:
        probes += [f"v({net})" for net in gate if f"v({net})" not in probes]
    lines, files = [], []
    for k, (supply, amplitude, current) in enumerate(zip(supplies, amplitudes, irefs)):
        amplitude = float(amplitude)
        path = f"{name}_{k}.txt"
        files.append(path)
        lines += [f"alterparam amp={amplitude:g}", "reset", f"alter vsup dc={supply:g}",
                  f"alter iref dc={current:g}", TRAN.format(stop=STOP),
                  f"wrdata {path} {' '.join(DRIVE_PROBES)} {' '.join(probes)}",
                  "destroy all"]
    deck = head(env, "ermlc active circuit under drive", top) + drive_lines(env) + [
        ".save " + " ".join(probes)]
    spice.run(env, name, deck + control(lines), files, analyses=len(files))
    points = []
    for path, amplitude in zip(files, amplitudes):
        point, data = read_drive(env["dir"] / path, probes)
        t = data["time"]
        out, _ = fit.harmonic(t, data["v(outp)"] - data["v(outn)"], F_DRIVE, CYCLES)
        _, out_dc = fit.harmonic(t, (data["v(outp)"] + data["v(outn)"]) / 2, F_DRIVE, CYCLES)
        _, supply_current = fit.harmonic(t, -data["i(vsup)"], F_DRIVE, CYCLES)
        _, reference = fit.harmonic(t, data["v(vdd)"] - data["v(iref)"], F_DRIVE, CYCLES)
        point.update(buf_gain=abs(out) / point["amplitude"], buf_dc=out_dc, isup=supply_current,
                     vref=reference, source=amplitude, file=path)
        if gate:
            supply_net, gate_net = (data[f"v({net})"] for net in gate)
            _, point["vsg"] = fit.harmonic(t, supply_net - gate_net, F_DRIVE, CYCLES)
        points.append(point)
        print(f"drive {path}: {point['amplitude']:.3f} V, G {point['g'] * 1e3:.3f} mS, "
              f"C {point['c'] * 1e12:.4f} pF, Vcm {point['vcm']:.4f} V"
              + (f", VSG {point['vsg']:.4f} V" if gate else ""))
    return points


def gate_ripple(env, top, amplitude, gate):
    """The tail's VSG against the supply at RIPPLE_HZ, complex: the active circuit under drive
    with RIPPLE_VOLTS at RIPPLE_HZ on the supply source, the VSG's tone taken against the
    supply's."""
    stop = GATE_SETTLE + GATE_PERIODS / RIPPLE_HZ
    probes = [f"v({net})" for net in gate]
    lines = [f"alterparam amp={amplitude:g}", "reset",
             f"alter @vsup[sin] = [ {env['vdd']:g} {RIPPLE_VOLTS:g} {RIPPLE_HZ:g} ]",
             TRAN.format(stop=f"{stop * 1e9:.1f}n"), f"wrdata model_gate.txt {' '.join(probes)}"]
    deck = head(env, "ermlc active circuit under drive and supply ripple", top) + \
        drive_lines(env) + [".save " + " ".join(probes)]
    spice.run(env, "model_gate", deck + control(lines), ["model_gate.txt"], analyses=1)
    data = freq.read_wrdata(env["dir"] / "model_gate.txt")
    t = data["time"]
    supply = fit.tone(t, data[probes[0]], RIPPLE_HZ, GATE_PERIODS)
    vsg = fit.tone(t, data[probes[0]] - data[probes[1]], RIPPLE_HZ, GATE_PERIODS)
    if abs(abs(supply) - RIPPLE_VOLTS) > RIPPLE_TOLERANCE * RIPPLE_VOLTS:
        raise BenchError(f"model_gate: {abs(supply) * 1e3:.2f} mV of ripple on the supply, "
                         f"{RIPPLE_VOLTS * 1e3:g} mV asked")
    response = vsg / supply
    print(f"tail VSG ripple: {abs(response):.4f} V/V at {np.degrees(np.angle(response)):.1f} "
          f"degrees against the supply at {RIPPLE_HZ / 1e6:g} MHz")
    return response


def varactor_cv(env, top, vcm):
    """C-V of the active circuit's tank against vtune with the tank held at vcm (1 H feeds)."""
    vtunes = np.round(np.arange(vcm + CV_RANGE[0], vcm + CV_RANGE[1] + 1e-9, CV_STEP), 4)
    deck = head(env, "ermlc varactor C-V", top) + [
        f"Vhold hold 0 {vcm:.4f}", "Lhp hold xvco.tp 1", "Lhn hold xvco.tn 1",
        "Iac xvco.tn xvco.tp dc 0 ac 1", ".save v(xvco.tp) v(xvco.tn)"]
    lines = []
    for vtune in vtunes:
        lines += [f"alter vt dc={vtune:g}", f"ac lin 1 {F_DRIVE:g} {F_DRIVE:g}",
                  "let y = 1 / (v(xvco.tp) - v(xvco.tn))",
                  f"let c = imag(y) / (2 * pi * {F_DRIVE:g})", "let g = real(y)",
                  "echo cv $&c $&g", "destroy all"]
    text, _ = spice.run(env, "model_cv", deck + control(lines), analyses=len(vtunes))
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("cv ")]
    if len(rows) != len(vtunes) or any(len(row) != 2 for row in rows):
        raise BenchError(f"C-V: {len(rows)} readings for {len(vtunes)} points")
    table = np.array(rows, dtype=float)
    return vtunes - vcm, table[:, 0], table[:, 1]


def bank(env, vcm, amplitude):
    """Capacitance and loss of ermlc_bank alone per code, driven as in the tank."""
    deck = [f"* ermlc bank at {env['corner']}", f".include {env['header']}",
            f".include {env['netlist']}", f"Vsup vdd 0 {env['vdd']:g}",
            *(f"Vb{b} b{b}s 0 0\nRb{b} b{b}s b{b} 1k" for b in range(3)),
            f"Vcm cm 0 {vcm:.4f}",
            f"Vdp sp cm sin(0 {amplitude / 2:.4f} {F_DRIVE:g})",
            f"Vdn cm sn sin(0 {amplitude / 2:.4f} {F_DRIVE:g})",
            f"Rsp sp xvco.tp {SOURCE_OHMS:g}", f"Rsn sn xvco.tn {SOURCE_OHMS:g}",
            "Xbank vdd 0 xvco.tp xvco.tn b0 b1 b2 ermlc_bank",
            ".save v(xvco.tp) v(xvco.tn) v(sp) v(sn)"]
    lines, files = [], []
    for code in CODES:
        files.append(f"bank_{code}.txt")
        lines += spice.setting_lines(env["vdd"], code, 0)[:3]
        lines += [TRAN.format(stop=STOP), f"wrdata {files[-1]} v(xvco.tp) v(xvco.tn) v(sp) v(sn)",
                  "destroy all"]
    spice.run(env, "model_bank", deck + control(lines), files, analyses=len(files))
    table = []
    for code, path in zip(CODES, files):
        point, _ = read_drive(env["dir"] / path, shunt=False)
        print(f"bank code {code}: C {point['c'] * 1e12:.4f} pF, G {point['g'] * 1e3:.3f} mS")
        table.append((point["c"], point["g"]))
    return table


# parameter set

def parameters(env, tank, points, cv, bank_table, pushed, stepped):
    points = sorted(points, key=lambda p: p["amplitude"])
    amplitudes = np.array([p["amplitude"] for p in points])
    working = fit.working_amplitude(
        amplitudes, [p["g"] for p in points],
        tank_conductance(tank) + bank_table[SPUR_POINT[0]][1])
    at = lambda key: float(np.interp(working, amplitudes, [p[key] for p in points]))  # noqa: E731
    print(f"working amplitude at code {SPUR_POINT[0]}: {working:.3f} V")

    vgb, capacitance, conductance = cv
    c_low, weights, centres, width = fit.fit_varactor(vgb, capacitance)
    var_r = fit.series_resistance(capacitance - c_low, conductance, F_DRIVE)
    print(f"varactor: {(capacitance.max() - capacitance.min()) * 1e12:.3f} pF of tuning, "
          f"{var_r:.2f} ohm in series a side")
    ripple = at("ripple")
    envelope = amplitudes ** 2 / 2
    vcm = [p["vcm"] for p in points]

    # the core's capacitance: what the varactors' describing function leaves of the measured C
    def core_rest(p):
        return p["c"] - fit.varactor_describing(VTUNES[1], p["vcm"], p["amplitude"], ripple,
                                                weights, centres, width)

    rest = [core_rest(p) for p in points]
    gm, isat, gloss = fit.fit_tanh(amplitudes, [p["g"] for p in points])

    # supply pushing, each side taken against the knots at its own amplitude
    low, high = pushed
    span = PUSH_SUPPLIES[1] - PUSH_SUPPLIES[0]

    def offset(p, values):
        return np.interp(p["amplitude"] ** 2 / 2, envelope, values)

    push_vcm = ((high["vcm"] - offset(high, vcm)) - (low["vcm"] - offset(low, vcm))) / span
    push_c = ((core_rest(high) - offset(high, rest)) - (core_rest(low) - offset(low, rest))) / span
    factors = [isat_factor(p["amplitude"], p["g"], gm, isat, gloss) for p in pushed]
    push_isat = (factors[1] - factors[0]) / span

    # the same per volt of the tail's VSG, from the iref steps
    low, high = stepped
    step = high["vsg"] - low["vsg"]
    if not step > 0:
        raise BenchError(f"the iref steps moved the tail's VSG by {step * 1e3:.3g} mV")
    tail_vcm = ((high["vcm"] - offset(high, vcm)) - (low["vcm"] - offset(low, vcm))) / step
    tail_c = ((core_rest(high) - offset(high, rest)) - (core_rest(low) - offset(low, rest))) / step
    factors = [isat_factor(p["amplitude"], p["g"], gm, isat, gloss) for p in stepped]
    tail_isat = (factors[1] - factors[0]) / step
    print(f"per volt of VSG: Vcm {tail_vcm:.4f} V, C {tail_c * 1e15:.2f} fF, "
          f"Isat {tail_isat:.3f}")

    card = {
        **tank,
        **{f"cbank{code}": c for code, (c, _) in enumerate(bank_table)},
        **{f"gbank{code}": g for code, (_, g) in enumerate(bank_table)},
        "var_r": var_r, "var_first": float(centres[0]),
        "var_step": float(centres[1] - centres[0]), "var_width": float(width),
        **{f"var_a{k}": 2 * float(w) for k, w in enumerate(weights)},
        **{f"env_m{k}": float(m) for k, m in enumerate(envelope)},
        **{f"core_c{k}": float(c) for k, c in enumerate(rest)},
        **{f"vcm{k}": float(v) for k, v in enumerate(vcm)},
        "gm": gm, "isat": isat, "gloss": gloss,
        "vcm_ripple": ripple,
        "vdd0": env["vdd"], "push_vcm": push_vcm, "push_c": push_c, "push_isat": push_isat,
        "tail_vcm": tail_vcm, "tail_c": tail_c, "tail_isat": tail_isat,
        "buf_gain": at("buf_gain"), "buf_dc": at("buf_dc"), "isup": at("isup"),
        "iref0": IREF, "vref0": at("vref"),
    }
    return card


def tank_conductance(tank):
    omega = 2 * math.pi * F_DRIVE
    return tank["r_tank"] / (tank["r_tank"] ** 2 + (omega * tank["l_tank"]) ** 2)


def isat_factor(amplitude, conductance, gm, isat, gloss):
    """Factor on isat that makes the fitted conductance read the measured one, by bisection."""
    low, high = 0.2, 5.0

    def error(factor):
        return gloss + fit.tanh_conductance(amplitude, gm, isat * factor)[0] - conductance

    if error(low) * error(high) > 0:
        raise BenchError(f"supply run at {amplitude:.3f} V: no isat factor in {low} to {high}")
    for _ in range(60):
        middle = (low + high) / 2
        if error(low) * error(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def write_card(env, card, name="ermlc_vco_fit.spice"):
    lines = ["* ermlc_vco parameters from the model bench", f"* corner {env['corner']}",
             ".model ermlc_vco_fit ermlc_vco"]
    lines += [f"+ {key}={value:.9g}" for key, value in card.items()]
    path = env["dir"] / name
    path.write_text("\n".join(lines) + "\n")
    print(f"parameter set written to {path.name}")
    return path


# frequency against tuning voltage

def point_name(code, vtune):
    return f"c{code}_v{round(vtune * 100):03d}"


def concurrently(calls):
    """Results of (function, args) calls run side by side, in the order given; the first
    exception raised by any of them is raised here."""
    with ThreadPoolExecutor(max_workers=max(1, len(calls))) as pool:
        futures = [pool.submit(function, *args) for function, args in calls]
        return [future.result() for future in futures]


def frequency_runs(env, deck, name, model, vtunes=VTUNES, jobs=JOBS):
    """{point_name: settled frequency} of every code at each tuning voltage, the codes split
    over jobs decks run side by side."""
    groups = [CODES[start::jobs] for start in range(min(jobs, len(CODES)))]
    found = {}
    for part in concurrently([(frequency_group, (env, deck, f"{name}{k}", name, model, codes,
                                                 vtunes))
                              for k, codes in enumerate(groups)]):
        found.update(part)
    return {point_name(code, vtune): found[point_name(code, vtune)]
            for code in CODES for vtune in vtunes}


def frequency_group(env, deck, deck_name, name, model, codes, vtunes):
    """{point_name: settled frequency} of the given codes, from one deck."""
    lines, files = [], {}
    for code in codes:
        for vtune in vtunes:
            point = point_name(code, vtune)
            files[point] = f"{name}_{point}.txt"
            lines += spice.setting_lines(env["vdd"], code, vtune)
            lines += [TRAN.format(stop=MODEL_STOP if model else STOP),
                      "let vtank = v(xvco.tp) - v(xvco.tn)",
                      f"wrdata {files[point]} vtank", "destroy all"]
    deck = deck + [START, ".save v(xvco.tp) v(xvco.tn)"]
    osdi = env["osdi"] if model else None
    spice.run(env, deck_name, deck + control(lines, osdi), list(files.values()),
              analyses=len(files))
    found = {}
    for point, path in files.items():
        data = freq.read_wrdata(env["dir"] / path)
        try:
            found[point] = freq.settled_frequency(data["time"], data["vtank"], CYCLES)
        except (KeyError, ValueError) as exc:
            raise BenchError(f"{path}: {exc}") from None
    return found


def model_deck(env, card_path, title):
    # Hold the model to reltol 1e-5: at the default 1e-3 the Newton iterations stop before
    # the varactor charge balances, and about 80 uA of DC leaks into vtune.
    return [f"* {title} at {env['corner']}", f".include {env['header']}",
            f".include {card_path}", f".include {ROOT / 'model' / 'ermlc_model.spice'}",
            f".include {ROOT / 'benches' / 'harness.spice'}", ".options reltol=1e-5", ""]


def drive_model(env, card, amplitudes, name):
    """The model with its bank and inductor opened, driven as the active circuit is."""
    opened = {**card, "l_tank": 1e-3, "r_tank": 0.0,
              **{f"{kind}{code}": 0.0 for kind in ("cbank", "gbank") for code in CODES}}
    card_path = write_card(env, opened, f"{name}_card.spice")
    lines, files = [], []
    for k, amplitude in enumerate(amplitudes):
        files.append(f"{name}_{k}.txt")
        lines += [f"alterparam amp={amplitude:g}", "reset", TRAN.format(stop=STOP),
                  f"wrdata {files[-1]} {' '.join(DRIVE_PROBES)}", "destroy all"]
    deck = model_deck(env, card_path, "ermlc model under drive") + [
        f".include {env['netlist']}"] + drive_lines(env)
    spice.run(env, name, deck + control(lines, env["osdi"]), files, analyses=len(files))
    return files


def calibrate(env, card, points):
    """Move the core's capacitance knots until the model, driven as the active circuit was and
    with the same bank and inductor blocks across it, reads the transistors' capacitance at
    each amplitude."""
    points = sorted(points, key=lambda p: p["amplitude"])
    sources = [p["source"] for p in points]
    for step in range(CALIBRATION_STEPS):
        files = drive_model(env, card, sources, f"calibrate{step}")
        errors = []
        for k, (path, point) in enumerate(zip(files, points)):
            model, _ = read_drive(env["dir"] / path)
            errors.append((point["c"] - model["c"], point["g"] - model["g"]))
            card[f"core_c{k}"] += errors[-1][0]
        print(f"calibration {step}: C error " + " ".join(f"{e * 1e15:+.2f}" for e, _ in errors)
              + " fF, G error " + " ".join(f"{e * 1e6:+.1f}" for _, e in errors) + " uS")
    return card


def held_bank_top(env):
    """The top with the bank on a supply of its own, held at vdd. The bank's plate bias
    follows the supply through RC corners of a few MHz and lags far behind its static part at
    the ripple frequency, so the static steps leave the bank out and the model's pushing holds
    the core's part alone."""
    found = []

    def hold(words):
        if words[-1] == "ermlc_bank":
            found.append(words[0])
            words = [words[0], "vbank_held", *words[2:]]
        return words

    source, path = top_copy(env, "held_bank_top", hold, head=[".global vbank_held"])
    if len(found) != 1:
        raise BenchError(f"{source}: expected one bank, found {len(found)}")
    return path


def static_points(env, deck, runs, name, osdi=None, gate=None):
    """(frequency, fundamental amplitude, mean VSG) of the oscillation settled at SPUR_POINT
    for each run's control lines, from one deck."""
    code, vtune = SPUR_POINT
    probes = [f"v({net})" for net in gate] if gate else []
    lines, files = [], []
    for k, run in enumerate(runs):
        files.append(f"{name}_{k}.txt")
        lines += [*run, *spice.setting_lines(env["vdd"], code, vtune),
                  TRAN.format(stop=STATIC_STOP), "let vtank = v(xvco.tp) - v(xvco.tn)",
                  f"wrdata {files[-1]} vtank {' '.join(probes)}", "destroy all"]
    deck = deck + [START, ".save v(xvco.tp) v(xvco.tn) " + " ".join(probes)]
    spice.run(env, name, deck + control(lines, osdi), files, analyses=len(files))
    points = []
    for path in files:
        data = freq.read_wrdata(env["dir"] / path)
        t, tank = data["time"], data["vtank"]
        try:
            frequency = freq.settled_frequency(t, tank, CYCLES)
        except (KeyError, ValueError) as exc:
            raise BenchError(f"{path}: {exc}") from None
        amplitude, _ = fit.harmonic(t, tank, frequency, CYCLES)
        vsg = None
        if gate:
            _, vsg = fit.harmonic(t, data[probes[0]] - data[probes[1]], frequency, CYCLES)
        points.append((frequency, abs(amplitude), vsg))
    return points


def with_vsg(card, step):
    """The card with the tail's VSG held at step from its bias, as the model's equations
    take it: on the core's capacitance, the common mode and Isat."""
    held = dict(card)
    for k in range(len(SOURCE_AMPLITUDES)):
        held[f"core_c{k}"] += card["tail_c"] * step
        held[f"vcm{k}"] += card["tail_vcm"] * step
    held["isat"] = card["isat"] * (1 + card["tail_isat"] * step)
    return held


def static_fit(env, card, ripple):
    """Refit push_isat and push_c, and tail_isat and tail_c, until the model's oscillation at
    SPUR_POINT moves in amplitude and frequency as the transistors' does for a static step of
    the supply and of the tail's VSG (from steps of iref). Then the high pass to the VSG, from
    its response to the supply ripple less the oscillating circuit's static slope.
    The driven circuit gives the coefficients at its middle amplitude, and the knots carry
    them to the working amplitude with slopes of the core's conductance and capacitance that
    differ from the oscillator's there. Left that way the model's frequency moved 30 % too
    little per volt of supply and 37 % too little per volt of VSG at tt (static round 0 of
    `signoff sim signoff/ermlc.toml model --corner tt`)."""
    low, high = (env["vdd"] * (1 + sign * STATIC_SUPPLY_STEP) for sign in (-1, 1))
    span = high - low
    top = held_bank_top(env)
    gate = gate_nets(env, top)
    deck = head(env, "ermlc transistors, static steps", top) + [
        f"Vbank vbank_held 0 {env['vdd']:g}"]
    steps = [[f"alter vsup dc={low:g}"], [f"alter vsup dc={high:g}"],
             [f"alter iref dc={IREF * (1 - TAIL_STEP):g}"],
             [f"alter iref dc={IREF * (1 + TAIL_STEP):g}"]]
    found = concurrently([(static_points, (env, deck, [run], f"static_fet{k}", None, gate))
                          for k, run in enumerate(steps)])
    (f0, a0, v0), (f1, a1, v1), (f2, a2, v2), (f3, a3, v3) = (points[0] for points in found)
    step = v3 - v2
    if not step > 0:
        raise BenchError(f"the iref steps moved the oscillating tail's VSG by {step * 1e3:.3g} mV")
    target = {"push": ((a1 - a0) / span, (f1 - f0) / span),
              "tail": ((a3 - a2) / step, (f3 - f2) / step)}
    print(f"transistors, static: per V of supply {target['push'][0]:.4f} V and "
          f"{target['push'][1] / 1e6:.3f} MHz, per V of VSG {target['tail'][0]:.3f} V and "
          f"{target['tail'][1] / 1e6:.1f} MHz ({step * 1e3:.2f} mV of VSG)")

    # the high pass to the VSG
    # The static slope must come from the oscillating circuit. The drive's 26 ns runs at 1.71
    # and 1.89 V read -7.0 mV of VSG per volt at ss_cold where the oscillator settles to +0.7
    # (`signoff sim signoff/ermlc.toml model --corner ss_cold`), which doubled the gain.
    static = (v1 - v0) / span
    gain, corner = fit.high_pass(ripple - static, RIPPLE_HZ)
    card["gate_ripple"], card["tau_gate"] = gain, 1 / (2 * math.pi * corner)
    print(f"tail VSG: static {static:.5f} V/V, high pass {gain:.4f} V/V above "
          f"{corner / 1e6:.3f} MHz")

    for rounds in range(STATIC_ROUNDS):
        varied = [card, with_vsg(card, -step / 2), with_vsg(card, step / 2),
                  {**card, "isat": card["isat"] * (1 + ISAT_STEP)}]
        runs = [[[]] + steps[:2], [[]], [[]], [[]]]
        decks = [model_deck(env, write_card(env, held, f"static{rounds}_{k}.spice"),
                            "ermlc model, static steps") for k, held in enumerate(varied)]
        found = concurrently([(static_points, (env, deck, run, f"static{rounds}_va{k}",
                                               env["osdi"]))
                              for k, (deck, run) in enumerate(zip(decks, runs))])
        (nominal, low_supply, high_supply), (low_vsg,), (high_vsg,), (isat,) = found
        model = {"push": ((high_supply[1] - low_supply[1]) / span,
                          (high_supply[0] - low_supply[0]) / span),
                 "tail": ((high_vsg[1] - low_vsg[1]) / step,
                          (high_vsg[0] - low_vsg[0]) / step)}
        print(f"static round {rounds}: model against transistors, supply "
              f"{model['push'][0] / target['push'][0] - 1:+.2%} in amplitude and "
              f"{model['push'][1] / target['push'][1] - 1:+.2%} in frequency, VSG "
              f"{model['tail'][0] / target['tail'][0] - 1:+.2%} and "
              f"{model['tail'][1] / target['tail'][1] - 1:+.2%}")

        # amplitude through Isat, then what is left of the frequency through the capacitance
        # The amplitude's change moves the frequency by the model's own slope along Isat, and
        # the capacitance by -f / (2 C) per farad, C from f and the inductor.
        slope = (isat[0] - nominal[0]) / (isat[1] - nominal[1])
        tank_c = 1 / ((2 * math.pi * nominal[0]) ** 2 * card["l_tank"])
        hz_per_farad = -nominal[0] / (2 * tank_c)
        for kind in ("push", "tail"):
            (amplitude, frequency), (want_a, want_f) = model[kind], target[kind]
            if not amplitude * want_a > 0:
                raise BenchError(f"{kind}: the model's amplitude moves {amplitude:.4g} V per "
                                 f"volt, the transistors' {want_a:.4g} V")
            card[f"{kind}_isat"] *= want_a / amplitude
            moved = frequency + slope * (want_a - amplitude)
            card[f"{kind}_c"] += (want_f - moved) / hz_per_farad
    print(f"static fit: push_isat {card['push_isat']:.4f}, push_c {card['push_c'] * 1e15:.2f} "
          f"fF, tail_isat {card['tail_isat']:.3f}, tail_c {card['tail_c'] * 1e15:.2f} fF")
    return card


def spur_run(env, card_path, ripple_hz=RIPPLE_HZ, periods=SPUR_PERIODS, name="model_spur"):
    """(deviation in Hz, spur in dBc) of the model at SPUR_POINT with RIPPLE_VOLTS of supply
    ripple at ripple_hz, read over the last periods of the ripple."""
    code, vtune = SPUR_POINT
    stop = SPUR_SETTLE + periods / ripple_hz + 2e-9
    lines = [f"alter @vsup[sin] = [ {env['vdd']:g} {RIPPLE_VOLTS:g} {ripple_hz:g} ]",
             *spice.setting_lines(env["vdd"], code, vtune),
             TRAN.format(stop=f"{stop * 1e9:.1f}n"), "let vtank = v(xvco.tp) - v(xvco.tn)",
             f"wrdata {name}.txt vtank v(vdd)"]
    deck = model_deck(env, card_path, "ermlc model under supply ripple") + [
        START, ".save v(xvco.tp) v(xvco.tn) v(vdd)"]
    spice.run(env, name, deck + control(lines, env["osdi"]), [f"{name}.txt"], analyses=1)
    data = freq.read_wrdata(env["dir"] / f"{name}.txt")
    t = data["time"]
    keep = t >= SPUR_SETTLE
    ripple, _ = fit.harmonic(t[keep], data["v(vdd)"][keep], ripple_hz, periods)
    if abs(abs(ripple) - RIPPLE_VOLTS) > RIPPLE_TOLERANCE * RIPPLE_VOLTS:
        raise BenchError(f"{name}: {abs(ripple) * 1e3:.2f} mV of ripple on vdd, "
                         f"{RIPPLE_VOLTS * 1e3:g} mV asked")
    carrier, deviation = spur.deviation(t, data["vtank"], ripple_hz, periods, start=SPUR_SETTLE)
    level = spur.sideband_dbc(deviation / ripple_hz)
    print(f"{env['corner']} spur: {abs(ripple) * 1e3:.2f} mV at {ripple_hz / 1e6:g} MHz on vdd, "
          f"carrier {carrier / 1e9:.5f} GHz, deviation {deviation / 1e3:.1f} kHz, "
          f"{level:.2f} dBc")
    return deviation, level


def closed_loop(env, card_path, model):
    """(code error, longest start-to-done time in s) of the logic around the model for two
    channels run side by side, each trial's count printed against the count that the
    model's frequency gives."""
    parameters = afc.logic_parameters()
    frequencies = {code: model[point_name(code, LOOP_VTUNE)] for code in CODES}
    channels = afc.choose_channels(frequencies, parameters)
    image = afc.compile_logic(env["dir"])
    loops = concurrently([(loop_run, (env, card_path, image, channel, parameters))
                          for channel in channels])
    outcomes, times = [], []
    for channel, (loop, seconds) in zip(channels, loops):
        trials, expected = afc.expected_trials(frequencies, channel, parameters)
        print(f"channel {channel} ({afc.channel_hz(channel) / 1e6:.0f} MHz): compare at "
              f"{afc.target_hz(channel, parameters) / 1e6:.0f} MHz, "
              f"{afc.distance_hz(frequencies, channel, parameters) / 1e6:.1f} MHz from the "
              f"nearest code, expected trials {' '.join(str(code) for code, _, _ in trials)}, "
              f"expected code {expected}")
        for number, (code, count) in enumerate(loop["trials"], start=1):
            predicted = afc.predicted_count(frequencies[code], parameters)
            print(f"  trial {number}: code {code}, count {count}, predicted {predicted:.2f} "
                  f"({count - predicted:+.2f})")
            if abs(count - predicted) > COUNT_TOLERANCE:
                raise BenchError(f"channel {channel}, trial {number}: count {count} against "
                                 f"{predicted:.2f} from the model's frequency at code {code}")
        print(f"  chosen code {loop['code']}, expected {expected}, start to done "
              f"{loop['cal_s'] * 1e6:.3f} us, simulated in {seconds:.0f} s", flush=True)
        outcomes.append((loop["code"], expected))
        times.append(loop["cal_s"])
    return afc.code_error(outcomes), max(times)


def loop_run(env, card_path, image, channel, parameters):
    """The closed loop's record for one channel and the seconds it took."""
    clock = time.monotonic()
    deck = afc.loop_deck(env["header"], card_path, image, channel, env["vdd"], IREF,
                         LOOP_VTUNE, env["corner"], START)
    name = afc.vcd_name(channel)
    spice.run(env, name.removesuffix(".vcd"), deck + afc.loop_control(env["osdi"], channel,
                                                                     parameters),
              [name], analyses=1)
    return afc.read_loop(env["dir"] / name), time.monotonic() - clock


def main():
    if len(sys.argv) != 2:
        raise BenchError("usage: model.py CONFIG")
    osdi = compiled_model(ROOT / sys.argv[1])
    env = spice.environment()
    env["osdi"] = osdi
    clock = time.monotonic()
    top = active_top(env)

    # characterise the blocks at this corner and view
    tank = inductor(env)
    print(f"inductor: {tank['l_tank'] * 1e9:.4f} nH, {tank['r_tank']:.3f} ohm, "
          f"tc {tank['tc_tank'] * 1e3:.3f}e-3/K")
    points = drive_active(env, top, [env["vdd"]] * len(SOURCE_AMPLITUDES), SOURCE_AMPLITUDES,
                          "drive")
    amplitudes = np.array([p["amplitude"] for p in points])
    middle = int(np.argmin(np.abs(amplitudes - np.median(amplitudes))))
    cv = varactor_cv(env, top, points[middle]["vcm"])
    bank_table = bank(env, points[middle]["vcm"], points[middle]["amplitude"])
    gate = gate_nets(env, top)
    supplies = [*PUSH_SUPPLIES, env["vdd"], env["vdd"]]
    irefs = [IREF, IREF, IREF * (1 - TAIL_STEP), IREF * (1 + TAIL_STEP)]
    stepped = drive_active(env, top, supplies, [SOURCE_AMPLITUDES[middle]] * 4, "push",
                           irefs, gate)
    pushed, stepped = stepped[:2], stepped[2:]
    ripple = gate_ripple(env, top, SOURCE_AMPLITUDES[middle], gate)
    card = parameters(env, tank, points, cv, bank_table, pushed, stepped)
    card = calibrate(env, card, points)
    card = static_fit(env, card, ripple)
    card_path = write_card(env, card)
    print(f"characterised in {time.monotonic() - clock:.0f} s")

    # run the transistors and the model over every code and three tuning voltages
    # with the supply-ripple run beside them
    top_deck = head(env, "ermlc transistors", ROOT / "blocks" / "ermlc.spice")
    transistors, model, (_, level) = concurrently([
        (frequency_runs, (env, top_deck, "fet", False)),
        (frequency_runs, (env, model_deck(env, card_path, "ermlc model"), "va", True)),
        (spur_run, (env, card_path))])
    for point, f_fet in transistors.items():
        print(f"{point}: transistors {f_fet / 1e9:.5f} GHz, "
              f"model {model[point] / 1e9:.5f} GHz, {(model[point] - f_fet) / f_fet * 100:+.3f} %")
    worst, where = fit.worst_error(transistors, model)
    print(f"largest error at {where}")
    code_error, cal_time = closed_loop(env, card_path, model)
    print(f"bench done in {time.monotonic() - clock:.0f} s")
    print(f"ftune_err_pct = {worst:.4f}")
    print(f"spur_dbc = {level:.2f}")
    print(f"afc_code_error = {code_error:d}")
    print(f"afc_cal_us = {cal_time * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, ValueError, OSError) as exc:
        print(f"model bench failed: {exc}")
        sys.exit(1)
