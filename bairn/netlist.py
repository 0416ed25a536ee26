"""SPICE hierarchy walk."""

import ast
import operator
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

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
    parameters: dict = field(default_factory=dict)
    elements: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    model: str
    oxide: str
    drain: str
    gate: str
    source: str
    bulk: str
    parameters: dict = field(default_factory=dict)
    scope: dict = field(default_factory=dict)


@dataclass
class Instance:
    path: str
    subcircuit: str
    nets: dict


@dataclass
class Element:
    """A resistor, capacitor or inductor, or a kit cell such as cap_cmim."""
    path: str
    kind: str
    nets: list
    value: object
    parameters: dict
    scope: dict


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "mil": 25.4e-6}
_SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*")
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.Pow: operator.pow,
              ast.USub: operator.neg, ast.UAdd: operator.pos}


def number(text, parameters=None):
    """Value of a SPICE number or a {} expression of numbers and parameters."""
    parameters = parameters or {}
    text = str(text).strip().lower()
    if text.startswith(("{", "'")):
        text = text[1:-1].strip()
    plain = _SPICE_NUMBER.fullmatch(text)
    if plain:
        return float(plain.group(1)) * SUFFIXES.get(plain.group(2), 1.0)

    # Swap SPICE numbers for plain ones, then evaluate the arithmetic only
    def plain_number(match):
        if match.group(0)[0].isalpha() or match.group(0)[0] == "_":
            return match.group(0)
        value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
        return repr(value)

    source = re.sub(r"[a-z_][a-z0-9_]*|(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                    plain_number, text)
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise MeasureError(f"cannot read the value {text!r}") from None

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in parameters:
                raise MeasureError(f"parameter {node.id} of {text!r} has no value")
            # Read the parameter without itself, so a value that names itself fails
            rest = {key: value for key, value in parameters.items() if key != node.id}
            return number(parameters[node.id], rest)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](evaluate(node.operand))
        raise MeasureError(f"cannot evaluate {text!r}")

    return evaluate(tree)


def _tokens(line):
    # Keep a braced expression in one token, even with spaces inside
    tokens, depth, current = [], 0, ""
    for character in line:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        if character.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if current:
        tokens.append(current)
    return tokens


def _split(tokens):
    positional = [t.lower() for t in tokens if "=" not in t]
    named = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            named[key.lower()] = value
    return positional, named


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
        tokens = _tokens(line)
        keyword = tokens[0].lower()

        # Open and close definitions
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"nested .subckt {tokens[1]} inside {current.name}")
            ports, defaults = _split(tokens[2:])
            current = Subcircuit(tokens[1].lower(), ports, parameters=defaults)
            continue
        if keyword == ".ends":
            if current is None:
                raise MeasureError(".ends with no open .subckt")
            subcircuits[current.name] = current
            current = None
            continue

        # Keep instances of subcircuits and kit devices
        if current is not None and keyword.startswith("x"):
            positional, named = _split(tokens[1:])
            if len(positional) < 2:
                raise MeasureError(f"instance line without nets and model: {line!r}")
            current.instances.append((keyword, positional[:-1], positional[-1], named))

        # Keep two-terminal passives
        elif current is not None and keyword[0] in "rcl":
            positional, named = _split(tokens[1:])
            if len(positional) < 3:
                raise MeasureError(f"element line without two nets and a value: {line!r}")
            current.elements.append((keyword, positional[:2], positional[2], named))
    if current is not None:
        raise MeasureError(f".subckt {current.name} is not closed")
    return subcircuits


def walk(subcircuits, top, prefix, nets=None):
    """Flatten top under the instance path prefix, giving MOS devices and instances."""
    devices, instances, _ = flatten(subcircuits, top, prefix, nets)
    return devices, instances


