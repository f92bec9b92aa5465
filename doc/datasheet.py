#!/usr/bin/env python3
"""Generates the characteristics table of doc/datasheet.md from signoff's values.csv"""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ermlc.numbers import finite  # noqa: E402

VALUES = ROOT / "build" / "signoff" / "ermlc" / "spec" / "values.csv"
CONFIG = ROOT / "signoff" / "ermlc.toml"
DOCUMENT = ROOT / "doc" / "datasheet.md"
HEADER = ["row", "where", "value", "unit", "netlist"]
RUN = "signoff run signoff/ermlc.toml"

# drawn blocks, each signed off alone by signoff/NAME.toml
DRAWN = ("core", "bank", "bias", "buf")

# rows taken on the Verilog-A model
MODEL_ROWS = ("model_agreement", "spur_stretch")

LABELS = {
    "function_tt": "Frequency at code 4, vtune 0.85 V",
    "function": "Tank amplitude, peak differential, 5 points",
    "coverage": "Spare range beyond 2.402 and 2.483 GHz, best code",
    "coverage_mismatch": "The same under mismatch, 6 samples",
    "startup_time": "Start-up, en to 90 % of the steady amplitude",
    "loop_gain": "Small-signal loop gain at resonance, 9 points",
    "loop_gain_loaded_tank": "Loop gain against the whole loaded tank",
    "phase_noise": "Phase noise at 3 MHz from 2.44 GHz (estimate)",
    "phase_noise_stretch": "The same, stretch row (estimate)",
    "pushing": "Supply pushing over 1.71 to 1.89 V, vtune 0.85 V, en and b0 to b2 at a fixed level (logic on the same supply adds)",
    "buffer_swing": "Buffer output, peak differential, 50 fF a side",
    "power": "Supply power, enabled",
    "vmax_v": "Largest VGS, VGD or VDS of a 1.8 V device",
    "vmax_tank_v": "The same on the core, bias, bank and mixer buffer alone",
    "area": "Drawn core (bounding box)",
    "model_agreement": "Model frequency against the transistors, every code",
    "spur_stretch": "Model spur from 10 mV of 10 MHz supply ripple",
    "spur_transistor_stretch": "Spur from 10 mV of 10 MHz supply ripple",
    "dbuf_swing": "Divider buffer swing, peak to peak, share of vdd",
    "dbuf_duty": "Divider buffer duty cycle at vdd/2",
    "dbuf_toggle": "Clock periods per period of the divide-by-2 load",
    "pre_division": "Tank periods less 16 fdiv periods over the window",
    "pre_division_mismatch": "The same at code 0, vtune 0.2 V, under mismatch, 6 samples",
    "pre_fdiv_swing": "fdiv swing, peak to peak, share of vdd",
    "pre_fdiv_still": "fdiv crossings with pre_en low",
    "pre_standby": "Prescaler supply current with pre_en low",
    "pre_vmax_v": "Largest VGS, VGD or VDS in the running prescaler",
    "power_calibrating": "Supply power, en and pre_en high",
    "powerup_settle": "Bias settled after the supply reaches 90 %",
    "afc_code_error": "Band selection around the model, code error, 2 channels",
    "afc_cal_time": "Band selection around the model, start to done",
    "afc_bench": "Failed checks of the logic bench on the model's tables",
    "afc_reset": "Unknown logic outputs after reset",
    "afc_setup_slack": "Routed logic, worst setup slack, 5 % derate",
    "afc_hold_slack": "Routed logic, worst hold slack, 5 % derate",
    "afc_violations": "Routed logic, routing and antenna violations",
}

VIEWS = {"configured": "drawn layout", "extracted": "extracted layout", "model": "model"}

# The band selection's rows run the logic, never the transistors
LOGIC_VIEWS = {
    "afc_code_error": "logic around the model",
    "afc_cal_time": "logic around the model",
    "afc_bench": "logic on the model's tables",
    "afc_reset": "logic",
    "afc_setup_slack": "routed logic",
    "afc_hold_slack": "routed logic",
    "afc_violations": "routed logic",
}


class InputError(RuntimeError):
    pass


