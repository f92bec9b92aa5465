"""Parallel-finger merge of an extracted netlist"""

import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_\w+$", re.IGNORECASE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SIZE_KEYS = ("w", "l", "ad", "as", "pd", "ps")


class MergeError(ValueError):
    """An extracted netlist that can't be merged."""


def value(text, where):
    """Float of a SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def joined_lines(text):
    """Lines with '+' continuations joined, numbered from 1."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_mos(line, where):
    """(name, d, g, s, b, model, params) of an X instance of a kit MOS, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x"):
        return None
    if not MOS_MODEL.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        key, sep, text = word.partition("=")
        if not sep or not key:
            raise MergeError(f"{where}: '{word}' is not key=value")
        params[key.lower()] = value(text, where)
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{where}: no {key} on {words[0]}")
    if params.get("nf", 1) != 1 or params.get("m", 1) != 1 or params.get("mult", 1) != 1:
        raise MergeError(f"{where}: {words[0]} already has nf or m")
    d, g, s, b = (net.lower() for net in words[1:5])
    return words[0], d, g, s, b, words[5].lower(), params


# Magic writes every finger as its own instance, about 1000 transistors where the schematic
# has 59, and the transients run about 20 times slower. Parallel fingers (same model, length,
# gate, body and channel nets) become one instance with the summed width, nf set to the
# finger count, and summed junction areas and perimeters on the side each finger connects.
# The kit's MOS model lumps the body resistance per instance, so fingers whose body is a
# signal net (the varactor wells on the tank) merge only up to the schematic's unit.
def merge(text, units=None):
    """Merged netlist text and (device count before, after). units maps a body net to the
    largest finger count of one merged device on that body."""
    units = units or {}
    out = []
    groups = {}
    order = []
    before = after = 0
    inside = False
    for number, line in joined_lines(text):
        where = f"line {number}"
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            inside = True
        if lowered.startswith(".ends"):
            if not inside:
                raise MergeError(f"{where}: .ends with no .subckt")
            for key in order:
                size = units.get(key[3], len(groups[key]))
                for start in range(0, len(groups[key]), size):
                    out.append(write_group(key, groups[key][start:start + size]))
                    after += 1
            groups, order, inside = {}, [], False
            out.append(line)
            continue
        device = parse_mos(line, where)
        if device is None:
            out.append(line)
            continue
        if not inside:
            raise MergeError(f"{where}: device outside a subcircuit")
        before += 1
        name, d, g, s, b, model, params = device
        ends = tuple(sorted((d, s)))
        key = (model, params["l"], g, b, ends)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, d, s, params))
    if inside:
        raise MergeError("the last subcircuit has no .ends")
    if before == 0:
        raise MergeError("no MOS device found")
    return "\n".join(out) + "\n", (before, after)


def write_group(key, fingers):
    """One instance line for a group of parallel fingers."""
    model, length, gate, body, (first, second) = key
    # orient the device as most of its fingers are
    forward = sum(1 for _, d, _, _ in fingers if d == first)
    drain, source = (first, second) if 2 * forward >= len(fingers) else (second, first)
    totals = dict.fromkeys(SIZE_KEYS[2:], 0.0)
    width = 0.0
    for _, d, s, params in fingers:
        width += params["w"]
        # put each finger's junctions on the merged device's side of the same net
        same = d == drain
        totals["ad"] += params.get("ad" if same else "as", 0.0)
        totals["pd"] += params.get("pd" if same else "ps", 0.0)
        totals["as"] += params.get("as" if same else "ad", 0.0)
        totals["ps"] += params.get("ps" if same else "pd", 0.0)
    name = fingers[0][0]
    sizes = " ".join(f"{k}={totals[k]:.6g}" for k in ("ad", "as", "pd", "ps"))
    return (f"{name} {drain} {gate} {source} {body} {model} w={width:.6g} l={length:.6g} "
            f"nf={len(fingers)} {sizes}")


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m ermlc.merge EXTRACTED OUT [NET=FINGERS ...]")
    source, target = (Path(arg) for arg in argv[:2])
    units = {}
    for word in argv[2:]:
        net, sep, count = word.partition("=")
        if not sep or not count.isdigit() or int(count) < 1:
            raise MergeError(f"'{word}' is not NET=FINGERS")
        units[net.lower()] = int(count)
    text, (before, after) = merge(source.read_text(), units)
    target.write_text(f"* merged from {source.name} by ermlc.merge\n" + text)
    print(f"merged {before} MOS fingers into {after} devices: {target}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MergeError, OSError) as error:
        print(f"merge: {error}", file=sys.stderr)
        sys.exit(1)
