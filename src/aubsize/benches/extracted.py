from dataclasses import dataclass
from pathlib import Path

from ..circuits import MODELS
from ..circuits import comparator as circuit
from . import MeasurementError

# Roles of the devices whose drain noise the noise benches inject, from their schematic names.
ROLES = ("enable", "latch", "reset", "tail2")


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: str
    role: str = ""
    # The terminal on the schematic's drain net; Magic may have swapped drain and source.
    swapped: bool = False

    @property
    def nodes(self):
        return [self.drain, self.gate, self.source, self.bulk]

    @property
    def schematic_drain(self):
        return self.source if self.swapped else self.drain

    def card(self, name, nodes):
        return f"{name} {' '.join(nodes)} {self.model} {self.parameters}"


def net(node):
    """The net of a node of an RC-extracted netlist, whose pieces are NET__suffix."""
    return node.split("__")[0]


def read(path):
    """MOS devices of the kit's lv models in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    text = path.read_text().replace("\n+", " ")
    devices = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            continue
        if len(fields) < 6:
            raise MeasurementError(f"{path}:{number}: an instance with fewer than four nodes and a model")
        if fields[5] not in MODELS.values():
            continue
        devices.append(Device(fields[0], *fields[1:6], " ".join(fields[6:])))
    if not devices:
        raise MeasurementError(f"{path} holds no {' or '.join(MODELS.values())} device")
    return devices


def schematic_roles(pair=None):
    """Role of each schematic device that is noisy in the evaluation phase, by model, gate net
    and the pair of drain and source nets."""
    roles = {}
    for mos in circuit.devices(pair):
        if mos.gate in ("INP", "INN"):
            role = "input"
        elif mos.name.split("_")[0] in ROLES:
            role = mos.name.split("_")[0]
        else:
            continue
        roles[(mos.model, mos.gate, frozenset((mos.drain, mos.source)))] = (role, mos.drain)
    return roles


def noisy(devices, roles):
    """Extracted devices matching the schematic's noisy devices by their nets, each with its role.
    Every noisy schematic device must have at least one."""
    found = []
    matched = set()
    for device in devices:
        key = (device.model, net(device.gate), frozenset((net(device.drain), net(device.source))))
        if key not in roles:
            continue
        role, drain = roles[key]
        matched.add(key)
        found.append(Device(**{**device.__dict__, "role": role, "swapped": net(device.drain) != drain}))
    missing = [f"{role} (gate {key[1]})" for key, (role, _) in roles.items() if key not in matched]
    if missing:
        raise MeasurementError(f"the extracted netlist has no device for {', '.join(sorted(missing))}")
    return found


def with_sources(path, sources, cell="comparator"):
    """Text of an extracted netlist with more element lines inside its subcircuit."""
    text = Path(path).read_text()
    end = f".ends {cell}"
    if text.count(end) != 1:
        raise MeasurementError(f"{path} does not end subcircuit {cell} exactly once")
    return text.replace(end, "\n".join(sources) + "\n" + end)
