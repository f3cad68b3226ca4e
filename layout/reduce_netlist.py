# ======================================================================
# reduce_netlist.py  Parallel devices of an extraction merged
# ======================================================================
"""Usage, from the project's root: python3 -m layout.reduce_netlist [EXTRACTED] [REDUCED]

It runs as a module, so that it reads SPICE with the gainmodel package's reader."""

import re
import sys
from pathlib import Path

from gainmodel.netlist import NetlistError, logical_lines, number, split_card

EXTRACTED = "build/extracted/capacitor_array.spice"
REDUCED   = "build/layout/capacitor_array.reduced.spice"

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
MIM    = re.compile(r"sky130_fd_pr__cap_mim_m[34]_[12]$")

AREAS   = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def spice(figure):
    return f"{figure:.6g}"


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_device(where, line):
    # A parameter given twice fails: its merged device would keep one value.
    label, positional, parameters = split_card(where, line, repeated="fail")
    if len(positional) < 2:
        raise NetlistError(f"{where}: a device needs nets and a model, in '{line}'")
    model, nets = positional[-1], positional[:-1]

    if MOSFET.match(model):
        kind, needed = "mosfet", ("w", "l") + AREAS
        if len(nets) != 4:
            raise NetlistError(f"{where}: MOSFET '{label}' has {len(nets)} nets, not 4")
    elif MIM.match(model):
        kind, needed = "mim", ("w", "l")
        if len(nets) != 2:
            raise NetlistError(f"{where}: MIM unit '{label}' has {len(nets)} nets, not 2")
    else:
        raise NetlistError(f"{where}: model '{model}' is neither a MOSFET nor a MIM unit")
    missing = [name for name in needed if name not in parameters]
    if missing:
        raise NetlistError(f"{where}: '{label}' has no {', '.join(missing)}")

    count = number(parameters.pop("m", "1"), where)
    if "mult" in parameters and number(parameters.pop("mult"), where) != count:
        raise NetlistError(f"{where}: '{label}' has mult unlike m")
    if count < 1 or count != int(count):
        raise NetlistError(f"{where}: '{label}' has m = {count}, not a whole count")
    return {"name": label, "kind": kind, "model": model, "nets": nets,
            "parameters": parameters, "count": int(count)}


def read_capacitor(where, line):
    tokens = line.split()
    if len(tokens) != 4:
        raise NetlistError(f"{where}: a capacitor needs a name, two nets and a value, in '{line}'")
    name, first, second, text = tokens
    return {"name": name, "nets": (first, second), "farads": number(text, where)}


# ----------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------

def device_key(device, where):
    parameters = device["parameters"]
    size = (number(parameters["w"], where), number(parameters["l"], where))
    others = tuple(sorted((name, text) for name, text in parameters.items()
                          if name not in ("w", "l") + AREAS))
    nets = device["nets"]
    if device["kind"] == "mosfet":
        drain, gate, source, bulk = nets
        nets = (tuple(sorted((drain, source))), gate, bulk)
    else:
        nets = tuple(nets)
    return (device["model"], nets, size, others)


def merge_devices(group):
    first = group[0]
    total = sum(device["count"] for device in group)
    parameters = dict(first["parameters"])
    if first["kind"] == "mosfet":
        sums = dict.fromkeys(AREAS, 0.0)
        for device in group:
            swapped = device["nets"][0] != first["nets"][0]
            for name in AREAS:
                own = SWAPPED[name] if swapped else name
                sums[name] += device["count"] * number(device["parameters"][own], device["where"])
        for name in AREAS:
            parameters[name] = spice(sums[name] / total)

    # The kit's m sizes the instance and its mult scales only the mismatch
    # spread, so both are set to draw one sample with the spread of the sum.
    fields = [first["name"], *first["nets"], first["model"]]
    fields += [f"{name}={text}" for name, text in parameters.items()]
    if total > 1:
        fields += [f"m={total}", f"mult={total}"]
    return " ".join(fields)


def reduce_subcircuit(body):
    groups = {}
    capacitors = {}
    for where, kind, item in body:
        if kind == "device":
            item["where"] = where
            groups.setdefault(device_key(item, where), []).append(item)
        else:
            pair = tuple(sorted(item["nets"]))
            if pair in capacitors:
                capacitors[pair]["farads"] += item["farads"]
            else:
                capacitors[pair] = dict(item)

    lines = [merge_devices(group) for group in groups.values()]
    lines += [f"{item['name']} {item['nets'][0]} {item['nets'][1]} {spice(item['farads'])}"
              for item in capacitors.values()]

    counts = {"mosfet": [0, 0], "mim": [0, 0], "capacitor": [0, len(capacitors)]}
    counts["capacitor"][0] = sum(1 for _, kind, _ in body if kind == "capacitor")
    for group in groups.values():
        kind = group[0]["kind"]
        counts[kind][0] += sum(device["count"] for device in group)
        counts[kind][1] += 1
    return lines, counts


# ----------------------------------------------------------------------
# Whole file
# ----------------------------------------------------------------------

def reduce_netlist(text, source):
    output = [f"* parallel devices merged by layout/reduce_netlist.py from {source}"]
    summary = []
    body = None
    # Comments and blank lines come through, for the header is copied.
    for where, line in logical_lines(text, source, comments=True):
        lowered = line.lower()
        if not line or line.startswith("*"):
            if body is None:
                output.append(line)
            continue
        if lowered.startswith(".subckt"):
            if body is not None:
                raise NetlistError(f"{where}: a subcircuit opens inside another")
            output.append(line)
            body = []
            name = line.split()[1] if len(line.split()) > 1 else ""
            continue
        if lowered.startswith(".ends"):
            if body is None:
                raise NetlistError(f"{where}: .ends closes no subcircuit")
            lines, counts = reduce_subcircuit(body)
            output += lines
            output.append(line)
            summary.append((name, counts))
            body = None
            continue
        if body is None:
            raise NetlistError(f"{where}: '{line}' stands outside a subcircuit")
        if lowered.startswith("x"):
            body.append((where, "device", read_device(where, line)))
        elif lowered.startswith("c"):
            body.append((where, "capacitor", read_capacitor(where, line)))
        else:
            raise NetlistError(f"{where}: '{line}' is neither a device nor a capacitor")
    if body is not None:
        raise NetlistError(f"{source}: the last subcircuit has no .ends")
    if not summary:
        raise NetlistError(f"{source}: the file holds no subcircuit")
    return "\n".join(output) + "\n", summary


def main(arguments):
    source = Path(arguments[0] if arguments else EXTRACTED)
    target = Path(arguments[1] if len(arguments) > 1 else REDUCED)
    try:
        text, summary = reduce_netlist(source.read_text(), source)
    except (OSError, NetlistError) as error:
        # An older netlist is removed, so that no bench simulates it.
        target.unlink(missing_ok=True)
        print(f"reduce_netlist.py: {error}", file=sys.stderr)
        return 1

    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    for name, counts in summary:
        print(f"{name}: " + ", ".join(
            f"{before} {label} into {after}"
            for label, (before, after) in (("MOSFETs", counts["mosfet"]),
                                           ("MIM units", counts["mim"]),
                                           ("capacitors", counts["capacitor"]))))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
