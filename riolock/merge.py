"""Merged unit transistors"""

import re
from dataclasses import dataclass

TRANSISTOR = re.compile(r"^[Nn]\S*$")
PARAMETER = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
WHOLE = re.compile(r"^\d+$")


@dataclass
class Merged:
    """Netlist text after merging, with the unit instances that went into merged devices and
    the devices they became."""

    text: str
    units: int
    devices: int

    def summary(self):
        return f"merged {self.units} unit instances into {self.devices}"


def _key(fields):
    """Nodes, model and every parameter but nfin, or None for a line that is not a plain unit."""
    if len(fields) < 6 or not TRANSISTOR.match(fields[0]):
        return None, None
    nodes, model, rest = fields[1:5], fields[5], fields[6:]
    parameters = {}
    for field in rest:
        found = PARAMETER.match(field)
        if not found or found.group(1).lower() in parameters:
            return None, None
        parameters[found.group(1).lower()] = found.group(2).lower()
    fins = parameters.pop("nfin", None)
    if fins is None or not WHOLE.match(fins):
        return None, None
    key = (tuple(node.lower() for node in nodes), model.lower(), tuple(sorted(parameters.items())))
    return key, int(fins)


def _with_fins(line, fins):
    return re.sub(r"(\snfin=)\d+(?=\s|$)", rf"\g<1>{fins}", line, count=1, flags=re.I)


def merge_units(text):
    """Netlist text with identical transistors in parallel merged, within each subcircuit, into
    one instance of their summed nfin, named after the first of them.

    Only single-line instances of a whole nfin are merged, and only with instances of the same
    four nodes, model and other parameters. Lines outside a subcircuit stay as they are.
    """
    if re.search(r"delvtrand", text, re.I):
        raise ValueError("the netlist carries delvtrand (mismatch), whose units must stay apart")
    lines = text.splitlines()

    # Group the units of each subcircuit
    groups = {}
    inside = None
    for index, line in enumerate(lines):
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            inside = index
            continue
        if head == ".ends":
            inside = None
            continue
        if inside is None:
            continue
        following = lines[index + 1].lstrip() if index + 1 < len(lines) else ""
        if following.startswith("+"):
            continue
        key, fins = _key(fields)
        if key is not None:
            groups.setdefault((inside, key), []).append((index, fins))

    # Keep the first unit with the summed fins, drop the rest
    dropped = set()
    units = devices = 0
    for members in groups.values():
        if len(members) < 2:
            continue
        first = members[0][0]
        lines[first] = _with_fins(lines[first], sum(fins for _, fins in members))
        dropped.update(index for index, _ in members[1:])
        units += len(members)
        devices += 1
    kept = [line for index, line in enumerate(lines) if index not in dropped]
    ending = "\n" if text.endswith("\n") else ""
    return Merged("\n".join(kept) + ending, units, devices)
