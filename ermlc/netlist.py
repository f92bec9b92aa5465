"""SPICE netlist reader and core device roles"""

import os
import re
from dataclasses import dataclass, field

KIT_PREFIX = "sky130_fd_pr__"
MOS_MODEL = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_\w+$")
GROUND = {"0", "gnd"}

# Terminal count of each primitive element, by first letter. Letters that ngspice
# knows but no netlist here uses (transmission lines, switches, XSPICE) are refused.
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4,
                 "f": 2, "h": 2, "q": 3, "j": 3}

# Dot lines with no circuit in them
IGNORED_DOTS = {".param", ".csparam", ".option", ".options", ".temp", ".ic", ".nodeset",
                ".save", ".print", ".plot", ".meas", ".measure", ".tran", ".ac", ".op",
                ".dc", ".noise", ".model", ".func", ".title", ".probe", ".four", ".width",
                ".spiceinit"}

CORE_CELL = "ermlc_core"
CORE_PORTS = ("vdd", "vss", "tp", "tn", "vtune", "iref", "tailg")


class NetlistError(ValueError):
    """A netlist that can't be read, or a core whose devices don't fit their roles."""


@dataclass
class Element:
    name: str
    nets: tuple
    model: str = ""
    params: dict = field(default_factory=dict)
    where: str = ""

    @property
    def kind(self):
        return self.name[0]

    @property
    def is_mos(self):
        if self.kind == "m":
            return True
        return self.kind == "x" and bool(MOS_MODEL.match(self.model))


@dataclass
class Subckt:
    name: str
    ports: tuple
    elements: list = field(default_factory=list)
    where: str = ""

    def devices(self):
        """MOS devices, in netlist order."""
        return [element for element in self.elements if element.is_mos]


@dataclass
class Netlist:
    top: Subckt
    subckts: dict
    globals: set = field(default_factory=set)


@dataclass
class FlatDevice:
    """A MOS device with its instance path and terminal nets at the top level."""
    path: tuple
    model: str
    d: str
    g: str
    s: str
    b: str
    element: Element

    @property
    def name(self):
        return ".".join(self.path)

    @property
    def nets(self):
        return (self.d, self.g, self.s, self.b)

    def probe(self, parameter):
        """ngspice's internal vector of an operating-point parameter, e.g.
        @m.xvco.xcore.xmn1_1.msky130_fd_pr__nfet_01v8_lvt[gm]."""
        if self.element.kind == "m":
            inner = ".".join(self.path)
        else:
            inner = ".".join(self.path + ("m" + self.model,))
        return f"@m.{inner}[{parameter}]"


def base_model(model):
    """Model name without a binned suffix (sky130_fd_pr__nfet_01v8__model.12)."""
    return re.sub(r"__model(\.\w+)?$", "", model)


def kit_file(path):
    """True for the kit's own model files, which are never read."""
    real = os.path.realpath(path)
    root = os.environ.get("PDK_ROOT")
    if root and real.startswith(os.path.realpath(root) + os.sep):
        return True
    return "/libs.tech/" in real


def _strip_comment(text):
    if text.lstrip().startswith("*"):
        return ""
    text = re.split(r"\s\$(?=\s|$)|\s;", " " + text, maxsplit=1)[0]
    return text.strip()


def logical_lines(path, title=False):
    """(where, text) for each logical line: continuations joined, comments dropped."""
    with open(path, errors="strict") as handle:
        raw = handle.read().splitlines()
    if title and raw:
        raw = raw[1:]
    first = 2 if title else 1
    lines = []
    for number, text in enumerate(raw, start=first):
        where = f"{path}:{number}"
        if "\x00" in text:
            raise NetlistError(f"{where}: binary data")
        text = _strip_comment(text)
        if not text:
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{where}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            continue
        lines.append((where, text))
    return lines


def tokens(text):
    """Split on blanks, keeping {...}, '...' and (...) groups whole and name=value pairs joined."""
    text = re.sub(r"\s*=\s*", "=", text)
    out, depth, current, quote = [], 0, "", False
    for char in text:
        if char == "'":
            quote = not quote
        elif not quote and char in "{(":
            depth += 1
        elif not quote and char in "})":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"unbalanced brackets in '{text}'")
        if char.isspace() and depth == 0 and not quote:
            if current:
                out.append(current)
            current = ""
        else:
            current += char
    if depth or quote:
        raise NetlistError(f"unbalanced brackets or quotes in '{text}'")
    if current:
        out.append(current)
    return out