def shown(path):
    """A path in the project, or in another clone's build folder, as seen from its root."""
    path = Path(path).resolve()
    if path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    parts = path.parts
    if "build" in parts:
        return str(Path(*parts[parts.index("build"):]))
    return str(path)


def load_toml(path):
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def configuration(path):
    """(rows in order, corner names, configuration) of the sign-off configuration and its limits."""
    config = load_toml(path)
    if "include" not in config:
        raise InputError(f"{path}: no include of the locked limits")
    limits = load_toml(ROOT / config["include"])
    rows = limits.get("spec", []) + config.get("spec", [])
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not rows or not corners:
        raise InputError(f"{path}: no [[spec]] rows or no corners")
    return rows, corners, config


def read_values(path):
    """{row: [(where, value text, value, unit, netlist)]} from values.csv, every line checked."""
    if not path.is_file():
        raise InputError(f"{path}: no such file; run {RUN} first")
    values = {}
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise InputError(f"{path}:1: header is {lines[0] if lines else 'missing'}, not {HEADER}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise InputError(f"{path}:{number}: {len(fields)} fields, {len(HEADER)} expected")
        row, where, text, unit, netlist = (field.strip() for field in fields)
        if not row or not where or not netlist:
            raise InputError(f"{path}:{number}: empty row, where or netlist field")
        value = finite(text, f"{path}:{number}: value", InputError)
        values.setdefault(row, []).append((where, text, value, unit, netlist))
    print(f"read {len(lines) - 1} values of {len(values)} rows from {shown(path)}", flush=True)
    return values


def read_report(path):
    if not path.is_file():
        raise InputError(f"{path}: no such file; values.csv must sit in a signoff run folder")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error})") from None


def simulated_view(config, report, report_path):
    """Table label and sentence for values.csv's 'schematic' netlist, from the configuration and
    the run's own list of inputs."""
    inputs = report.get("inputs", {})
    drawn = [cell for cell in config.get("cell", []) if "extracted" in cell]
    for cell in drawn:
        if cell["extracted"] not in inputs:
            raise InputError(f"{report_path}: the run did not read {cell['extracted']}")
    if not drawn:
        return "schematic", "Every block was simulated from its schematic."
    label = "extracted core" if len(drawn) == 1 else "extracted blocks"
    names = [cell["name"] for cell in drawn]
    others = [name for name in config.get("library", {}).get("cells", []) if name not in names]
    if not others:
        raise InputError("the configuration lists no schematic cell beside the extracted ones")
    many = len(names) > 1
    sentence = (f"In rows marked {label}, {words(names)} {'were' if many else 'was'} simulated "
                f"from {'their' if many else 'its'} extracted layout{'s' if many else ''} "
                f"({', '.join(cell['extracted'] for cell in drawn)}, parasitics "
                f"{', '.join(cell.get('parasitics', 'unstated') for cell in drawn)}) and "
                f"{words(others)} from their schematics, with junction areas and estimated wire "
                "loads. signoff's own table calls this view the schematic, because those blocks "
                "are not drawn.")
    return label, sentence


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def limit_text(row, unit=False):
    parts = []
    if "min" in row and "max" in row:
        parts.append(f"{row['min']} to {row['max']}")
    elif "min" in row:
        parts.append(f"≥ {row['min']}")
    elif "max" in row:
        parts.append(f"≤ {row['max']}")
    else:
        parts.append("reported")
    if unit and row.get("unit"):
        parts.append(row["unit"])
    if "corners" in row:
        parts.append(f"at {', '.join(row['corners'])}")
    if row.get("stretch"):
        parts.append("(stretch)")
    return " ".join(parts)


