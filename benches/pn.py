#!/usr/bin/env python3
"""ermlc phase noise at 3 MHz from 2.44 GHz"""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from ermlc import freq, netlist, phasenoise, spice  # noqa: E402
from ermlc.spice import RunError as BenchError  # noqa: E402

TARGET = 2.44e9
OFFSET = 3e6
TOLERANCE = 4e6
MAX_TRANSIENTS = 4
MAX_STEP = 0.3
VTUNE_RANGE = (0.2, 1.5)
VTUNE_GRID = np.round(np.arange(0.2, 1.5001, 0.1), 2)
CODES = range(8)
AC_SWEEP = (1.6e9, 3.6e9, 801)
SWING_START = 0.25
CYCLES = 20
FLATNESS = 0.02
KELVIN = 273.15

# tail current step for df/dItail: about 2 % of the 6.2 mA tail, either way
TAIL_STEP = 120e-6
TAIL_STOP = "30n"
TAIL_NODE = "xvco.xcore.vtop"
SUPPLY_RESISTANCE = 0.1  # Rsup in the harness
# devices whose noise reaches the quad through the tail current; the buffer's bias leg
# (every device of ermlc_bias with a channel end on vbn) draws its own supply current beside
# the quad, and is found by connectivity because the extracted bias's devices are renumbered
TAIL_DEVICES = r"\.xvco\.x(core|bias)\."
BIAS_CELL = "ermlc_bias"
LEG_PORT = "vbn"
TAIL_DENSITY_RANGE = (1e-23, 1e-17)
SUPPLY_SHARE_MIN = 0.98
STEP_SHARE_RANGE = (0.3, 1.05)

# noise sources that must show up, each with a density above zero
REQUIRED_SOURCES = {
    "inductor loss": r"onoise_r\.xvco\.xind\.rs[pn]$",
    "bank poly resistors": r"onoise_r\.xvco\.xbank\.[\w.]+\.rbody$",
    "buffer poly resistors": r"onoise_r\.xvco\.xbuf\.[\w.]+\.rbody$",
    "bias poly resistor": r"onoise_r\.xvco\.xbias\.[\w.]+\.rbody$",
}

# contributor groups for the report, first match wins
GROUPS = [
    ("inductor", r"\.xind\."),
    ("core, other", r"\.xcore\."),
    ("bank", r"\.xbank\."),
    ("buffer", r"\.xbuf\."),
    ("bias", r"\.xbias\."),
    ("bench sources", r""),
]


def circuit(env):
    """Deck head: models, cells, top and the bench harness."""
    return [
        f"* ermlc pn at {env['corner']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'blocks' / 'ermlc.spice'}",
        f".include {ROOT / 'benches' / 'harness.spice'}",
        "",
    ]


def control(lines):
    head = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    return head + lines + [".endc", ".end"]


def read_scalars(path, names):
    """{name: value} from 'name = value' lines that ngspice printed."""
    values = {}
    for line in Path(path).read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            try:
                values[parts[0].strip()] = float(parts[1])
            except ValueError:
                pass
    missing = [n for n in names if n not in values or not math.isfinite(values[n])]
    if missing:
        raise BenchError(f"{path}: no value for {', '.join(missing)}")
    return values


def resonance(path):
    """Frequency where imag(1/zd) rises through zero; None if outside the sweep."""
    data = freq.read_wrdata(path)
    f, y = data["frequency"], data["yi"]
    rising = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if rising.size > 1:
        raise BenchError(f"{path}: {rising.size} resonances in the sweep")
    if rising.size == 0:
        return None
    k = rising[0]
    return float(f[k] - y[k] * (f[k + 1] - f[k]) / (y[k + 1] - y[k]))


