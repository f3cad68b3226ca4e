#!/usr/bin/env python3
# ======================================================================
# split_supplies.py  Standby deck with a supply meter on each block
# ======================================================================
"""Usage: python3 sweeps/split_supplies.py FOLDER

Copies benches/ and the stage's top level into FOLDER, gives every block
instance of finegain and finegain_core its own supply net behind a 0 V
meter, and adds to the standby deck the average current of each meter
over its averaging window, in nA."""

import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TOPS     = ("finegain", "finegain_core")
INSTANCE = re.compile(r"^(x\w+)(\s+)vdd(\s)", re.IGNORECASE)
WINDOW   = "from=5u to=9u"


def split(text):
    """Top level with metered block supplies, and the meters' paths."""
    lines, meters, subcircuit, path = [], [], None, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subcircuit = words[1].lower()
            path = {"finegain": "xdut", "finegain_core": "xdut.xcore"}.get(subcircuit)
        if words and words[0].lower() == ".ends" and subcircuit in TOPS:
            for name in [meter for meter, top in meters if top == subcircuit]:
                lines.append(f"vmeter_{name} vdd vdd_{name} 0")
            subcircuit = None
        match = INSTANCE.match(line)
        if subcircuit in TOPS and match and match.group(1).lower() != "xcore":
            name = match.group(1).lower()
            line = INSTANCE.sub(rf"\g<1>\g<2>vdd_{name}\g<3>", line, count=1)
            meters.append((name, subcircuit))
        lines.append(line)
    if not meters:
        raise ValueError("no block instance on vdd in finegain or finegain_core")
    paths = [("xdut" if top == "finegain" else "xdut.xcore", name) for name, top in meters]
    return "\n".join(lines) + "\n", paths


def measured(deck, paths):
    saves = " ".join(f"i(v.{path}.vmeter_{name})" for path, name in paths)
    lines = [f"save {saves}"]
    marker = "* Parked state"
    if marker not in deck or ".endc" not in deck:
        raise ValueError("the standby deck has no parked-state section or no .endc")
    report = []
    for path, name in paths:
        report += [f"let meter = 0",
                   f"meas tran meter avg i(v.{path}.vmeter_{name}) {WINDOW}",
                   f"let supply_{name}_na = meter*1e9",
                   f'echo "supply_{name}_na = $&supply_{name}_na"']
    deck = deck.replace("tran 1n", "\n".join(lines) + "\ntran 1n", 1)
    return deck.replace(".endc", "\n".join(report) + "\n.endc", 1)


def main(arguments):
    if len(arguments) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(arguments[0])
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(ROOT / "benches", folder / "benches")
    (folder / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "stage_control.spice", folder / "cells")
    try:
        top, paths = split((ROOT / "cells" / "finegain.spice").read_text())
        deck = measured((folder / "benches" / "standby.sp").read_text(), paths)
    except ValueError as error:
        print(f"split_supplies.py: {error}", file=sys.stderr)
        return 1
    (folder / "cells" / "finegain.spice").write_text(top)
    (folder / "benches" / "standby.sp").write_text(deck)
    print(f"split_supplies.py: {len(paths)} meters, "
          f"{', '.join(name for _, name in paths)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
