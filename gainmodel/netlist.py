# ======================================================================
# netlist.py  Capacitors of a SPICE netlist, and the project's SPICE reader
# ======================================================================
# logical_lines, split_card and number read SPICE for layout/reduce_netlist.py
# too, which imports them from here.

import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$",
                    re.IGNORECASE)
SCALE  = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1",)


class NetlistError(ValueError):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


@dataclass
class Device:
    name:       str
    nets:       tuple
    model:      str
    parameters: dict
    where:      str


@dataclass
class Subcircuit:
    name:    str
    ports:   tuple
    devices: list = field(default_factory=list)


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def logical_lines(text, source, comments=False):
    """Yields (where, line) for each line of SPICE text, stripped, with its
    continuation lines ('+') joined; where names the source and the first
    line. Blank and comment lines ('*') are skipped, so that a continuation
    line after one goes on with the line before it. With comments=True they
    are yielded as lines of their own, for a caller that copies them, and a
    continuation line after one goes on with that comment or blank."""
    pending = None
    for count, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not comments and (not line or line.startswith("*")):
            continue
        if line.startswith("+"):
            if pending is None:
                raise NetlistError(f"{source}, line {count}: a continuation line follows nothing")
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (f"{source}, line {count}", line)
    if pending is not None:
        yield pending


def split_card(where, line, repeated="last"):
    """Splits a device line into its name, its positional fields and its
    parameters (name=value, names in lower case), which must all follow the
    positional fields. A parameter given twice keeps its last value with
    repeated="last", and fails with repeated="fail"."""
    if repeated not in ("last", "fail"):
        raise ValueError(f"repeated is 'last' or 'fail', not {repeated!r}")
    tokens = line.split()
    positional, parameters = [], {}
    for token in tokens[1:]:
        if "=" in token:
            name, _, text = token.partition("=")
            name = name.lower()
            if not name or not text:
                raise NetlistError(f"{where}: parameter '{token}' has no name or no value")
            if repeated == "fail" and name in parameters:
                raise NetlistError(f"{where}: parameter '{token}' is given twice")
            parameters[name] = text
        elif parameters:
            raise NetlistError(f"{where}: '{token}' stands among the parameters with no value")
        else:
            positional.append(token)
    return tokens[0], positional, parameters


def read_device(where, line):
    name, positional, parameters = split_card(where, line)
    kind = name[0].lower()
    if kind == "c":
        if len(positional) != 3:
            raise NetlistError(f"{where}: a capacitor needs two nets and a value")
        value = number(positional[2], where)
        return Device(name, tuple(positional[:2]), "", {"c": value}, where)
    if kind == "x":
        if len(positional) < 2:
            raise NetlistError(f"{where}: an instance needs nets and a subcircuit")
        return Device(name, tuple(positional[:-1]), positional[-1], parameters, where)
    return Device(name, tuple(positional), "", parameters, where)


def read_netlist(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"netlist {path} cannot be read ({error.__class__.__name__})")

    subcircuits, current = {}, None
    for where, line in logical_lines(text, str(path)):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: subcircuit {current.name} has no .ends")
            tokens = line.split()
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = tuple(token for token in tokens[2:] if "=" not in token)
            current = Subcircuit(tokens[1], ports)
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if current.name in subcircuits:
                raise NetlistError(f"{where}: subcircuit {current.name} is defined twice")
            subcircuits[current.name] = current
            current = None
        elif word.startswith("."):
            if current is not None and word not in (".param",):
                raise NetlistError(f"{where}: '{word}' inside subcircuit {current.name}")
        elif current is not None:
            current.devices.append(read_device(where, line))
    if current is not None:
        raise NetlistError(f"netlist {path} ends inside subcircuit {current.name}")
    if not subcircuits:
        raise NetlistError(f"netlist {path} holds no subcircuit")
    return subcircuits


def subcircuit(netlist, name):
    if name not in netlist:
        raise NetlistError(f"the netlist has no subcircuit {name} (it has {', '.join(netlist)})")
    return netlist[name]


# ----------------------------------------------------------------------
# Capacitances
# ----------------------------------------------------------------------

def pair(first, second):
    return (first, second) if first <= second else (second, first)


@dataclass
class Capacitances:
    """MIM units and other capacitors of one subcircuit, by net pair.
    units[pair] is a list of (count, capacitance of one unit)."""
    units:  dict
    wiring: dict

    def unit_count(self, first, second):
        return sum(count for count, _ in self.units.get(pair(first, second), []))

    def unit_capacitance(self, first, second):
        return sum(count * value for count, value in self.units.get(pair(first, second), []))

    def wire(self, first, second):
        return self.wiring.get(pair(first, second), 0.0)

    def between(self, first, second):
        return self.unit_capacitance(first, second) + self.wire(first, second)

    def wiring_of(self, net):
        found = defaultdict(float)
        for (first, second), value in self.wiring.items():
            if net == first:
                found[second] += value
            elif net == second:
                found[first] += value
        return dict(found)

    def neighbours(self, net):
        found = defaultdict(float)
        for table in (self.wiring, {key: sum(c * v for c, v in values)
                                    for key, values in self.units.items()}):
            for (first, second), value in table.items():
                if net == first:
                    found[second] += value
                elif net == second:
                    found[first] += value
        return dict(found)


def capacitances(circuit, kit):
    units, wiring = defaultdict(list), defaultdict(float)
    for device in circuit.devices:
        kind = device.name[0].lower()
        if kind == "c":
            first, second = device.nets
            if first != second:
                wiring[pair(first, second)] += device.parameters["c"]
        elif kind == "x" and device.model in MIM_MODELS:
            if len(device.nets) != 2:
                raise NetlistError(f"{device.where}: a MIM capacitor needs two nets")
            try:
                width = number(device.parameters["w"], device.where)
                length = number(device.parameters["l"], device.where)
            except KeyError:
                raise NetlistError(f"{device.where}: a MIM capacitor needs w and l")
            count = number(device.parameters.get("m", "1"), device.where)
            if count < 1 or count != int(count):
                raise NetlistError(f"{device.where}: m={count:g} is no count of units")
            first, second = device.nets
            if first != second:
                units[pair(first, second)].append((int(count), kit.mim(width, length)))
    return Capacitances(dict(units), dict(wiring))