def ac_scan(env):
    """Small-signal resonance of every code over the vtune grid, and the tank's Vcm."""
    vdd = env["vdd"]
    lines = circuit(env)
    lines += ["* differential probe across the tank", "Iac xvco.tn xvco.tp dc 0 ac 1", ""]
    body = ["* bias point and Vcm at code 0"]
    body += spice.setting_lines(env["vdd"], 0, VTUNE_GRID[0])
    body += ["op",
             "let vcm = (v(xvco.tp) + v(xvco.tn)) / 2",
             "print vcm > ac_op.txt",
             "destroy all"]
    for code in CODES:
        body.append(f"* code {code}")
        for k in range(3):
            body.append(f"alter vb{k} dc={vdd * ((code >> k) & 1):.4f}")
        for index, vtune in enumerate(VTUNE_GRID):
            body += [f"alter vt dc={vtune:.4f}",
                     f"ac lin {AC_SWEEP[2]} {AC_SWEEP[0]:.4e} {AC_SWEEP[1]:.4e}",
                     "let yi = imag(1 / (v(xvco.tp) - v(xvco.tn)))",
                     f"wrdata ac_{code}_{index}.txt yi",
                     "destroy all"]
    spice.run(env, "ac", lines + control(body))
    vcm = read_scalars(env["dir"] / "ac_op.txt", ["vcm"])["vcm"]
    table = {}
    for code in CODES:
        f = [resonance(env["dir"] / f"ac_{code}_{i}.txt") for i in range(len(VTUNE_GRID))]
        table[code] = np.array([np.nan if x is None else x for x in f])
        shown = " ".join("  -  " if x is None else f"{x / 1e9:.3f}" for x in f)
        print(f"ac code {code}: {shown} GHz", flush=True)
    return table, vcm


def ac_at(f_ac, vtune):
    known = np.isfinite(f_ac)
    if not VTUNE_GRID[known][0] <= vtune <= VTUNE_GRID[known][-1]:
        raise BenchError(f"vtune {vtune:.3f} V outside the AC scan's resonances")
    return float(np.interp(vtune, VTUNE_GRID[known], f_ac[known]))


def solve_vtune(f_ac, ratio):
    """Every vtune where ratio(v) * f_ac(v) falls through TARGET."""
    known = np.isfinite(f_ac)
    v, f = VTUNE_GRID[known], f_ac[known]
    if v.size < 2:
        return []
    fine = np.linspace(v[0], v[-1], 2001)
    predicted = np.interp(fine, v, f) * ratio(fine) - TARGET
    cross = np.nonzero((predicted[:-1] >= 0) & (predicted[1:] < 0))[0]
    return [float(fine[k] + (fine[k + 1] - fine[k]) * predicted[k] / (predicted[k] - predicted[k + 1]))
            for k in cross]


def constant(ratio):
    return lambda v: np.full(np.shape(v), ratio)


def choose_code(table, ratio):
    """Code whose vtune for 2.44 GHz (AC resonance times ratio) lies nearest mid range."""
    mid = sum(VTUNE_RANGE) / 2
    best = None
    for code in CODES:
        for vtune in solve_vtune(table[code], constant(ratio)):
            if best is None or abs(vtune - mid) < abs(best[1] - mid):
                best = (code, vtune)
    if best is None:
        raise BenchError("no bank code reaches 2.44 GHz within vtune 0.2 to 1.5 V")
    return best


def secant(points):
    """Next vtune from the last two transients of one code."""
    (v1, f1), (v2, f2) = points[-2], points[-1]
    if abs(v2 - v1) < 1e-4:
        raise BenchError(f"two transients at vtune {v2:.4f} V")
    slope = (f2 - f1) / (v2 - v1)
    if not slope < 0:
        raise BenchError(f"frequency does not fall from vtune {v1:.4f} to {v2:.4f} V")
    step = float(np.clip((TARGET - f2) / slope, -MAX_STEP, MAX_STEP))
    return float(np.clip(v2 + step, *VTUNE_RANGE))


