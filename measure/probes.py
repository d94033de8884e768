"""Loop breaks in SPICE subcircuit text, for the stability bench."""

import dataclasses
import re

from .pulses import MeasureError

MOS_PINS = ("d", "g", "s", "b")

# ports that a probed copy adds, in this order
DRIVE, LOAD = "probe_drive", "probe_load"


@dataclasses.dataclass(frozen=True)
class Break:
    """Where a loop is opened.

    The terminal pin of every device of type model in cell whose pin is on net (and,
    with beside, which also touches that net) moves onto a net of its own. moves says
    whether those terminals drive the loop (an amplifier's output) or sense it (a gate).
    """

    cell: str
    net: str
    model: str
    pin: str
    moves: str
    beside: str = ""


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


def logical_lines(text):
    """Lines with continuations joined, and without comments or blank lines."""
    lines = []
    for line in text.split("\n"):
        line = re.sub(r"\s[;$]\s.*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"a continuation with nothing before it: {line!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Every subcircuit of a netlist, by its name in lower case."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"nested subcircuit {words[1]} in {current.name}")
            current = Subcircuit(words[1], [w for w in words[2:] if "=" not in w and w.lower() != "params:"], [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            found.setdefault(current.name.lower(), current)
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise MeasureError(f"subcircuit {current.name} has no .ends")
    return found


def instance(line):
    """(nodes, model) of an X line."""
    words = re.split(r"\s+", line)
    plain = [w for w in words[1:] if "=" not in w]
    if len(plain) < 2 or words[0][0].lower() != "x":
        raise MeasureError(f"not a subcircuit instance: {line!r}")
    return plain[:-1], plain[-1]


def pin_index(known, model, pin):
    if model.lower().startswith("sg13_lv_") and model.lower().endswith("mos"):
        names = MOS_PINS
    elif model.lower() in known:
        names = [port.lower() for port in known[model.lower()].ports]
    else:
        raise MeasureError(f"no pins known for {model}")
    if pin.lower() not in names:
        raise MeasureError(f"{model} has no pin {pin}")
    return names.index(pin.lower())


def probed(known, broken, name):
    """A copy of the cell under a new name, with the loop opened at the break.

    The copy has two more ports, DRIVE and LOAD. The moved terminals sit on one of them,
    and the rest of the net is tied to the other through a 0 V source, so a probe placed
    between the two ports sees the net's own loads on each side.
    """
    cell = known.get(broken.cell.lower())
    if cell is None:
        raise MeasureError(f"no subcircuit {broken.cell} in the netlist")
    taken = {node.lower() for line in cell.lines for node in re.split(r"\s+", line)[1:]}
    if taken & {DRIVE, LOAD}:
        raise MeasureError(f"{cell.name} already has a net named {DRIVE} or {LOAD}")
    moved_to, kept_on = (DRIVE, LOAD) if broken.moves == "driver" else (LOAD, DRIVE)
    if broken.moves not in ("driver", "load"):
        raise MeasureError(f"moves is {broken.moves!r}, not driver or load")

    net, beside = broken.net.lower(), broken.beside.lower()
    lines, moved, others = [], 0, 0
    for line in cell.lines:
        if line[0].lower() == "x":
            nodes, model = instance(line)
            if model.lower() == broken.model.lower():
                index = pin_index(known, model, broken.pin)
                rest = [n.lower() for i, n in enumerate(nodes) if i != index]
                if nodes[index].lower() == net and (not beside or beside in rest):
                    words = re.split(r"\s+", line)
                    words[1 + index] = moved_to
                    line = " ".join(words)
                    moved += 1
        others += net in [w.lower() for w in re.split(r"\s+", line)[1:]]
        lines.append(line)
    if moved == 0:
        raise MeasureError(f"no {broken.pin} of a {broken.model} on {broken.net} in {cell.name}")
    if others == 0:
        raise MeasureError(f"nothing is left on {broken.net} in {cell.name} once the loop is opened")
    lines.append(f"Vprobe_tie {broken.net} {kept_on} 0")
    return "\n".join([f".subckt {name} {' '.join(cell.ports)} {DRIVE} {LOAD}", *lines, f".ends {name}"])


def wrapped(known, parent, child, probed_child, name, exposed=()):
    """A copy of the parent under a new name, using the probed child and passing its
    probe ports out, with some inner nets made ports as well."""
    cell = known.get(parent.lower())
    if cell is None:
        raise MeasureError(f"no subcircuit {parent} in the netlist")
    lines, found = [], 0
    for line in cell.lines:
        if line[0].lower() == "x":
            nodes, model = instance(line)
            if model.lower() == child.lower():
                words = re.split(r"\s+", line)
                words[1 + len(nodes)] = f"{DRIVE} {LOAD} {probed_child}"
                line = " ".join(words)
                found += 1
        lines.append(line)
    if found != 1:
        raise MeasureError(f"{parent} holds {found} instances of {child}, not one")
    nets = {w.lower() for line in cell.lines for w in re.split(r"\s+", line)[1:]}
    for net in exposed:
        if net.lower() not in nets or net.lower() in (p.lower() for p in cell.ports):
            raise MeasureError(f"{net} is not an inner net of {parent}")
    ports = [*cell.ports, DRIVE, LOAD, *exposed]
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}"])


def net_in_parent(known, parent, child, net):
    """The name that the parent's operating point gives to a net of its only child of that type."""
    cell, outer = known[child.lower()], known[parent.lower()]
    found = []
    for line in outer.lines:
        if line[0].lower() == "x":
            nodes, model = instance(line)
            if model.lower() == child.lower():
                found.append((re.split(r"\s+", line)[0], nodes))
    if len(found) != 1:
        raise MeasureError(f"{parent} holds {len(found)} instances of {child}, not one")
    name, nodes = found[0]
    ports = [port.lower() for port in cell.ports]
    if net.lower() in ports:
        return nodes[ports.index(net.lower())].lower()
    return f"{name.lower()}.{net.lower()}"
