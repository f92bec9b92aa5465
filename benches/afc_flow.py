# Band-selection logic through the stock flow

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ermlc import numbers  # noqa: E402

FLOW_DIR = ROOT / "flow" / "afc"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"
TIMING_SCRIPT = FLOW_DIR / "route_timing.tcl"

CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# Launching register, capturing register (any for the count) and clock, bound in ns
CROSSINGS = {
    "window": ("window$", "win_1$", "fdiv", 5.75),
    "ack": ("win_3$", "ack_1$", "clk_ref", 31.25),
    "count": ("count[", "", "clk_ref", 31.25),
}

PHYSICAL_ROWS = ("Fill cell", "Tap cell", "Endcap cell")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


def finite(text, what):
    return numbers.finite(text, what, ReportError)


def section(text, name):
    match = re.search(rf"^== {re.escape(name)}\n(.*?)(?=^== )", text, re.M | re.S)
    if not match:
        raise ReportError(f"no section '{name}' in the timing report")
    return match.group(1)


def worst_slack(text, kind):
    """Worst slack of report_worst_slack -max or -min, in ns."""
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    return finite(found[0], f"worst slack {kind}")


def crossing(text, start, end, clock, bound):
    """Slack of one crossing, after checking that its max-delay bound applies."""
    points = re.search(r"^Startpoint: (\S+).*?^Endpoint: (\S+)(.*?)^Path Group:", text, re.M | re.S)
    if not points:
        raise ReportError("crossing report without start and end points")
    if not points.group(1).startswith(start):
        raise ReportError(f"crossing starts at {points.group(1)}, not {start}")
    if not points.group(2).startswith(end) or f"clocked by {clock})" not in points.group(3):
        raise ReportError(f"crossing ends at {points.group(2)}, not {end or 'a register'} on {clock}")

    limit = re.findall(rf"^\s*({NUMBER})\s+{NUMBER}\s+max_delay\s*$", text, re.M)
    if len(limit) != 1:
        raise ReportError("crossing is not timed against a max_delay")
    if abs(finite(limit[0], "max_delay") - bound) > 1e-3:
        raise ReportError(f"crossing bound is {limit[0]} ns, not {bound}")

    slack = re.findall(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", text, re.M)
    if len(slack) != 1:
        raise ReportError("crossing report without one slack")
    return finite(slack[0], "crossing slack")


def last_count(pattern, text, what, absent):
    """The last whole number that pattern captures in text."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ReportError(absent)
    count = finite(found[-1], what)
    if count != int(count) or count < 0:
        raise ReportError(f"{what} '{found[-1]}' is not a count")
    return int(count)


def route_violations(log_text):
    """Last count of the detailed router's DRC violations."""
    return last_count(r"Number of violations = (\S+?)\.?\s*$", log_text, "violation count",
                      "the route log has no violation count")


def drc_report_entries(report_text):
    """Violations listed in the detailed router's DRC report."""
    return len(re.findall(r"^\s*violation type:", report_text, re.M))


def antenna_violations(log_text):
    """Nets that break the antenna rule in the last antenna check."""
    return last_count(r"ANT-0002\] Found (\S+) net violations", log_text, "antenna count",
                      "the route log has no antenna check")


def cell_figures(text):
    """Standard cells, their area in um2, and the core and die boxes in um."""
    table = re.search(r"^Cell type report:.*?\n((?:  .*\n)+)", text, re.M)
    if not table:
        raise ReportError("no cell type report")
    rows = {}
    for line in table.group(1).splitlines():
        match = re.fullmatch(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*", line)
        if not match:
            raise ReportError(f"unreadable cell type row '{line.strip()}'")
        rows[match.group(1)] = int(match.group(2))
    if "Total" not in rows:
        raise ReportError("cell type report without a total")
    cells = rows["Total"] - sum(rows.get(name, 0) for name in PHYSICAL_ROWS)
    if cells <= 0:
        raise ReportError("no standard cells in the cell type report")

    area = re.search(rf"^Design area ({NUMBER}) um\^2", text, re.M)
    if not area:
        raise ReportError("no design area")
    boxes = {}
    for name in ("core", "die"):
        match = re.search(rf"^{name} box ({NUMBER}) x ({NUMBER}) um\s*$", text, re.M)
        if not match:
            raise ReportError(f"no {name} box")
        boxes[name] = (finite(match.group(1), name), finite(match.group(2), name))
    return cells, finite(area.group(1), "design area"), boxes["core"], boxes["die"]


def run_flow(work, flow_home, log_path):
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2", "finish",
    ]
    start = time.time()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"Running (\S+), stage (\S+)", line)
            if stage:
                print(f"flow: {stage.group(2)} ({time.time() - start:.0f} s)", flush=True)
        process.wait()
    if process.returncode != 0:
        raise RuntimeError(f"the flow failed (exit {process.returncode}), see {log_path}")
    print(f"flow: finished in {time.time() - start:.0f} s", flush=True)


