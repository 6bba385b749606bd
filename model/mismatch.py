"""Offset and current mismatch from the kit's Pelgrom parameters and the simulated gm/Id.

The coefficients are the kit's one-sigma mismatch parameters of the sg13_lv devices (IHP SG13G2
open PDK, ngspice model library, low-voltage MOS mismatch parameters): a threshold shift of
A_VT / sqrt(W L), a mobility factor of A_U / sqrt(W L), and absolute width and length
deviations, each drawn for every device.
"""

import math
import re

KIT = {
    "sg13_lv_nmos": {"a_vt": 3.9e-3 * 1e-6, "a_u": 0.005 * 1e-6, "dw": 4e-9, "dl": 2e-9},
    "sg13_lv_pmos": {"a_vt": 2.2e-3 * 1e-6, "a_u": 0.0033 * 1e-6, "dw": 4e-9, "dl": 2e-9},
}

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$", re.I)


def value(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)


class Device:
    def __init__(self, name, drain, gate, source, model, width, length):
        self.name = name
        self.drain = drain
        self.gate = gate
        self.source = source
        self.model = model
        self.width = width
        self.length = length
        self.gm = None
        self.current = None
        self.path = None

    def channel_nets(self):
        return {self.drain, self.source}

    def sigma_vt(self):
        return KIT[self.model]["a_vt"] / math.sqrt(self.width * self.length)

    def sigma_beta(self):
        kit = KIT[self.model]
        area = math.sqrt(self.width * self.length)
        return math.sqrt((kit["a_u"] / area) ** 2 + (kit["dw"] / self.width) ** 2
                         + (kit["dl"] / self.length) ** 2)

    def relative_current_sigma(self):
        """Sigma of this device's current over its current at its operating point."""
        if self.gm is None or self.current is None or self.current <= 0:
            raise ValueError(f"{self.name}: no operating point")
        return math.hypot(self.gm / self.current * self.sigma_vt(), self.sigma_beta())


def read_subcircuits(text):
    """MOS devices of every subcircuit in a netlist, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    cells = {}
    current = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x") and len(words) > 5 and words[5].lower() in KIT:
            parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in parameters or "l" not in parameters:
                raise ValueError(f"{words[0]} in {current}: no w or l")
            cells[current].append(Device(
                words[0].lower(), words[1].lower(), words[2].lower(), words[3].lower(),
                words[5].lower(), value(parameters["w"]), value(parameters["l"])))
    return cells


def sides(devices, model, gates, ends):
    """Devices on each side of a stage: gate on one of `gates`, one channel end on one of `ends`."""
    result = {net: [] for net in ends}
    for device in devices:
        if device.model != model or device.gate not in gates:
            continue
        touching = device.channel_nets() & set(ends)
        if len(touching) == 1:
            result[touching.pop()].append(device)
    return result


def group_sigma(devices):
    """Sigma of a group's current over its mean, the group being parallel devices."""
    if not devices:
        raise ValueError("empty device group")
    total = sum(device.current for device in devices)
    spread = math.sqrt(sum((device.current * device.relative_current_sigma()) ** 2 for device in devices))
    return spread / total


def gm_over_id(devices):
    total_gm = sum(device.gm for device in devices)
    total_current = sum(device.current for device in devices)
    return total_gm / total_current


def stage_offset(pair, load):
    """Input offset sigma of a pair with its loads, both sides (V), and the stage's gain.

    Each side's current error is referred to the input through the pair's gm/Id.
    """
    if len(pair) != 2 or len(load) != 2 or not all(pair.values()) or not all(load.values()):
        raise ValueError("a stage needs both sides of its pair and of its load")
    pair_groups = list(pair.values())
    load_groups = list(load.values())
    gm_id = sum(gm_over_id(group) for group in pair_groups) / 2
    variance = sum(group_sigma(group) ** 2 for group in pair_groups + load_groups) / gm_id ** 2
    gain = sum(sum(d.gm for d in group) for group in pair_groups) / sum(
        sum(d.gm for d in group) for group in load_groups)
    return math.sqrt(variance), gain


def unit_sigma(devices):
    """Relative current sigma of one unit, over the units given."""
    if not devices:
        raise ValueError("no dac units")
    values = [device.relative_current_sigma() for device in devices]
    return sum(values) / len(values)
