#!/usr/bin/env python3
# ======================================================================
# netlist_to_spice.py  Gate-level Verilog to a SPICE subcircuit
# ======================================================================
"""Usage: python3 logic/netlist_to_spice.py NETLIST SPICE --ports "clk p1 gain3 ..."
                 [--cells LIBRARY] [--rtl SOURCE ...]

NETLIST is the flow's final gate-level netlist, LIBRARY the SPICE of the
standard cells (default: the kit's sky130_fd_sc_hd), and SOURCE the RTL
files whose digests go into the header (default: those of the stage
control logic). The subcircuit takes the module's name and the ports vdd,
vss and then --ports, which must name every bit of the module's ports once
(gain[3] as gain3)."""

import argparse
import hashlib
import os
import re
import sys
from pathlib import Path

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RTL       = ["logic/gain_register.sv", "logic/power_down.sv", "logic/stage_control.sv"]

SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}

TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<comment>//[^\n]*|/\*.*?\*/)
    | (?P<escaped>\\\S+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<number>\d+'[bodhBODH][0-9a-fA-FxXzZ_]+|\d+)
    | (?P<symbol>[()\[\]{}:;,.=])
""", re.VERBOSE | re.DOTALL)

GENERATED = """\
* ======================================================================
* {target}  Gate-level {module} of kit standard cells
* ======================================================================
* Generated file, do not edit. Written by logic/netlist_to_spice.py
* (make register) from the final netlist of the OpenROAD flow
* (6_final.v), physical-only cells left out.
{sources}
* Cells: {cells}
"""


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------
# Verilog reading
# ----------------------------------------------------------------------

def tokens(text, source):
    position, line = 0, 1
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{source}, line {line}: cannot read '{text[position:position + 20]}'")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        if kind not in ("space", "comment"):
            found.append((kind, value, line))
        line += value.count("\n") if kind in ("space", "comment") else 0
        position = match.end()
    return found


class Reader:
    def __init__(self, text, source):
        self.items = tokens(text, source)
        self.index = 0
        self.source = source

    def where(self):
        line = self.items[min(self.index, len(self.items) - 1)][2] if self.items else 0
        return f"{self.source}, line {line}"

    def peek(self):
        return self.items[self.index][1] if self.index < len(self.items) else None

    def take(self, expected=None, kind=None):
        if self.index >= len(self.items):
            raise NetlistError(f"{self.source}: the file ends early")
        item_kind, value, _ = self.items[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"{self.where()}: '{expected}' expected, '{value}' found")
        if kind is not None and item_kind != kind:
            raise NetlistError(f"{self.where()}: a {kind} expected, '{value}' found")
        self.index += 1
        return value

    def number(self):
        value = self.take(kind="number")
        if not value.isdigit():
            raise NetlistError(f"{self.where()}: '{value}' is not an index")
        return int(value)


def read_range(reader):
    if reader.peek() != "[":
        return None
    reader.take("[")
    high = reader.number()
    reader.take(":")
    low = reader.number()
    reader.take("]")
    return (high, low)


def bits(name, span):
    if span is None:
        return [(name, None)]
    high, low = span
    step = -1 if high >= low else 1
    return [(name, index) for index in range(high, low + step, step)]


def read_connection(reader, declared):
    if reader.peek() == ")":
        return None
    if reader.peek() == "{" or reader.items[reader.index][0] == "number":
        raise NetlistError(f"{reader.where()}: constants and concatenations are not supported")
    name = reader.take(kind="name")
    if name not in declared:
        raise NetlistError(f"{reader.where()}: net '{name}' is not declared")
    index = None
    if reader.peek() == "[":
        reader.take("[")
        index = reader.number()
        reader.take("]")
    span = declared[name]["range"]
    if (span is None) != (index is None):
        raise NetlistError(f"{reader.where()}: '{name}' is used with the wrong width")
    if index is not None and index not in [bit for _, bit in bits(name, span)]:
        raise NetlistError(f"{reader.where()}: '{name}[{index}]' is outside its range")
    return (name, index)


def read_module(text, source):
    reader = Reader(text, source)
    reader.take("module")
    module = reader.take(kind="name")
    ports = []
    reader.take("(")
    while reader.peek() != ")":
        ports.append(reader.take(kind="name"))
        if reader.peek() == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")

    declared = {}
    instances = []
    while reader.peek() != "endmodule":
        word = reader.take(kind="name")
        if word in ("input", "output", "inout", "wire"):
            span = read_range(reader)
            while True:
                name = reader.take(kind="name")
                if word == "wire" and name in declared:
                    declared[name]["range"] = declared[name]["range"] or span
                elif name in declared:
                    raise NetlistError(f"{reader.where()}: '{name}' is declared twice")
                else:
                    declared[name] = {"kind": word, "range": span}
                if reader.peek() != ",":
                    break
                reader.take(",")
            reader.take(";")
        elif word == "assign":
            raise NetlistError(f"{reader.where()}: assign statements are not supported")
        else:
            instance = reader.take(kind="name")
            reader.take("(")
            pins = {}
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.take(kind="name")
                reader.take("(")
                if pin in pins:
                    raise NetlistError(f"{reader.where()}: pin {pin} of {instance} is connected twice")
                pins[pin] = read_connection(reader, declared)
                reader.take(")")
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            instances.append({"cell": word, "name": instance, "pins": pins, "where": reader.where()})
    reader.take("endmodule")
    if reader.peek() is not None:
        raise NetlistError(f"{reader.where()}: text after endmodule")

    for port in ports:
        if port not in declared or declared[port]["kind"] == "wire":
            raise NetlistError(f"{source}: port '{port}' has no direction")
    return module, ports, declared, instances


# ----------------------------------------------------------------------
# Cell library
# ----------------------------------------------------------------------

def read_cells(path):
    cells = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = fields[2:]
    if not cells:
        raise NetlistError(f"{path} holds no subcircuit")
    return cells


# ----------------------------------------------------------------------
# SPICE writing
# ----------------------------------------------------------------------

def spice_name(text):
    # Yosys names its own nets _0_, _1_ and on. Stripped, they would read as
    # node 0, the ground, so a name that starts with a digit is prefixed.
    name = re.sub(r"[^A-Za-z0-9_]+", "_", text).strip("_")
    return name if name and not name[0].isdigit() else f"n_{name}"


def convert(text, source, cells, order):
    module, ports, declared, instances = read_module(text, source)

    port_bits = {f"{name}{'' if index is None else index}": (name, index)
                 for port in ports for name, index in bits(port, declared[port]["range"])}
    if sorted(order) != sorted(port_bits) or len(set(order)) != len(order):
        raise NetlistError(f"{source}: the ports given ({' '.join(order)}) are not "
                           f"the module's bits ({' '.join(sorted(port_bits))})")
    names = {bit: spice for spice, bit in port_bits.items()}

    def net(bit):
        if bit not in names:
            name, index = bit
            spice = spice_name(name if index is None else f"{name}_{index}")
            if spice in names.values():
                raise NetlistError(f"{source}: net {name}{'' if index is None else f'[{index}]'} "
                                   f"and another net would both be {spice} in SPICE")
            names[bit] = spice
        return names[bit]

    lines = []
    used = {}
    counts = {}
    for instance in instances:
        cell = instance["cell"]
        if cell not in cells:
            raise NetlistError(f"{instance['where']}: cell {cell} is not in the library")
        signals = [pin for pin in cells[cell] if pin not in SUPPLIES]

        # Taps, fill and decaps have no signal pin and carry no logic
        if not signals:
            continue

        pins = instance["pins"]
        extra = set(pins) - set(signals)
        missing = set(signals) - set(pins)
        if extra or missing:
            raise NetlistError(f"{instance['where']}: {instance['name']} ({cell}) has pins "
                               f"{sorted(pins)}, the library {signals}")

        name = "X" + spice_name(instance["name"])
        if name in used:
            raise NetlistError(f"{instance['where']}: {instance['name']} and {used[name]} "
                               f"both become {name}")
        used[name] = instance["name"]

        nets = []
        for pin in cells[cell]:
            if pin in SUPPLIES:
                nets.append(SUPPLIES[pin])
            elif pins[pin] is None:
                nets.append(f"{name}_{pin}_open")
            else:
                nets.append(net(pins[pin]))
        lines.append(" ".join([name, *nets, cell]))
        counts[cell] = counts.get(cell, 0) + 1

    if not lines:
        raise NetlistError(f"{source}: no logic cell in {module}")
    spice_nets = {}
    for bit, spice in names.items():
        if spice in spice_nets and spice_nets[spice] != bit:
            raise NetlistError(f"{source}: nets {spice_nets[spice]} and {bit} both become {spice}")
        spice_nets[spice] = bit
    if set(spice_nets) & {"vdd", "vss"}:
        raise NetlistError(f"{source}: a signal is named vdd or vss")

    body = [f".subckt {module} vdd vss {' '.join(order)}", *lines, f".ends {module}"]
    return module, body, counts


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("spice")
    parser.add_argument("--ports", required=True)
    parser.add_argument("--cells", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS))
    parser.add_argument("--rtl", nargs="+", default=RTL)
    options = parser.parse_args(arguments)
    target = Path(options.spice)

    try:
        digests = [(rtl, hashlib.sha256(Path(rtl).read_bytes()).hexdigest()) for rtl in options.rtl]
        cells = read_cells(options.cells)
        module, body, counts = convert(Path(options.netlist).read_text(), options.netlist,
                                       cells, options.ports.split())
    except (OSError, NetlistError) as error:
        # An older netlist is removed, so that no bench simulates it.
        target.unlink(missing_ok=True)
        print(f"netlist_to_spice.py: {error}", file=sys.stderr)
        return 1

    summary = ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items()))
    sources = "\n".join(f"* RTL {rtl} sha256 {digest}" for rtl, digest in digests)
    header = GENERATED.format(target=target.name, module=module, sources=sources, cells=summary)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + "\n" + "\n".join(body) + "\n")
    print(f"{target}: {sum(counts.values())} cells ({summary})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
