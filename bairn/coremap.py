"""Rectifier core topology."""

import fnmatch
from dataclasses import dataclass

from . import measure, netlist
from .rfrun import BenchError

STAGE = "rectifier_stage"
OFFSET_BIAS = "offset_bias"
NEGATIVE_BIAS = "negative_bias"

# Each replica's output port, and the port whose voltage its offset is taken from
REPLICAS = {"rect_replica": ("gate", "upper"), "clamp_replica": ("bias", "node")}

# Ports of the offset generator and calibrator, whose nets never move with the rail
ABSOLUTE_PORTS = ("vneg", "vbn")


@dataclass
class MainDevice:
    """A main device of a stage, with the net that its gate takes its DC from."""
    stage: object
    role: str
    device: object
    bias: str


class Core:
    """The rectifier core as the netlist walk finds it.

    Every part is found by its subcircuit's name and its ports, never by a
    count: stages are chained from vss, a stage's clamp device is the one
    between lower and node, its rectifying device the one between node and
    upper, and a replica's output is the port of REPLICAS."""

    def __init__(self, subcircuits, prefix, rf, rail, extracted=None, flat=None, nbias="nbias"):
        self.prefix, self.rf, self.rail = prefix, rf, rail
        ports = {"rf": rf, "rail": rail, "nbias": nbias, "vss": "0"}
        self.devices, self.instances, self.elements = netlist.flatten(
            subcircuits, "rectifier_core", prefix, ports)
        self.stages = chain([i for i in self.instances if i.subcircuit == STAGE])
        self.replicas = sorted((i for i in self.instances if i.subcircuit in REPLICAS),
                               key=lambda i: i.path)
        self.biases = [i for i in self.instances if i.subcircuit == OFFSET_BIAS]
        if not self.biases:
            raise BenchError(f"the core has no {OFFSET_BIAS}")
        self.nets = netlist.core_nets(self.devices, self.instances, self.elements, prefix)
        self.main = [self.main_device(stage, role) for stage in self.stages
                     for role in ("clamp", "rectifying")]
        self.original = {net: net for net in self.nets}
        self.flat_devices = None
        if extracted is not None:
            self.rename(extracted)
            if flat is not None:
                self.flat_devices = netlist.flatten(flat, "rectifier_core", prefix, ports)[0]

    def main_device(self, stage, role):
        node, lower, upper = stage.nets["node"], stage.nets["lower"], stage.nets["upper"]
        ends = {"clamp": {lower, node}, "rectifying": {node, upper}}[role]
        found = [d for d in self.devices if d.path.startswith(f"{stage.path}.")
                 and {d.drain, d.source} == ends]
        if len(found) != 1:
            raise BenchError(f"{stage.path} has {len(found)} {role} devices between "
                             f"{' and '.join(sorted(ends))}, where one is expected")
        device = found[0]
        bias = stage.nets["gate_rect"] if role == "rectifying" else stage.nets["bias_clamp"]
        return MainDevice(stage, role, device, bias)

    def rename(self, extracted):
        """Give every net of the core the name that the flat, extracted netlist gives it."""
        prefix = self.prefix
        mapping = {}
        for net in self.nets:
            flat = netlist.flat_name(net, prefix)
            if flat[len(prefix) + 1:] not in extracted:
                raise BenchError(f"the extracted core has no net {flat[len(prefix) + 1:]} "
                                 f"for {net} of the schematic")
            mapping[net] = flat

        def name(net):
            return mapping.get(net, net)

        for device in self.devices:
            for role in ("drain", "gate", "source", "bulk"):
                setattr(device, role, name(getattr(device, role)))
        for instance in self.instances:
            instance.nets = {port: name(net) for port, net in instance.nets.items()}
        for element in self.elements:
            element.nets = [name(net) for net in element.nets]
        for main in self.main:
            main.bias = name(main.bias)
        self.original = {flat: net for net, flat in mapping.items()}
        self.nets = sorted(mapping.values())

    # Names

    def short(self, net):
        """The schematic name of a net below the core, as xs1.gate_clamp or vneg."""
        original = self.original.get(net, net)
        if original.startswith(f"{self.prefix}."):
            return original[len(self.prefix) + 1:]
        return original

    def label(self, net):
        """The schematic name of a net with the core's prefix, for messages."""
        return self.original.get(net, net)

    def under(self, net, path):
        """True for a net inside the instance path, by its schematic name."""
        return self.original.get(net, net).startswith(f"{path}.")

    def inner(self, instance):
        return [n for n in self.nets if self.under(n, instance.path)]

    def matching(self, patterns):
        """Core-level nets whose names match any of the fnmatch patterns."""
        return [n for n in self.nets if "." not in self.short(n)
                and any(fnmatch.fnmatchcase(self.short(n), p) for p in patterns)]

    # Parts

    def absolute(self):
        """Nets of the offset generator's and calibrator's outputs."""
        return {bias.nets[port] for bias in self.biases for port in ABSOLUTE_PORTS}

    def bias_net(self, port):
        found = sorted({bias.nets[port] for bias in self.biases})
        if len(found) != 1:
            raise BenchError(f"the core's {OFFSET_BIAS} gives {len(found)} {port} nets")
        return found[0]

    def clamp_gates(self):
        """Each stage's clamp gate with the net it takes its DC from."""
        return [(m.device.gate, m.bias) for m in self.main if m.role == "clamp"]

    def stores(self):
        return [s.nets["upper"] for s in self.stages
                if s.nets["upper"] not in netlist.GLOBAL_NETS and s.nets["upper"] != self.rail]

    def replica_of(self, net):
        """The diode-connected replica device whose gate is net, or None."""
        for instance in self.replicas:
            output = instance.nets[REPLICAS[instance.subcircuit][0]]
            if output != net:
                continue
            diodes = [d for d in self.devices if d.path.startswith(f"{instance.path}.")
                      and d.gate == output and d.drain == output]
            if len(diodes) != 1:
                raise BenchError(f"{instance.path} has {len(diodes)} diode-connected devices "
                                 f"on {self.label(output)}, where one is expected")
            return diodes[0]
        return None

    def sinks_in(self, instance):
        """The devices of a replica instance that draw its output's current."""
        output = instance.nets[REPLICAS[instance.subcircuit][0]]
        return [d for d in self.devices if d.path.startswith(f"{instance.path}.")
                and d.drain == output and d.gate != output]

    def sinks_of(self, net):
        """The sink devices that draw a replica output's current."""
        return [d for instance in self.replicas
                if instance.nets[REPLICAS[instance.subcircuit][0]] == net
                for d in self.sinks_in(instance)]

    def sinks(self):
        """Every replica's sink: the devices that draw its output's current."""
        found = []
        for instance in self.replicas:
            sinks = self.sinks_in(instance)
            if not sinks:
                output = instance.nets[REPLICAS[instance.subcircuit][0]]
                raise BenchError(f"{instance.path} has no sink on {self.label(output)}")
            found += sinks
        return found

    def sink_vectors(self):
        """Each sink's schematic path with the ngspice vectors of its drain current."""
        return [(sink.path, self.current_vectors(sink)) for sink in self.sinks()]

    def current_vectors(self, device):
        """The ngspice vectors of a device's drain current.

        The kit's MOS is a subcircuit around one PSP device named by the
        model, so a schematic sink xr2.xsink is n.<path>.xsink.nsg13_lv_nmos.
        An extracted core's devices are found by their model and nets, and a
        device drawn as several fingers gives one vector a finger."""
        if self.flat_devices is None:
            return [device_current(device)]
        flat = [d for d in self.flat_devices if d.model == device.model
                and (d.drain, d.gate, d.source) == (device.drain, device.gate, device.source)]
        if not flat:
            raise BenchError(f"the extracted core has no {device.model} for {device.path}")
        return [device_current(d) for d in flat]

    def mirror_input(self):
        """The offset calibrator's mirror input: the diode-connected device on vbn
        whose source is vss, which every sink copies."""
        vbn = self.bias_net("vbn")
        found = [d for d in self.devices if d.gate == vbn and d.drain == vbn
                 and d.source in netlist.GLOBAL_NETS
                 and any(d.path.startswith(f"{b.path}.") for b in self.biases)]
        if len(found) != 1:
            raise BenchError(f"the core has {len(found)} diode-connected devices from "
                             f"{self.label(vbn)} to vss, where the mirror input is one")
        return found[0]

    def vneg_returns(self):
        """The devices whose current returns into vneg from the bias chain: the
        sinks of replicas that return there, and the mirror input of each
        negative_bias, which carries its copy down to vneg."""
        vneg = self.bias_net("vneg")
        found = []
        for instance in self.replicas:
            if instance.nets.get("return") == vneg:
                found += self.sinks_in(instance)
        for instance in self.instances:
            if instance.subcircuit != NEGATIVE_BIAS or instance.nets.get("vneg") != vneg:
                continue
            copy = instance.nets["vbn_neg"]
            found += [d for d in self.devices if d.path.startswith(f"{instance.path}.")
                      and d.drain == copy and d.gate == copy]
        return found

    def shares(self, rail):
        count = len(self.stages)
        return {stage.path: (rail * (number - 1) / count, rail * number / count)
                for number, stage in enumerate(self.stages, start=1)}

    def capacitance(self, net, density, oxide):
        try:
            return netlist.net_capacitance(net, self.elements, self.devices, density, oxide)
        except measure.MeasureError as error:
            raise BenchError(f"capacitance of {self.label(net)}: {error}") from None

    def ends(self):
        """Every node of the core whose end value a continuation needs."""
        return sorted(set(self.nets) | {self.rf})


def chain(stages):
    """Stages in order from vss up, each on the upper net of the one before."""
    if not stages:
        raise BenchError(f"the core has no {STAGE}")
    ordered, lower = [], "0"
    left = list(stages)
    while left:
        following = [s for s in left if s.nets["lower"] == lower]
        if len(following) != 1:
            raise BenchError(f"{len(following)} stages sit on {lower}, where the chain "
                             "needs one")
        ordered.append(following[0])
        left.remove(following[0])
        lower = following[0].nets["upper"]
    return ordered


def device_current(device):
    return f"@n.{device.path}.n{device.model}[ids]"


def find(setup, prefix, rf, rail):
    """The core of a bench's netlists under the instance path prefix.

    The core takes its bias from the reference's nbias, a net beside rf."""
    parent = rf.rpartition(".")[0]
    nbias = f"{parent}.nbias" if parent else "nbias"
    return Core(setup.topology, prefix, rf, rail, setup.extracted, setup.flat, nbias)