def flatten(subcircuits, top, prefix, nets=None, parameters=None):
    """Flatten top, giving MOS devices, instances and passive elements."""
    top = top.lower()
    if top not in subcircuits:
        raise MeasureError(f"no .subckt {top} in the netlist")
    definition = subcircuits[top]
    nets = dict(nets or {})
    scope = dict(definition.parameters)
    scope.update(parameters or {})
    devices, instances, elements = [], [], []

    def net(name):
        if name in GLOBAL_NETS:
            return name
        if name in nets:
            return nets[name]
        return f"{prefix}.{name}"

    instances.append(Instance(prefix, top, {port: net(port) for port in definition.ports}))
    for name, connections, value, named in definition.elements:
        elements.append(Element(f"{prefix}.{name}", name[0], [net(c) for c in connections],
                                value, named, scope))
    for name, connections, model, named in definition.instances:
        path = f"{prefix}.{name}"
        if model in MOS_MODELS:
            if len(connections) != 4:
                raise MeasureError(f"{path}: {model} needs 4 nets, has {len(connections)}")
            drain, gate, source, bulk = (net(c) for c in connections)
            devices.append(Device(path, model, MOS_MODELS[model], drain, gate, source, bulk,
                                  named, scope))
        elif model in subcircuits:
            child = subcircuits[model]
            if len(connections) != len(child.ports):
                raise MeasureError(
                    f"{path}: {model} has {len(child.ports)} ports, {len(connections)} nets given")
            mapping = {port: net(c) for port, c in zip(child.ports, connections)}

            # Instance parameters are read in the parent's scope
            overrides = {key: repr(number(text, scope)) for key, text in named.items()}
            more = flatten(subcircuits, model, path, mapping, overrides)
            devices += more[0]
            instances += more[1]
            elements += more[2]
        else:
            elements.append(Element(path, model, [net(c) for c in connections], None,
                                    named, scope))
    return devices, instances, elements


def core_nets(devices, instances, elements, inside):
    """Every net under the instance path inside, as the walk names it."""
    found = set()
    for device in devices:
        found |= {device.drain, device.gate, device.source, device.bulk}
    for instance in instances:
        found |= set(instance.nets.values())
    for element in elements:
        found |= set(element.nets)
    return sorted(n for n in found if n.startswith(f"{inside}."))


# Kit capacitor density

def cmim_density(header):
    """Area and edge capacitance of cap_cmim (F/um^2, F/um) at the header's corner."""
    path, section = _corner_section(header, "cornerCAP.lib")
    area = _section_parameter(path, section, "cap_carea")

    # Read the edge term of the model
    models = path.parent / "capacitors_mod.lib"
    if not models.is_file():
        raise MeasureError(f"{models}: capacitor model library is missing")
    match = re.search(r"\.model\s+cmim_core\s+c\s*\(([^)]*)\)", models.read_text(), re.IGNORECASE)
    edge = re.search(r"cjsw\s*=\s*(\S+)", match.group(1), re.IGNORECASE) if match else None
    if edge is None:
        raise MeasureError(f"{models}: no cmim_core model with CJSW")
    return area, number(edge.group(1))


def capacitance(element, density):
    """Capacitance of a C element or a cap_cmim instance."""
    if element.kind == "c":
        return number(element.value, element.scope)
    if element.kind == "cap_cmim":
        area, edge = density
        width = number(element.parameters.get("w", "7u"), element.scope) * 1e6
        length = number(element.parameters.get("l", "7u"), element.scope) * 1e6
        return area * width * length + edge * 2 * (width + length)
    raise MeasureError(f"{element.path}: {element.kind} is not a capacitor")


def grounded_capacitance(elements, net, density):
    """Capacitance from net to ground, over every C element and cap_cmim."""
    total = 0.0
    for element in elements:
        if element.kind in ("c", "cap_cmim") and set(element.nets) == {net, "0"}:
            total += capacitance(element, density)
    return total


# Kit gate oxide

# Each kit MOS model's corner library, PSP parameter library and card name
PSP_CARDS = {
    "sg13_lv_nmos": ("cornerMOSlv.lib", "sg13g2_moslv_parm.lib", "sg13g2_lv_nmos"),
    "sg13_lv_pmos": ("cornerMOSlv.lib", "sg13g2_moslv_parm.lib", "sg13g2_lv_pmos"),
    "sg13_hv_nmos": ("cornerMOShv.lib", "sg13g2_moshv_parm.lib", "sg13g2_hv_nmos"),
    "sg13_hv_pmos": ("cornerMOShv.lib", "sg13g2_moshv_parm.lib", "sg13g2_hv_pmos"),
}
OXIDE_PERMITTIVITY = 3.9 * 8.8541878128e-12


def _corner_section(header, library):
    """The file and section of the header's .lib line for one corner library."""
    header = Path(header)
    if not header.is_file():
        raise MeasureError(f"{header}: model header is missing")
    found = None
    for line in header.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib" and Path(fields[1]).name.lower() == library.lower():
            found = (Path(fields[1]), fields[2].lower())
    if found is None:
        raise MeasureError(f"{header}: no .lib line for {library}")
    if not found[0].is_file():
        raise MeasureError(f"{found[0]}: corner library is missing")
    return found