def margin(row, value):
    """Distance to the nearest limit; the least is the worst. Rows without a limit have none."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances) if distances else 0.0


def corner_of(where, corners):
    name = where.split()[0]
    return name if name in corners else None


def bench_text(row, entries, corners):
    figure = row["figure"]
    if figure.startswith("$"):
        return "layout (bounding box)"
    bench = figure.split(".")[0]
    names = []
    for where, *_ in entries:
        corner = corner_of(where, corners)
        if corner and corner not in names:
            names.append(corner)
    samples = [where for where, *_ in entries if "sample" in where]
    text = f"{bench}: {', '.join(names)}"
    if samples:
        text += f", {len(samples) // len(names)} samples each"
    return text


def check_rows(rows, values, corners):
    """Fail on a configured row, or a corner of one, that the run did not write."""
    names = {row["name"] for row in rows}
    unknown = sorted(set(values) - names)
    if unknown:
        raise InputError(f"values.csv has rows the configuration does not list: {', '.join(unknown)}")
    for row in rows:
        name = row["name"]
        if name not in values:
            raise InputError(f"values.csv has no row {name}")
        for where, _, _, unit, _ in values[name]:
            if unit != row.get("unit", ""):
                raise InputError(f"values.csv row {name} at {where}: unit {unit!r}, "
                                 f"configured {row.get('unit', '')!r}")
        # check every corner the row is judged at
        if row["figure"].startswith("$"):
            continue
        found = {corner_of(where, corners) for where, *_ in values[name]}
        if None in found:
            raise InputError(f"values.csv row {name}: a value at an unknown corner")
        expected = row.get("corners", corners)
        missing = [corner for corner in expected if corner not in found]
        if missing:
            raise InputError(f"values.csv row {name}: no value at {', '.join(missing)}")


def view_of(name, netlist, simulated):
    if name in LOGIC_VIEWS:
        return LOGIC_VIEWS[name]
    if name in MODEL_ROWS or netlist == "model":
        return "model"
    if netlist == "schematic":
        return simulated
    if netlist in VIEWS:
        return VIEWS[netlist]
    raise InputError(f"values.csv row {name}: unknown netlist {netlist!r}")


def table_row(row, entries, corners, simulated):
    name = row["name"]
    label = LABELS.get(name, row.get("about", name))
    if entries is None:
        raise InputError(f"values.csv has no row {name}")
    ordered = sorted(entries, key=lambda entry: entry[2])
    worst = min(entries, key=lambda entry: margin(row, entry[2]))
    typical = [entry for entry in entries if corner_of(entry[0], corners) == "tt"
               or row["figure"].startswith("$")]
    typical_text = min(typical, key=lambda entry: margin(row, entry[2]))[1] if typical else ""
    # name every view the row's values were taken on
    views = []
    for entry in entries:
        view = view_of(name, entry[4], simulated)
        if view not in views:
            views.append(view)
    where = "drawn core" if row["figure"].startswith("$") else worst[0]
    return (f"| {name} | {label} | {limit_text(row)} | {ordered[0][1]} | {typical_text} | "
            f"{ordered[-1][1]} | {row.get('unit', '')} | {where} | {', '.join(views)} | "
            f"{bench_text(row, entries, corners)} |")


def characteristics(rows, values, corners, simulated, sentence, source, version, run):
    lines = [
        f"<!-- Generated by doc/datasheet.py from {source}; rerun the script instead of editing. -->",
        "",
        f"This table is generated by `doc/datasheet.py` from `{source}`, written by `{RUN}`"
        f" in {run}"
        f" (signoff {version}). Min and max are the extremes over every corner and point, typ is "
        "the worst point at tt, and the worst point of all is named with its corner. "
        + sentence,
        "",
        "| Row | Parameter | Limit | Min | Typ | Max | Unit | Worst at | View | Bench and corners |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(table_row(row, values.get(row["name"]), corners, simulated))
    return lines + [""]


def model_numbers(rows, values, corners, source, run):
    """The model's rows per corner, as a table."""
    by_name = {row["name"]: row for row in rows}
    lines = [f"<!-- Generated by doc/datasheet.py from {source}; rerun the script instead of editing. -->",
             "",
             f"From `{RUN}` in {run}, view model against the extracted blocks (generated by "
             f"`doc/datasheet.py` from `{source}`).",
             "",
             "| Corner | " + " | ".join(f"{LABELS[name]} ({by_name[name].get('unit', '')})"
                                      for name in MODEL_ROWS) + " |",
             "|---|" + "---|" * len(MODEL_ROWS)]
    for name in MODEL_ROWS:
        if name not in by_name:
            raise InputError(f"the configuration has no row {name}")
        if name not in values:
            raise InputError(f"values.csv has no row {name}")
    for corner in corners:
        cells = []
        for name in MODEL_ROWS:
            found = [entry for entry in values[name] if corner_of(entry[0], corners) == corner]
            if len(found) != 1:
                raise InputError(f"values.csv row {name}: {len(found)} values at {corner}")
            cells.append(found[0][1])
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    limits = ", ".join(f"{name} {limit_text(by_name[name], unit=True)}" for name in MODEL_ROWS)
    return lines + ["", f"Limits: {limits}.", ""]