def time_corner(corner, library, results, log_path):
    env = dict(os.environ,
               AFC_ODB=str(results / "6_final.odb"),
               AFC_SPEF=str(results / "6_final.spef"),
               AFC_SDC=str(SDC),
               AFC_LIB=str(library))
    command = ["openroad", "-no_splash", "-no_init", "-threads", "1", "-exit", str(TIMING_SCRIPT)]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=log_path.parent, env=env, stdout=log,
                                stderr=subprocess.STDOUT)
    text = log_path.read_text()
    if result.returncode != 0 or "== end" not in text:
        raise RuntimeError(f"OpenSTA at {corner} failed (exit {result.returncode}), see {log_path}")
    return text


def main():
    if os.environ.get("SIGNOFF_DIR"):
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    elif len(sys.argv) == 2:
        run_dir = Path(sys.argv[1])
    else:
        sys.exit("usage: afc_flow.py RUN_FOLDER (or set SIGNOFF_DIR)")
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    # Check the tools and the kit
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            sys.exit(f"afc_flow: {tool} not found")
    if not os.environ.get("FLOW_HOME") or not os.environ.get("PDK_ROOT"):
        sys.exit("afc_flow: FLOW_HOME and PDK_ROOT must be set")
    flow_home = Path(os.environ["FLOW_HOME"])
    lib_dir = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    libraries = {corner: lib_dir / name for corner, name in CORNER_LIBS.items()}
    for path in [flow_home / "Makefile", CONFIG, SDC, TIMING_SCRIPT, *libraries.values()]:
        if not path.is_file():
            sys.exit(f"afc_flow: missing {path}")

    # Run the flow from a clean folder
    # make skips steps whose outputs look current, so old results are removed first.
    work = run_dir / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    try:
        run_flow(work, flow_home, run_dir / "flow.log")
    except RuntimeError as error:
        sys.exit(f"afc_flow: {error}")

    results = work / "results/sky130hd/ermlc_afc/base"
    logs = work / "logs/sky130hd/ermlc_afc/base"
    reports = work / "reports/sky130hd/ermlc_afc/base"
    needed = [results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.log",
              reports / "5_route_drc.rpt"]
    for path in needed:
        if not path.is_file():
            sys.exit(f"afc_flow: the flow left no {path}")

    # Time each corner alone
    texts = {}
    for corner, library in libraries.items():
        print(f"timing: {corner} corner with {library.name}", flush=True)
        try:
            texts[corner] = time_corner(corner, library, results, run_dir / f"timing_{corner}.log")
        except RuntimeError as error:
            sys.exit(f"afc_flow: {error}")

    failed = []

    # Collect setup and hold with the crossing bounds
    setup, hold = [], []
    for corner, text in texts.items():
        try:
            problems = section(text, "check_setup").strip()
            if problems:
                raise ReportError(f"check_setup: {problems.splitlines()[0]}")
            for name, (start, end, clock, bound) in CROSSINGS.items():
                slack = crossing(section(text, f"crossing {name}"), start, end, clock, bound)
                print(f"{corner}: {name} crossing bounded at {bound} ns, slack {slack:.3f} ns")
            setup.append(worst_slack(section(text, "setup"), "max"))
            print(f"{corner}: worst setup slack {setup[-1]:.3f} ns")
        except ReportError as error:
            print(f"afc_flow: setup at {corner}: {error}")
            failed.append("setup_slack_ns")
        try:
            hold.append(worst_slack(section(text, "hold"), "min"))
            print(f"{corner}: worst hold slack {hold[-1]:.3f} ns")
        except ReportError as error:
            print(f"afc_flow: hold at {corner}: {error}")
            failed.append("hold_slack_ns")

    # Count routing violations
    violations = None
    try:
        route_log = (logs / "5_2_route.log").read_text()
        drc = route_violations(route_log)
        listed = drc_report_entries((reports / "5_route_drc.rpt").read_text())
        if listed != drc:
            raise ReportError(f"the route log counts {drc} DRC violations, its report lists {listed}")
        antenna = antenna_violations(route_log)
        violations = drc + antenna
        print(f"routing: {drc} DRC violations, {antenna} nets over the antenna rule")
    except ReportError as error:
        print(f"afc_flow: violations: {error}")
        failed.append("violations")

    # Report the size
    try:
        cells, area, core, die = cell_figures(section(texts["slow"], "cells"))
        print(f"cells: {cells} standard cells, {area:.0f} um2 of cells in a core of "
              f"{core[0] * core[1]:.0f} um2, die {die[0]:.1f} x {die[1]:.1f} um")
    except ReportError as error:
        print(f"afc_flow: cells: {error}")
        failed.append("cells")

    # Print the figures
    if "setup_slack_ns" not in failed:
        print(f"setup_slack_ns = {min(setup):.4f}")
    if "hold_slack_ns" not in failed:
        print(f"hold_slack_ns = {min(hold):.4f}")
    if violations is not None:
        print(f"violations = {violations}")
    if failed:
        sys.exit(f"afc_flow: unread: {', '.join(sorted(set(failed)))}")


if __name__ == "__main__":
    main()