def _section_parameter(path, section, name):
    inside = False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".lib" and len(fields) == 2:
            inside = fields[1].lower() == section
        elif word == ".endl":
            inside = False
        elif inside and word == ".param":
            match = re.fullmatch(rf"\.param\s+{name}\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
            if match:
                return number(match.group(1))
    raise MeasureError(f"{path}: section {section} sets no {name}")


def gate_oxide(header, model):
    """Oxide capacitance per area (F/m^2) of a kit MOS model at the header's corner.

    The thickness is TOXO of the model's PSP card in sg13g2_moslv_parm.lib or
    sg13g2_moshv_parm.lib (2.2404 nm lv NMOS, 1.9704 nm lv PMOS at 1.0), times
    the corner's factor sg13g2_<model>_toxo in cornerMOSlv.lib or cornerMOShv.lib."""
    model = model.lower()
    if model not in PSP_CARDS:
        raise MeasureError(f"{model} is not a kit MOS model")
    corners, library, name = PSP_CARDS[model]
    card = f"{name}_psp"
    corner, section = _corner_section(header, corners)
    factor = _section_parameter(corner, section, f"{name}_toxo")
    path = corner.parent / library
    if not path.is_file():
        raise MeasureError(f"{path}: MOS parameter library is missing")
    text = path.read_text()
    start = re.search(rf"^\.model\s+{card}\s", text, re.IGNORECASE | re.MULTILINE)
    if start is None:
        raise MeasureError(f"{path}: no .model {card}")
    following = re.search(r"^\.model\s", text[start.end():], re.IGNORECASE | re.MULTILINE)
    body = text[start.end():start.end() + following.start()] if following else text[start.end():]
    thickness = re.search(r"\btoxo\s*=\s*'?\s*([0-9.eE+-]+)", body, re.IGNORECASE)
    if thickness is None:
        raise MeasureError(f"{path}: .model {card} has no toxo")
    tox = float(thickness.group(1)) * factor
    if not 0.5e-9 < tox < 50e-9:
        raise MeasureError(f"{path}: toxo of {card} reads {tox:.4g} m, not an oxide thickness")
    return OXIDE_PERMITTIVITY / tox


def gate_area(device):
    """Drawn gate area in m^2. The kit passes w to PSP as the total width of
    all ng fingers, so the area is w * l whatever ng is."""
    width = number(device.parameters.get("w", "0"), device.scope)
    length = number(device.parameters.get("l", "0"), device.scope)
    if width <= 0 or length <= 0:
        raise MeasureError(f"{device.path}: no w and l for its gate area")
    return width * length


def net_capacitance(net, elements, devices, density, oxide):
    """Capacitance on a net: every C element and cap_cmim on it, and the gate
    oxide of every MOS whose gate is on it. oxide maps a model to F/m^2."""
    total = 0.0
    for element in elements:
        if element.kind in ("c", "cap_cmim") and net in element.nets and len(set(element.nets)) == 2:
            total += capacitance(element, density)
    for device in devices:
        if device.gate == net:
            if device.model not in oxide:
                raise MeasureError(f"{device.path}: no oxide capacitance for {device.model}")
            total += gate_area(device) * oxide[device.model]
    return total


def signoff_paths(error):
    """The model header, the cells' netlist and the run folder that signoff gives a
    command bench; error is the exception class to raise when one is missing."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise error(f"{missing.args[0]} is not set, so run this through signoff") from None
    for path in (header, cells):
        if not path.is_file():
            raise error(f"{path} is missing")
    return header, cells, folder


def is_flat(subcircuits, top):
    """True when top holds only kit devices and passives, as an extracted netlist does."""
    top = top.lower()
    if top not in subcircuits:
        raise MeasureError(f"no .subckt {top} in the netlist")
    return not any(model in subcircuits for _, _, model, _ in subcircuits[top].instances)


def inner_nets(subcircuits, top):
    """Every net named inside the definition of top, ports included."""
    definition = subcircuits[top.lower()]
    found = set(definition.ports)
    for _, connections, _, _ in definition.instances:
        found |= set(connections)
    for _, connections, _, _ in definition.elements:
        found |= set(connections)
    return found


def flat_name(net, prefix):
    """The name that an extracted, flat netlist gives a net of the hierarchy:
    xcore.xs1.xoc.tune becomes xcore.xs1_xoc_tune under the prefix xcore."""
    if not net.startswith(f"{prefix}."):
        return net
    return f"{prefix}." + net[len(prefix) + 1:].replace(".", "_")


def vector(net):
    return f"v({net})"


def safe_name(path):
    return re.sub(r"[^a-z0-9_]", "_", path.lower())