def transient(env, index, code, vtune, vcm):
    """Oscillation from a differential .ic near the amplitude; (t, vtank, f)."""
    lines = circuit(env)
    lines += ["* start near the amplitude",
              f".ic v(xvco.tp)={vcm + SWING_START:.4f} v(xvco.tn)={vcm - SWING_START:.4f}",
              ".save v(xvco.tp) v(xvco.tn)", ""]
    body = spice.setting_lines(env["vdd"], code, vtune) + ["tran 2p 20n 0 4p",
            "let vtank = v(xvco.tp) - v(xvco.tn)",
            f"wrdata tran_{index}.txt vtank"]
    spice.run(env, f"tran_{index}", lines + control(body))
    data = freq.read_wrdata(env["dir"] / f"tran_{index}.txt")
    t, v = data["time"], data["vtank"]
    # breakpoints can repeat a time point: keep the last value
    keep = np.append(np.diff(t) > 0, True)
    t, v = t[keep], v[keep]
    return t, v, freq.frequency(t, v, CYCLES)


def noise(env, code, vtune, f0):
    """.noise at bias across the tank around f0, with the inductor's values."""
    lines = circuit(env)
    lines += ["* differential probe across the tank", "Iac xvco.tn xvco.tp dc 0 ac 1", "",
              "* KLU gives wrong .noise results: keep Sparse", ".option sparse", ""]
    # A summary count of 1 makes ngspice keep every device's noise as a vector.
    body = spice.setting_lines(env["vdd"], code, vtune) + ["op",
            "print @l.xvco.xind.lp[inductance] @l.xvco.xind.ln[inductance] > ind.txt",
            "print @r.xvco.xind.rsp[resistance] @r.xvco.xind.rsn[resistance] >> ind.txt",
            "print @r.xvco.xind.rsp[tc1] @r.xvco.xind.rsn[tc1] >> ind.txt",
            f"noise v(xvco.tp,xvco.tn) iac lin 3 {f0 - 1e6:.6e} {f0 + 1e6:.6e} 1",
            "setplot noise1",
            "wrdata noise.txt all"]
    text, tnom = spice.run(env, "noise", lines + control(body))
    if "Using SPARSE" not in text:
        raise BenchError("noise.sp did not run on the Sparse solver")
    names = ["@l.xvco.xind.lp[inductance]", "@l.xvco.xind.ln[inductance]",
             "@r.xvco.xind.rsp[resistance]", "@r.xvco.xind.rsn[resistance]",
             "@r.xvco.xind.rsp[tc1]", "@r.xvco.xind.rsn[tc1]"]
    values = read_scalars(env["dir"] / "ind.txt", names)
    inductance = values[names[0]] + values[names[1]]
    series = sum(values[names[2 + k]] * (1 + values[names[4 + k]] * (env["temp"] - tnom))
                 for k in range(2))
    return env["dir"] / "noise.txt", inductance, series


def tail_run(env, sign, code, vtune, vcm):
    """Oscillation with the quad's current moved by sign * TAIL_STEP; (f, mean supply current)."""
    name = f"tail_{'plus' if sign > 0 else 'minus'}"
    data_path = env["dir"] / f"{name}.txt"
    data_path.unlink(missing_ok=True)
    lines = circuit(env)
    lines += ["* extra current from vdd into the tail node, through the quad",
              f"Istep vdd {TAIL_NODE} dc {sign * TAIL_STEP:.6e}",
              "",
              "* start near the amplitude",
              f".ic v(xvco.tp)={vcm + SWING_START:.4f} v(xvco.tn)={vcm - SWING_START:.4f}",
              ".save v(xvco.tp) v(xvco.tn) i(vsup)", ""]
    body = spice.setting_lines(env["vdd"], code, vtune) + [f"tran 2p {TAIL_STOP} 0 4p",
            "let vtank = v(xvco.tp) - v(xvco.tn)",
            "let isup = -i(vsup)",
            f"wrdata {name}.txt vtank isup"]
    spice.run(env, name, lines + control(body))
    data = freq.read_wrdata(data_path)
    t, v, current = data["time"], data["vtank"], data["isup"]
    keep = np.append(np.diff(t) > 0, True)
    t, v, current = t[keep], v[keep], current[keep]
    f = freq.frequency(t, v, CYCLES)
    freq.steady_amplitude(t, v, CYCLES, flatness=FLATNESS, min_amplitude=0.1)
    supply = phasenoise.cycle_mean(t, v, current, CYCLES)
    print(f"{name}: {sign * TAIL_STEP * 1e6:+.0f} uA into the tail node, {f / 1e9:.5f} GHz, "
          f"supply {supply * 1e3:.4f} mA", flush=True)
    return f, supply


