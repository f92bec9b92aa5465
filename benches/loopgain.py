#!/usr/bin/env python3
"""ermlc start-up loop gain and tail headroom"""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ermlc import netlist, post, spice  # noqa: E402
from ermlc.spice import RunError as BenchError  # noqa: E402

# code 4 across the tuning range, then the bank's ends at both tuning ends and mid range
POINTS = [(4, 0.85), (4, 0.2), (4, 1.5),
          (0, 0.2), (0, 0.85), (0, 1.5),
          (7, 0.2), (7, 0.85), (7, 1.5)]
BIAS_POINT = (4, 0.85)
AC_SWEEP = "ac lin 701 1.8g 3.2g"
PROBES_PER_LINE = 8


def point_name(code, vtune):
    return f"c{code}_v{round(vtune * 100):03d}"


def sum_lines(name, devices, parameter):
    """Control lines that add parameter over devices into the vector name."""
    lines = [f"let {name} = 0"]
    probes = [device.probe(parameter) for device in devices]
    for start in range(0, len(probes), PROBES_PER_LINE):
        lines.append(f"let {name} = {name} + " + " + ".join(probes[start:start + PROBES_PER_LINE]))
    return lines


def max_lines(name, devices, parameter):
    """Control lines that keep the largest magnitude of parameter over devices."""
    lines = [f"let {name} = 0"]
    for device in devices:
        lines += [f"let probe = abs({device.probe(parameter)})",
                  f"if probe > {name}",
                  f"  let {name} = probe",
                  "end"]
    return lines


def head(env):
    return [f"* ermlc loop gain at {env['corner']}",
            f".include {env['header']}",
            f".include {env['netlist']}",
            f".include {ROOT / 'blocks' / 'ermlc.spice'}",
            f".include {ROOT / 'benches' / 'harness.spice'}",
            "",
            "* 1 A differential test current across the tank",
            "Iac xvco.tn xvco.tp dc 0 ac 1",
            ""]


def body(env, roles, supply, vtop):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", ""]

    # tail at bias
    lines += ["* tail at the operating point, code 4 and 0.85 V"]
    lines += spice.setting_lines(env["vdd"], *BIAS_POINT)
    lines += ["op", f"let vsd = v({supply}) - v({vtop})"]
    lines += max_lines("vdsat", roles["tail"], "vdsat")
    lines += ["wrdata tail_op.txt vsd vdsat", "destroy all", ""]

    # admittance and quad gm at each point
    for index, (code, vtune) in enumerate(POINTS, start=1):
        lines += [f"* code {code}, vtune {vtune} V"]
        lines += spice.setting_lines(env["vdd"], code, vtune)
        lines += [AC_SWEEP,
                  "let y = 1 / (v(xvco.tp) - v(xvco.tn))",
                  "let yre = real(y)",
                  "let yim = imag(y)"]
        columns = []
        for role in ("quad_n1", "quad_p1", "quad_n2", "quad_p2"):
            vector = "gm" + role.removeprefix("quad_")
            lines += sum_lines(vector, roles[role], "gm")
            lines.append(f"let {vector}v = yre * 0 + {vector}")
            columns.append(f"{vector}v")
        lines += [f"wrdata loopgain_{index}.txt yre yim {' '.join(columns)}", "destroy all", ""]
    return lines + [".endc", ".end"]


def main():
    env = spice.environment()
    clock = time.monotonic()

    # find the core's devices in the netlist that ngspice will read
    deck_head = head(env)
    path, core_nets, roles = spice.find_core(env, "loopgain", deck_head)
    supply = core_nets[netlist.CORE_PORTS.index("vdd")]
    vtop = ".".join(path + ("vtop",))
    print(f"core {'.'.join(path)}: " + ", ".join(f"{role} {len(devices)}"
                                                    for role, devices in roles.items()), flush=True)

    # simulate the operating point and the nine AC points
    outputs = ["tail_op.txt"] + [f"loopgain_{k}.txt" for k in range(1, len(POINTS) + 1)]
    spice.run(env, "loopgain", deck_head + body(env, roles, supply, vtop), outputs,
              analyses=len(POINTS) + 1)
    print(f"simulated in {time.monotonic() - clock:.0f} s", flush=True)

    # print the tail's headroom at bias
    vsd, vdsat, headroom = post.tail_headroom_file(env["dir"] / "tail_op.txt")
    print(f"tail at bias: VSD {vsd:.4f} V, |Vdsat| {vdsat:.4f} V "
          f"(largest of {len(roles['tail'])} devices)")
    print(f"tail_vsd_v = {vsd:.4f}")
    print(f"tail_vdsat_v = {vdsat:.4f}")
    print(f"tail_headroom_mv = {headroom * 1e3:.1f}")

    # print the loop gain at each point
    for index, (code, vtune) in enumerate(POINTS, start=1):
        run = post.loopgain_run(env["dir"] / f"loopgain_{index}.txt")
        print(f"run {point_name(code, vtune)}: f0 {run['f0'] / 1e9:.4f} GHz, "
              f"gmn {run['gm_n'] * 1e3:.2f} mS, gmp {run['gm_p'] * 1e3:.2f} mS "
              f"(other sides {run['gm_n2'] * 1e3:.2f}, {run['gm_p2'] * 1e3:.2f}), "
              f"Re(Y) {run['g_net'] * 1e3:.2f} mS, loss {run['loss'] * 1e3:.2f} mS")
        print(f"gain = {run['gain']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, netlist.NetlistError, OSError, ValueError) as exc:
        print(f"loopgain: {exc}", file=sys.stderr)
        sys.exit(1)