def _split_params(words, where):
    positional, params = [], {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            bare = "=" in value and value[0] not in "{'"
            if not key or not value or bare or not re.match(r"^[a-z_]\w*$", key):
                raise NetlistError(f"{where}: bad parameter '{word}'")
            params[key] = value
        elif params:
            raise NetlistError(f"{where}: '{word}' after the parameters")
        else:
            positional.append(word)
    return positional, params


NAME = re.compile(r"^[a-z][\w.#\[\]<>:/+-]*$")
NET = re.compile(r"^[\w.#\[\]<>:/+-]+$")


def _element(where, text):
    words = tokens(text.lower())
    name = words[0]
    if not NAME.match(name):
        raise NetlistError(f"{where}: not an element: '{text}'")
    letter = name[0]
    if letter == "x":
        positional, params = _split_params(words[1:], where)
        if len(positional) < 2:
            raise NetlistError(f"{where}: {name} needs nets and a subcircuit")
        nets, model = tuple(positional[:-1]), positional[-1]
    elif letter == "m":
        positional, params = _split_params(words[1:], where)
        if len(positional) != 5:
            raise NetlistError(f"{where}: {name} needs d g s b and a model")
        nets, model = tuple(positional[:4]), base_model(positional[4])
    elif letter in ELEMENT_NODES:
        count = ELEMENT_NODES[letter]
        if len(words) < count + 1:
            raise NetlistError(f"{where}: {name} needs {count} nets")
        nets, model, params = tuple(words[1:count + 1]), "", {}
    elif letter == "k":
        nets, model, params = (), "", {}
    else:
        raise NetlistError(f"{where}: unknown element '{name}'")
    for net in nets:
        if not NET.match(net) or "=" in net:
            raise NetlistError(f"{where}: bad net '{net}' on {name}")
    return Element(name, nets, model, params, where)


def read(path, title=False, skip=kit_file):
    """Read a netlist file and the files it includes (but not those skip() refuses).
    title=True for a deck, whose first line is its title."""
    netlist = Netlist(Subckt("", (), where=path), {})
    _read_into(netlist, path, title, skip, [])
    return netlist


def _read_into(netlist, path, title, skip, stack):
    if os.path.realpath(path) in stack:
        raise NetlistError(f"{path}: includes itself")
    stack = stack + [os.path.realpath(path)]
    folder = os.path.dirname(os.path.abspath(path))
    current, control = None, False
    for where, text in logical_lines(path, title):
        lower = text.lower()
        word = lower.split()[0]

        # skip control blocks
        if control:
            control = word != ".endc"
            continue
        if word == ".control":
            control = True
            continue
        if word == ".endc":
            raise NetlistError(f"{where}: .endc with no .control")

        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name} (no .ends)")
            positional, _ = _split_params(tokens(lower)[1:], where)
            if not positional:
                raise NetlistError(f"{where}: .subckt with no name")
            name = positional[0]
            if name in netlist.subckts:
                raise NetlistError(f"{where}: {name} defined twice")
            current = Subckt(name, tuple(positional[1:]), where=where)
            netlist.subckts[name] = current
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            closing = lower.split()[1:]
            if closing and closing[0] != current.name:
                raise NetlistError(f"{where}: .ends {closing[0]} closes {current.name}")
            current = None
        elif word in (".include", ".inc"):
            target = text.split(None, 1)[1].strip().strip("'\"") if len(text.split()) > 1 else ""
            if not target:
                raise NetlistError(f"{where}: .include with no file")
            target = os.path.join(folder, os.path.expandvars(target))
            if skip and skip(target):
                continue
            if not os.path.isfile(target):
                raise NetlistError(f"{where}: no file {target}")
            _read_into(netlist, target, False, skip, stack)
        elif word == ".lib":
            parts = text.split()
            target = os.path.join(folder, os.path.expandvars(parts[1])) if len(parts) > 2 else ""
            if not (target and skip and skip(target)):
                raise NetlistError(f"{where}: .lib is read only from the kit")
        elif word == ".global":
            netlist.globals.update(lower.split()[1:])
        elif word == ".end":
            break
        elif word.startswith("."):
            if word not in IGNORED_DOTS:
                raise NetlistError(f"{where}: unknown statement '{word}'")
        else:
            (current or netlist.top).elements.append(_element(where, text))
    if current is not None:
        raise NetlistError(f"{current.where}: {current.name} has no .ends")


def _namer(netlist, subckt, prefix, nets):
    """Maps a net of subckt, instantiated at prefix on nets, to its ngspice name."""
    if nets is not None and len(nets) != len(subckt.ports):
        raise NetlistError(f"{subckt.name}: {len(nets)} nets for {len(subckt.ports)} ports")
    mapping = dict(zip(subckt.ports, nets or ()))

    def name(net):
        if net in GROUND:
            return "0"
        if net in mapping:
            return mapping[net]
        if net in netlist.globals or not prefix:
            return net
        return ".".join(prefix + (net,))
    return name


def flatten(netlist, cell=None, prefix=(), nets=None):
    """MOS devices under cell (the top level by default) with nets named as ngspice
    names them: net n of instance x1 inside xvco is xvco.x1.n."""
    subckt = netlist.top if cell is None else netlist.subckts.get(cell)
    if subckt is None:
        raise NetlistError(f"no subcircuit {cell}")
    name = _namer(netlist, subckt, prefix, nets)
    found = []
    for element in subckt.elements:
        outer = tuple(name(net) for net in element.nets)
        if element.is_mos:
            found.append(FlatDevice(prefix + (element.name,), element.model, *outer, element))
        elif element.kind == "x" and not element.model.startswith(KIT_PREFIX):
            if element.model not in netlist.subckts:
                raise NetlistError(f"{element.where}: no subcircuit {element.model}")
            found += flatten(netlist, element.model, prefix + (element.name,), outer)
    return found


