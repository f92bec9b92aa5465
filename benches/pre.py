#!/usr/bin/env python3
"""ermlc prescaler"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ermlc import clock, netlist, spice, stress  # noqa: E402
from ermlc.spice import RunError as BenchError  # noqa: E402

# code, tuning voltage and pre_en of each run, in the order of clock.PRE_RUNS
RUNS = [(0, 0.2, True), (0, 1.5, True), (7, 0.2, True), (7, 1.5, True), (0, 0.2, False)]
# With "top", only the first run: the top of the tuning range, where the first stage has the
# least time, for the mismatch samples
TOP_RUNS = 1
TRAN = "tran 2p 40n 0 4p"
# pre_en rises after the operating point, so the prescaler starts from its held state
ENABLE_DELAY = "1n"
ENABLE_EDGE = "100p"


def metered_top(env):
    """A copy of the top in the run folder with an ammeter in the prescaler's supply."""
    source = ROOT / "blocks" / "ermlc.spice"
    lines = []
    for line in clock.metered_top(source.read_text()).splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {ROOT / 'blocks' / words[1]}"
        lines.append(line)
    path = env["dir"] / "metered_top.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def circuit_lines(env, top):
    return [f"* ermlc prescaler at {env['corner']}", f".include {env['header']}",
            f".include {env['netlist']}", f".include {top}",
            f".include {ROOT / 'benches' / 'harness.spice'}", "",
            "* start near the amplitude and the oscillating common mode",
            ".ic v(xvco.tp)=1.02 v(xvco.tn)=0.02", ""]


def run_lines(env, index, code, vtune, enabled, nodes):
    vdd = env["vdd"]
    if enabled:
        enable = (f"alter @vpe[pulse] = [ 0 {vdd:.4f} {ENABLE_DELAY} {ENABLE_EDGE} "
                  f"{ENABLE_EDGE} 1 2 ]")
    else:
        enable = "alter @vpe[pulse] = [ 0 0 0 1n 1n 1 2 ]"
    meter = f"i(v.xvco.{clock.METER.lower()})"
    return [*spice.setting_lines(vdd, code, vtune), enable, TRAN,
            "let vtank = v(xvco.tp) - v(xvco.tn)", "let supply = v(vdd)",
            "let clock = v(ckp)", "let divided = v(fdiv)", "let isup = -i(vsup)",
            f"let ipre = {meter}",
            f"wrdata pre_{index}.txt vtank supply clock divided isup ipre",
            "wrdata pre_nodes_{}.txt {}".format(index, " ".join(f"v({node})" for node in nodes)),
            "destroy all"]


def main(argv):
    if argv not in ([], ["top"]):
        raise BenchError("usage: pre.py [top]")
    count = TOP_RUNS if argv else len(RUNS)
    env = spice.environment()
    top = metered_top(env)
    head = circuit_lines(env, top)

    # find the prescaler's devices and the nodes their voltages need
    circuit = env["dir"] / "pre_circuit.sp"
    circuit.write_text("\n".join(head + [".end"]) + "\n")
    devices = clock.prescaler_devices(str(circuit))
    nodes = stress.needed_nodes(devices)
    print(f"prescaler: {len(devices)} devices, {len(nodes)} nodes saved", flush=True)

    saves = ["v(xvco.tp)", "v(xvco.tn)", "v(vdd)", "v(ckp)", "v(fdiv)", "i(vsup)",
             f"i(v.xvco.{clock.METER.lower()})"] + [f"v({node})" for node in nodes]
    body = [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, (code, vtune, enabled) in enumerate(RUNS[:count], start=1):
        control += run_lines(env, index, code, vtune, enabled, nodes)
    control += [".endc", ".end"]

    outputs = [f"pre_{index}.txt" for index in range(1, count + 1)]
    outputs += [f"pre_nodes_{index}.txt" for index in range(1, count + 1)]
    spice.run(env, "pre", head + body + [""] + control, outputs, analyses=count)
    clock.pre(str(env["dir"]), runs=clock.PRE_RUNS[:count])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, clock.ClockError, netlist.NetlistError, OSError, ValueError) as exc:
        print(f"pre: {exc}", file=sys.stderr)
        sys.exit(1)
