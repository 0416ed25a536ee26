"""SPICE hierarchy walk."""

import re
from dataclasses import dataclass, field

from .measure import MeasureError

MOS_MODELS = {
    "sg13_lv_pmos": "thin",
    "sg13_lv_nmos": "thin",
    "sg13_hv_pmos": "thick",
    "sg13_hv_nmos": "thick",
}
GLOBAL_NETS = {"0", "gnd"}


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    model: str
    oxide: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class Instance:
    path: str
    subcircuit: str
    nets: dict


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def parse(text):
    subcircuits = {}
    current = None
    for line in _logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()

        # Open and close definitions
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"nested .subckt {tokens[1]} inside {current.name}")
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            current = Subcircuit(tokens[1].lower(), ports)
            continue
        if keyword == ".ends":
            if current is None:
                raise MeasureError(".ends with no open .subckt")
            subcircuits[current.name] = current
            current = None
            continue

        # Keep instances of subcircuits and kit devices
        if current is not None and keyword.startswith("x"):
            positional = [token.lower() for token in tokens[1:] if "=" not in token]
            if len(positional) < 2:
                raise MeasureError(f"instance line without nets and model: {line!r}")
            current.instances.append((tokens[0].lower(), positional[:-1], positional[-1]))
    if current is not None:
        raise MeasureError(f".subckt {current.name} is not closed")
    return subcircuits


def walk(subcircuits, top, prefix, nets=None):
    """Flatten top under the instance path prefix, giving MOS devices and instances."""
    top = top.lower()
    if top not in subcircuits:
        raise MeasureError(f"no .subckt {top} in the netlist")
    definition = subcircuits[top]
    nets = dict(nets or {})
    devices, instances = [], []

    def net(name):
        if name in GLOBAL_NETS:
            return name
        if name in nets:
            return nets[name]
        return f"{prefix}.{name}"

    instances.append(Instance(prefix, top, {port: net(port) for port in definition.ports}))
    for name, connections, model in definition.instances:
        path = f"{prefix}.{name}"
        if model in MOS_MODELS:
            if len(connections) != 4:
                raise MeasureError(f"{path}: {model} needs 4 nets, has {len(connections)}")
            drain, gate, source, bulk = (net(c) for c in connections)
            devices.append(Device(path, model, MOS_MODELS[model], drain, gate, source, bulk))
        elif model in subcircuits:
            child = subcircuits[model]
            if len(connections) != len(child.ports):
                raise MeasureError(
                    f"{path}: {model} has {len(child.ports)} ports, {len(connections)} nets given")
            mapping = {port: net(c) for port, c in zip(child.ports, connections)}
            more_devices, more_instances = walk(subcircuits, model, path, mapping)
            devices += more_devices
            instances += more_instances
    return devices, instances


def vector(net):
    return f"v({net})"


def safe_name(path):
    return re.sub(r"[^a-z0-9_]", "_", path.lower())
