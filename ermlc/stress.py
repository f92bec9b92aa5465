"""Voltage stress on the 1.8 V devices"""

from dataclasses import dataclass

import numpy as np

from ermlc import freq
from ermlc.netlist import KIT_PREFIX, flatten, instance_nets, instances

RATED_MODELS = {KIT_PREFIX + name for name in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")}
PAIRS = (("g", "s"), ("g", "d"), ("d", "s"))
TERMINALS = {"g": "gate", "d": "drain", "s": "source"}


@dataclass
class Stress:
    volts: float
    device: str
    model: str
    pair: tuple
    time: float

    def describe(self):
        first, second = (TERMINALS[t] for t in self.pair)
        return (f"{self.volts:.3f} V {first} to {second} of {self.device} "
                f"({self.model.removeprefix(KIT_PREFIX)}) at {self.time * 1e9:.3f} ns")


def rated_devices(circuit, cell=None):
    """Every nfet_01v8, nfet_01v8_lvt and pfet_01v8 of the circuit, flattened; with cell,
    only those inside its one instance, so a bench's own loads are left out."""
    if cell is None:
        found = flatten(circuit)
    else:
        paths = instances(circuit, cell)
        if len(paths) != 1:
            raise ValueError(f"{len(paths)} instances of {cell}, one expected")
        _, nets = instance_nets(circuit, paths[0])
        found = flatten(circuit, cell, paths[0], nets)
    devices = [device for device in found if device.model in RATED_MODELS]
    if not devices:
        raise ValueError("no 1.8 V MOS device in the netlist")
    return devices


def needed_nodes(devices):
    """Nodes whose waveforms the stress needs: ground and single-net pairs need none."""
    nodes = set()
    for device in devices:
        for first, second in PAIRS:
            a, b = getattr(device, first), getattr(device, second)
            if a != b:
                nodes.update((a, b))
    return sorted(nodes - {"0"})


def read_nodes(path):
    """{node: array} from a wrdata file of node voltages, names as ngspice gives them."""
    data = freq.read_wrdata(path)
    waves = {}
    for name, values in data.items():
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        waves.setdefault(name, values)
    if "time" not in waves:
        raise ValueError(f"{path}: no time column")
    return waves


def worst(devices, waves, start, stop):
    """Largest |VGS|, |VGD| or |VDS| of any device between start and stop."""
    t = np.asarray(waves["time"], dtype=float)
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"too few points between {start:.4g} and {stop:.4g} s")
    missing = [node for node in needed_nodes(devices) if node not in waves]
    if missing:
        raise ValueError(f"{len(missing)} nodes not saved: {' '.join(missing)}")

    def voltage(node):
        if node == "0":
            return np.zeros(np.count_nonzero(inside))
        return np.asarray(waves[node], dtype=float)[inside]

    found = None
    for device in devices:
        for first, second in PAIRS:
            a, b = getattr(device, first), getattr(device, second)
            if a == b:
                continue
            across = np.abs(voltage(a) - voltage(b))
            index = int(np.argmax(across))
            if found is None or across[index] > found.volts:
                found = Stress(float(across[index]), device.name, device.model,
                               (first, second), float(t[inside][index]))
    if found is None:
        raise ValueError("no device has two terminals on different nets")
    return found
