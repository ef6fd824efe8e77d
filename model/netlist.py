"""The sense amplifier's devices, grouped by what they do, from the netlist that is simulated."""

import re
from dataclasses import dataclass

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistProblem(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistProblem("not a number: %r" % text)
    return float(match[1]) * SCALE.get(match[2], 1.0)


@dataclass(frozen=True)
class Device:
    name: str
    kind: str                   # nmos or pmos
    drain: str
    gate: str
    source: str
    width_um: float             # all fingers
    length_um: float
    fingers: int
    copies: int

    @property
    def area_um2(self):
        return self.copies * self.width_um * self.length_um


@dataclass(frozen=True)
class Group:
    """Devices in parallel that act as one, such as the fingers of M1 split by extraction."""

    devices: tuple

    @property
    def kind(self):
        return self.devices[0].kind

    @property
    def width_um(self):
        return sum(device.copies * device.width_um for device in self.devices)

    @property
    def length_um(self):
        return self.devices[0].length_um

    @property
    def fingers(self):
        return sum(device.copies * device.fingers for device in self.devices)

    @property
    def area_um2(self):
        return sum(device.area_um2 for device in self.devices)

    @property
    def count(self):
        return sum(device.copies for device in self.devices)


def subcircuit(text, name):
    """The MOS devices of one subcircuit; the first definition counts, as in ngspice."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    inside, devices = False, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
            continue
        if inside and head.startswith(".ends"):
            return devices
        if inside and head.startswith("x") and len(words) > 5:
            model = words[5].lower()
            if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                continue
            settings = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            devices.append(Device(
                name=words[0], kind=model[-4:],
                drain=words[1].lower(), gate=words[2].lower(), source=words[3].lower(),
                width_um=number(settings.get("w", "0")) * 1e6,
                length_um=number(settings.get("l", "0")) * 1e6,
                fingers=int(round(number(settings.get("ng", "1")))),
                copies=int(round(number(settings.get("m", "1"))))))
    if inside:
        raise NetlistProblem("subcircuit %s has no .ends" % name)
    raise NetlistProblem("no subcircuit %s in the netlist" % name)


# role: (kind, gate, the two channel nets); nets as in cells/sense_amp.sch, lower case
ROLES = {
    "pair_inp": ("nmos", "inp", {"x", "cs"}),
    "pair_inn": ("nmos", "inn", {"y", "cs"}),
    "diode": ("pmos", "y", {"y", "vddp"}),
    "mirror": ("pmos", "y", {"x", "vddp"}),
    "output": ("pmos", "x", {"pd", "vddp"}),
    "sink_fast": ("nmos", "vbnf", {"osf", "vss"}),
    "sink_lowpower": ("nmos", "vbnl", {"osl", "vss"}),
}


def sense_amp_groups(devices):
    groups = {}
    for role, (kind, gate, channel) in ROLES.items():
        members = tuple(device for device in devices
                        if device.kind == kind and device.gate == gate and {device.drain, device.source} == channel)
        if not members:
            raise NetlistProblem("the sense amplifier has no %s device (%s, gate %s, channel %s)"
                                 % (role, kind, gate, "/".join(sorted(channel))))
        if len({device.length_um for device in members}) > 1:
            raise NetlistProblem("the %s devices differ in length" % role)
        groups[role] = Group(members)
    return groups