def tail_noise(env, code, vtune):
    """Supply current noise at the offset from .noise across Rsup, and two checks of the path."""
    for name in ("tail_noise.txt", "tail_op.txt", "tail_share.txt"):
        (env["dir"] / name).unlink(missing_ok=True)
    lines = circuit(env)
    lines += ["* test currents: into the tail node, and drawn from vdd",
              f"Itail vdd {TAIL_NODE} dc 0 ac 1",
              "Idraw vdd 0 dc 0 ac 0", "",
              "* KLU gives wrong .noise results: keep Sparse", ".option sparse", ""]
    body = spice.setting_lines(env["vdd"], code, vtune) + ["op",
            f"print v(vdd) v({TAIL_NODE}) > tail_op.txt",
            f"noise v(vdd,vsup) itail lin 3 {OFFSET - 1e6:.6e} {OFFSET + 1e6:.6e} 1",
            "setplot noise1",
            "wrdata tail_noise.txt all",
            "alter @itail[acmag]=0",
            "alter @idraw[acmag]=1",
            f"ac lin 1 {OFFSET:.6e} {OFFSET:.6e}",
            f"let share = mag(v(vsup) - v(vdd)) / {SUPPLY_RESISTANCE}",
            "print share > tail_share.txt"]
    text, _ = spice.run(env, "tail_noise", lines + control(body))
    if "Using SPARSE" not in text:
        raise BenchError("tail_noise.sp did not run on the Sparse solver")
    op = read_scalars(env["dir"] / "tail_op.txt", ["v(vdd)", f"v({TAIL_NODE})"])
    share = read_scalars(env["dir"] / "tail_share.txt", ["share"])["share"]
    return env["dir"] / "tail_noise.txt", op["v(vdd)"] - op[f"v({TAIL_NODE})"], share


def check_sources(densities):
    for label, pattern in REQUIRED_SOURCES.items():
        hits = [d for name, d in densities.items() if re.search(pattern, name)]
        if not hits or min(hits) <= 0:
            raise BenchError(f"no noise from the {label} in the .noise output")


# core devices by their role, since the extracted core's devices are renumbered
ROLE_GROUPS = {"quad_n1": "quad nfet", "quad_n2": "quad nfet", "quad_p1": "quad pfet",
               "quad_p2": "quad pfet", "tail": "tail and mirror", "mirror": "tail and mirror",
               "varactor": "varactors"}


def core_groups(env):
    """{core device path: group}, found by connectivity in the netlist ngspice reads."""
    _, _, roles = spice.find_core(env, "pn", circuit(env))
    return {device.name.lower(): ROLE_GROUPS[role]
            for role, devices in roles.items() for device in devices}


def leg_pattern(env):
    """Pattern of the noise names of the buffer's bias leg: the devices of the one ermlc_bias
    with a channel end on its vbn port."""
    deck = env["dir"] / "pn_leg_circuit.sp"
    deck.write_text("\n".join(circuit(env) + [".end"]) + "\n")
    parsed = netlist.read(str(deck), title=True)
    paths = netlist.instances(parsed, BIAS_CELL)
    if len(paths) != 1:
        raise BenchError(f"{len(paths)} instances of {BIAS_CELL}, one expected")
    cell, nets = netlist.instance_nets(parsed, paths[0])
    vbn = nets[parsed.subckts[cell].ports.index(LEG_PORT)]
    leg = [device for device in netlist.flatten(parsed, cell, paths[0], nets)
           if vbn in (device.d, device.s)]
    if not leg:
        raise BenchError(f"no device of {BIAS_CELL} has a channel end on {LEG_PORT}")
    print(f"buffer bias leg: {' '.join(device.name for device in leg)}")
    return exclusion(device.name for device in leg)


def exclusion(names):
    """Pattern of the noise names of the devices at the given instance paths."""
    return "|".join(re.escape(f".{name.lower()}.") for name in names)


