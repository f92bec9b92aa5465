"""ngspice runs of the command benches"""

import os
import re
import subprocess
from pathlib import Path

from ermlc import netlist

# Use the settings that signoff gives its deck benches, so command and deck benches read the
# same circuit.
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Lines of an ngspice log that void a run. A failed operating point that falls back to a
# transient one is caught by "Transient op".
LOG_FAULTS = re.compile(r"error|singular|timestep too small|transient op|aborted|no convergence|"
                        r"cannot|not found|unknown|doAnalyses:", re.IGNORECASE)
ANALYSIS = re.compile(r"Doing analysis at TEMP = ([-0-9.e+]+) and TNOM = ([-0-9.e+]+)")


class RunError(RuntimeError):
    """A simulation that failed, or whose log can't be trusted."""


def environment():
    """The run's settings from signoff, with the run folder set up for ngspice."""
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "dir": "SIGNOFF_DIR",
             "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP", "corner": "SIGNOFF_CORNER"}
    missing = [name for name in names.values() if not os.environ.get(name)]
    if missing:
        raise RunError(f"not set: {', '.join(missing)}")
    env = {key: os.environ[name] for key, name in names.items()}
    for key in ("header", "netlist"):
        if not Path(env[key]).is_file():
            raise RunError(f"{names[key]}: no file {env[key]}")
    env["dir"] = Path(env["dir"])
    if not env["dir"].is_dir():
        raise RunError(f"SIGNOFF_DIR: no folder {env['dir']}")
    env["vdd"], env["temp"] = float(env["vdd"]), float(env["temp"])
    (env["dir"] / ".spiceinit").write_text(SPICEINIT)
    return env


def run(env, name, lines, outputs=(), analyses=None, temperatures=None):
    """Write NAME.sp in the run folder, run it in batch and return its log text and TNOM.
    Raises RunError on a non-zero exit, a fault in the log, an analysis at a temperature
    other than the corner's (or, with temperatures, than those listed in order), a count of
    analyses other than the one given, or a missing output."""
    folder = env["dir"]
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"
    deck.write_text("\n".join(lines) + "\n")
    print(f"running {deck.name}", flush=True)

    # Keep ngspice's two streams apart: written to one file, a note on stderr can land in the
    # middle of a line on stdout.
    with open(log, "w") as out, open(errors, "w") as err:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace") + errors.read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"{deck.name}: ngspice exit {result.returncode}, see {log}")
    fault = LOG_FAULTS.search(text)
    if fault:
        line = text[text.rfind("\n", 0, fault.start()) + 1:text.find("\n", fault.end())]
        raise RunError(f"{deck.name}: '{line.strip()}' in {log}")

    # check that every analysis ran at the corner's temperature
    found = ANALYSIS.findall(text)
    if not found:
        raise RunError(f"{deck.name}: no analysis ran, see {log}")
    if analyses is not None and len(found) != analyses:
        raise RunError(f"{deck.name}: {len(found)} analyses, {analyses} expected")
    expected = [env["temp"]] * len(found) if temperatures is None else list(temperatures)
    if len(expected) != len(found):
        raise RunError(f"{deck.name}: {len(found)} analyses, {len(expected)} temperatures given")
    for (temp, _), want in zip(found, expected):
        if abs(float(temp) - want) > 1e-6:
            raise RunError(f"{deck.name} ran at {temp} C, not {want} C")

    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise RunError(f"{deck.name}: no {missing[0]} written, see {log}")
    return text, float(found[0][1])


def setting_lines(vdd, code, vtune):
    """Control lines that set the harness's bank bits to code and its tuning voltage."""
    lines = [f"alter vb{bit} dc={vdd * ((code >> bit) & 1):.4f}" for bit in range(3)]
    return lines + [f"alter vt dc={vtune:.4f}"]


def find_core(env, name, lines):
    """Instance path, port nets and device roles of the one core in the circuit that the deck
    lines give, read as ngspice will read them (NAME_circuit.sp in the run folder)."""
    deck = env["dir"] / f"{name}_circuit.sp"
    deck.write_text("\n".join(lines + [".end"]) + "\n")
    parsed = netlist.read(str(deck), title=True)
    paths = netlist.instances(parsed, netlist.CORE_CELL)
    if len(paths) != 1:
        raise RunError(f"{len(paths)} instances of {netlist.CORE_CELL}, one expected")
    _, nets = netlist.instance_nets(parsed, paths[0])
    return paths[0], nets, netlist.core_roles(parsed, paths[0])