def instance_nets(netlist, path):
    """Subcircuit name and top-level port nets of the instance at path."""
    subckt, nets = netlist.top, None
    for depth, instance in enumerate(path):
        element = next((e for e in subckt.elements if e.name == instance), None)
        if element is None or element.model not in netlist.subckts:
            raise NetlistError(f"no subcircuit instance {'.'.join(path[:depth + 1])}")
        name = _namer(netlist, subckt, tuple(path[:depth]), nets)
        nets = tuple(name(net) for net in element.nets)
        subckt = netlist.subckts[element.model]
        if len(nets) != len(subckt.ports):
            raise NetlistError(f"{element.where}: {len(nets)} nets for {len(subckt.ports)} ports")
    return subckt.name, nets


def instances(netlist, cell, parent=None, prefix=()):
    """Every instance path of cell below parent (the top level by default)."""
    subckt = netlist.top if parent is None else netlist.subckts[parent]
    paths = []
    for element in subckt.elements:
        if element.kind != "x" or element.model.startswith(KIT_PREFIX):
            continue
        path = prefix + (element.name,)
        if element.model == cell:
            paths.append(path)
        elif element.model in netlist.subckts:
            paths += instances(netlist, cell, element.model, path)
    return paths


# Core roles: model, gate net and the pair of channel nets (drain and source in either
# order, as extraction may swap them). None accepts any channel.
NFET = KIT_PREFIX + "nfet_01v8_lvt"
PFET = KIT_PREFIX + "pfet_01v8"
ROLES = {
    "quad_n1": (NFET, "tn", {"tp", "vss"}),
    "quad_n2": (NFET, "tp", {"tn", "vss"}),
    "quad_p1": (PFET, "tn", {"tp", "vtop"}),
    "quad_p2": (PFET, "tp", {"tn", "vtop"}),
    "tail": (PFET, "tailg", {"vdd", "vtop"}),
    "mirror": (PFET, "iref", {"iref", "vdd"}),
    "varactor": (PFET, "vtune", None),
}


def role_of(model, d, g, s):
    """The role a core device fits, by its nets named inside the core: 'dummy' for gate,
    drain and source on one net, None for no role."""
    if d == g == s:
        return "dummy"
    for role, (role_model, gate, channel) in ROLES.items():
        if model != role_model or g != gate:
            continue
        if channel is None or ({d, s} == channel and d != s):
            return role
    return None


def core_roles(netlist, path=None, cell=CORE_CELL):
    """{role: [FlatDevice]} of the core: the subcircuit cell itself, or the instance at
    path with nets and device paths as ngspice names them there. Dummies are dropped.
    Raises NetlistError for a device that fits no role and for a role with no device."""
    if path:
        cell, nets = instance_nets(netlist, tuple(path))
        path = tuple(path)
    else:
        path, nets = (), CORE_PORTS
    subckt = netlist.subckts.get(cell)
    if subckt is None:
        raise NetlistError(f"no subcircuit {cell}")
    if subckt.ports != CORE_PORTS:
        raise NetlistError(f"{cell}: ports {' '.join(subckt.ports)}, "
                           f"expected {' '.join(CORE_PORTS)}")

    # name every net as the core does
    inside = {outer: port for port, outer in zip(CORE_PORTS, nets)}
    if len(inside) != len(CORE_PORTS):
        raise NetlistError(f"{'.'.join(path) or cell}: two core ports on one net")
    lead = ".".join(path) + "." if path else ""

    def local(net):
        if net in inside:
            return inside[net]
        return net[len(lead):] if lead and net.startswith(lead) else net

    roles = {role: [] for role in ROLES}
    strays = []
    for device in flatten(netlist, cell, path, nets):
        d, g, s, _ = (local(net) for net in device.nets)
        role = role_of(device.model, d, g, s)
        if role is None:
            strays.append(f"{device.name} ({device.model} d {d} g {g} s {s})")
        elif role != "dummy":
            roles[role].append(device)
    if strays:
        raise NetlistError(f"{cell}: {len(strays)} devices fit no role: {', '.join(strays[:5])}")
    empty = [role for role, devices in roles.items() if not devices]
    if empty:
        raise NetlistError(f"{cell}: no device for {', '.join(empty)}")
    return roles

def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m ermlc.netlist NETLIST")
    netlist = read(argv[0])
    for subckt in netlist.subckts.values():
        print(f"{subckt.name}: {len(subckt.devices())} MOS devices")
        for device in subckt.devices():
            d, g, s, b = device.nets
            print(f"  {device.name} {device.model} d {d} g {g} s {s} b {b}")
    if CORE_CELL in netlist.subckts:
        for role, devices in core_roles(netlist).items():
            print(f"{CORE_CELL} {role}: {len(devices)}")


if __name__ == "__main__":
    import sys
    try:
        main(sys.argv[1:])
    except (NetlistError, OSError) as exc:
        raise SystemExit(f"netlist: {exc}")