def group_of(name, core):
    for path, label in core.items():
        if f".{path}." in name:
            return label
    for label, pattern in GROUPS:
        if re.search(pattern, name):
            return label
    return GROUPS[-1][0]


def main():
    env = spice.environment()
    temp_k = env["temp"] + KELVIN

    # pick the code on the small-signal resonance
    table, vcm = ac_scan(env)
    print(f"tank vcm at bias: {vcm:.3f} V")
    code, vtune = choose_code(table, 1.0)
    print(f"first guess: code {code}, vtune {vtune:.3f} V", flush=True)

    # correct vtune on the oscillation frequency: AC shape first, then secant
    runs = {}
    for index in range(1, MAX_TRANSIENTS + 1):
        t, v, f = transient(env, index, code, vtune, vcm)
        ratio = f / ac_at(table[code], vtune)
        runs.setdefault(code, []).append((vtune, f))
        print(f"transient {index}: code {code}, vtune {vtune:.4f} V, {f / 1e9:.5f} GHz "
              f"({(f - TARGET) / 1e6:+.1f} MHz, {ratio:.4f} of the AC resonance)", flush=True)
        if abs(f - TARGET) <= TOLERANCE:
            break
        if index == 1:
            code, vtune = choose_code(table, ratio)
        elif len(runs.get(code, [])) >= 2:
            vtune = secant(runs[code])
        else:
            found = solve_vtune(table[code], constant(ratio))
            if not found:
                raise BenchError(f"code {code}: no vtune in range for 2.44 GHz")
            vtune = min(found, key=lambda x: abs(x - vtune))
    else:
        raise BenchError(f"not within {TOLERANCE / 1e6:.0f} MHz of 2.44 GHz "
                         f"after {MAX_TRANSIENTS} transients")
    freq.steady_amplitude(t, v, CYCLES, flatness=FLATNESS, min_amplitude=0.1)

    # device noise at bias, referred across the tank
    # The white noise of every device at f0 is counted. Left out: flicker up-converted through
    # the ISF's DC part and the varactors' AM-to-PM, the tail's noise near 2 f0 folded by the
    # switching pair, the cyclostationary modulation of the device noise (the quad at bias,
    # weighted by the whole ISF, over-reads the switching pair), and noise on vtune, which the
    # loop filter sets.
    noise_path, inductance, series = noise(env, code, vtune, f)
    est = phasenoise.estimate(noise_path, t, v, f, inductance, f_offset=OFFSET)
    densities = est["densities"]
    check_sources(densities)

    # the inductor's loss seen across the tank: 4kT Rs / |Rs + jwL|^2
    w0 = 2 * math.pi * f
    inductor = sum(d for name, d in densities.items() if re.search(REQUIRED_SOURCES["inductor loss"], name))
    expected = 4 * phasenoise.BOLTZMANN * temp_k * series / (series ** 2 + (w0 * inductance) ** 2)
    if abs(inductor / expected - 1) > 0.02:
        raise BenchError(f"inductor noise {inductor:.4g} A^2/Hz across the tank, "
                         f"{expected:.4g} expected: the referral is wrong")

    # tail current noise at the offset turned into FM
    # Kit and S_i are both taken on the supply current, which is the quad's current. A step
    # injected at the tail node partly returns through the tail's own output conductance, so
    # the injected value would over-read Kit. The .noise is at bias, and at ss_cold the tail
    # is in triode there (about 2.5 mA against 6 mA oscillating).
    f_plus, i_plus = tail_run(env, +1, code, vtune, vcm)
    f_minus, i_minus = tail_run(env, -1, code, vtune, vcm)
    step_share = (i_plus - i_minus) / (2 * TAIL_STEP)
    if not STEP_SHARE_RANGE[0] <= step_share <= STEP_SHARE_RANGE[1]:
        raise BenchError(f"the tail step moved the supply current by {step_share:.3f} of itself")
    kit = phasenoise.tail_gain(f_plus, f_minus, i_plus, i_minus)
    tail_path, tail_vsd, supply_share = tail_noise(env, code, vtune)
    if supply_share < SUPPLY_SHARE_MIN:
        raise BenchError(f"only {supply_share:.4f} of a current drawn from vdd at "
                         f"{OFFSET / 1e6:g} MHz passes Rsup")
    tail_densities, tail_flicker = phasenoise.read_supply_noise(
        tail_path, OFFSET, SUPPLY_RESISTANCE, TAIL_DEVICES, leg_pattern(env))
    tail_density = sum(tail_densities.values())
    if not TAIL_DENSITY_RANGE[0] <= tail_density <= TAIL_DENSITY_RANGE[1]:
        raise BenchError(f"tail current noise {tail_density:.3e} A^2/Hz is outside "
                         f"{TAIL_DENSITY_RANGE[0]:g} to {TAIL_DENSITY_RANGE[1]:g}")
    if not tail_flicker > 0:
        raise BenchError("no flicker noise in the tail current")
    if not any(re.search(REQUIRED_SOURCES["bias poly resistor"], name) and density > 0
               for name, density in tail_densities.items()):
        raise BenchError("no noise from the bias poly resistor in the tail current")
    tail_dbc = phasenoise.tail_fm_dbc(kit, tail_density, OFFSET)
    total_dbc = phasenoise.power_sum_dbc(est["l_dbc"], tail_dbc)

    # Leeson with the inductor's Q and the fundamental's power in its parallel loss
    q_ind = w0 * inductance / series
    r_parallel = series * (1 + q_ind ** 2)
    p_signal = est["v_fund"] ** 2 / (2 * r_parallel)
    factor = est["density"] / inductor
    leeson = {f_value: phasenoise.leeson_dbc(f, OFFSET, q_ind, p_signal, f_value, temp_k)
              for f_value in (1.0, 2.0, factor)}

    # report
    print(f"code = {code}")
    print(f"vtune_v = {vtune:.4f}")
    print(f"f0_ghz = {f / 1e9:.5f}")
    print(f"vpk_mv = {est['v_peak'] * 1e3:.1f}")
    print(f"v1_mv = {est['v_fund'] * 1e3:.1f}")
    print(f"ctank_pf = {est['c_tank'] * 1e12:.4f}")
    print(f"gamma_rms2 = {est['gamma_rms2']:.4f}")
    print(f"density_a2hz = {est['density']:.4e}")
    print(f"q_inductor = {q_ind:.3f}")
    print(f"noise_factor = {factor:.3f}")
    print(f"leeson_f1_dbc = {leeson[1.0]:.2f}")
    print(f"leeson_f2_dbc = {leeson[2.0]:.2f}")
    print(f"leeson_noise_factor_dbc = {leeson[factor]:.2f}")
    groups = {}
    core = core_groups(env)
    for name, density in densities.items():
        label = group_of(name, core)
        groups[label] = groups.get(label, 0.0) + density
    for label, density in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"noise share {100 * density / est['density']:5.1f}%  {label}")
    for name, density in est["top"]:
        print(f"top device {100 * density / est['density']:5.1f}%  {name}")
    print(f"tail_vsd_v = {tail_vsd:.3f}")
    print(f"f_tail_plus_ghz = {f_plus / 1e9:.6f}")
    print(f"f_tail_minus_ghz = {f_minus / 1e9:.6f}")
    print(f"tail_step_share = {step_share:.3f}")
    print(f"supply_share = {supply_share:.4f}")
    print(f"kit_hz_per_a = {kit:.4e}")
    print(f"si_tail_a2hz = {tail_density:.4e}")
    print(f"si_flicker_share = {tail_flicker / tail_density:.3f}")
    for name, density in sorted(tail_densities.items(), key=lambda item: -item[1])[:4]:
        print(f"tail noise share {100 * density / tail_density:5.1f}%  {name}")
    print(f"l3m_tank_dbc = {est['l_dbc']:.2f}")
    print(f"l3m_tail_dbc = {tail_dbc:.2f}")
    print(f"l3m_dbc = {total_dbc:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"pn: {error}", file=sys.stderr)
        sys.exit(1)