def drawn_blocks(signoff_dir, run):
    """The drawn blocks' own sign-off runs as a table: area, wiring, the row on the block alone
    and the run's verdict, from each build/signoff/NAME folder beside the models run's."""
    lines = ["<!-- Generated by doc/datasheet.py from the block runs' report.json and "
             "values.csv; rerun the script instead of editing. -->",
             "",
             f"From `signoff run signoff/NAME.toml` for each block in {run}, on its extracted layout "
             f"(generated by `doc/datasheet.py` from `{shown(signoff_dir)}`).",
             "",
             "| Block | Area (um2) | Extracted wiring (fF) | Row on the block alone | Limit | "
             "Worst | Worst at | Verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for name in DRAWN:
        config = load_toml(ROOT / "signoff" / f"{name}.toml")
        cells = config.get("library", {}).get("cells", [])
        rows = config.get("spec", [])
        if len(cells) != 1 or len(rows) != 1:
            raise InputError(f"signoff/{name}.toml: one cell and one row expected")
        cell, row = cells[0], rows[0]
        folder = signoff_dir / name
        report = read_report(folder / "report.json")
        verdict = report.get("verdict")
        if not verdict:
            raise InputError(f"{folder / 'report.json'}: no verdict")
        figures = report.get("figures", {})
        numbers = {}
        for key in ("area_um2", "wiring_fF"):
            if f"{cell}.{key}" not in figures:
                raise InputError(f"{folder / 'report.json'}: no figure {cell}.{key}")
            numbers[key] = finite(str(figures[f"{cell}.{key}"]), f"{name} {key}", InputError)
        values = read_values(folder / "spec" / "values.csv")
        if set(values) != {row["name"]}:
            raise InputError(f"{folder}: values.csv holds {sorted(values)}, not {row['name']}")
        worst = min(values[row["name"]], key=lambda entry: margin(row, entry[2]))
        lines.append(f"| {cell} | {numbers['area_um2']:.0f} | {numbers['wiring_fF']:.0f} | "
                     f"`{row['name']}` | {limit_text(row, unit=True)} | "
                     f"{worst[2]:.4g} | {worst[0]} | {verdict} |")
    return lines + [""]


def replace_block(text, marker, body, path):
    begin, end = f"<!-- {marker}: begin -->", f"<!-- {marker}: end -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise InputError(f"{path}: needs exactly one {begin} and one {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(body) + "\n" + end + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", default=str(VALUES),
                        help="values.csv of a signoff run (default: the last ermlc run)")
    parser.add_argument("--config", default=str(CONFIG), help="sign-off configuration of that run")
    parser.add_argument("--doc", default=str(DOCUMENT), help="datasheet to rewrite")
    parser.add_argument("--run", default="the last local run",
                        help="the run that wrote the values, named in the tables")
    arguments = parser.parse_args()
    values_path, document = Path(arguments.values), Path(arguments.doc)

    # read the rows, the run's values and its report
    rows, corners, config = configuration(Path(arguments.config))
    values = read_values(values_path)
    check_rows(rows, values, corners)
    report_path = values_path.resolve().parent.parent / "report.json"
    report = read_report(report_path)
    simulated, sentence = simulated_view(config, report, report_path)
    source = shown(values_path)

    # rewrite the two generated blocks
    if not document.is_file():
        raise InputError(f"{document}: no such file")
    text = document.read_text()
    table = characteristics(rows, values, corners, simulated, sentence, source,
                            report.get("version", "unknown"), arguments.run)
    text = replace_block(text, "table", table, document)
    text = replace_block(text, "model", model_numbers(rows, values, corners, source, arguments.run),
                         document)
    text = replace_block(text, "blocks", drawn_blocks(values_path.resolve().parent.parent.parent,
                                                     arguments.run),
                         document)
    document.write_text(text)
    print(f"wrote {len(rows)} rows into {shown(document)}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (InputError, ValueError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
