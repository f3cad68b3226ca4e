# ======================================================================
# quiet_blocks.py  Block copies with mismatch in one block only
# ======================================================================
"""Usage: python3 sweeps/quiet_blocks.py BLOCK FOLDER

Copies cells/*.spice and the merged extraction of the capacitor array
into FOLDER, and switches the kit's mismatch off in every subcircuit but
those of BLOCK, so that a sampled run shows what BLOCK alone contributes.
"""

import re
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
ARRAY  = ROOT / "build" / "layout" / "capacitor_array.reduced.spice"
BLOCKS = ("ota", "cmfb", "bias", "capacitor_array", "phase_generator", "code_driver")

# ngspice resolves a parameter from the instance's enclosing subcircuits,
# so a local mismatch_factor of 0 reaches every kit device inside.
QUIET = ".param mismatch_factor=0"

SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)


def quieten(text, keep):
    lines, found, pending = [], False, False
    for line in text.splitlines():
        if pending and not line.startswith("+"):
            lines.append(QUIET)
            pending = False
        lines.append(line)
        match = SUBCIRCUIT.match(line)
        if match:
            found = True
            pending = match.group(1).lower() != keep
    if pending:
        lines.append(QUIET)
    if not found:
        raise ValueError("no .subckt line")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2 or argv[0] not in BLOCKS:
        print(__doc__.strip(), file=sys.stderr)
        print(f"BLOCK is one of {', '.join(BLOCKS)}", file=sys.stderr)
        return 2
    keep, folder = argv[0], Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)

    # Only the listed blocks are copied. The levels above them must keep
    # the global factor, or every block inside would inherit their zero.
    sources = {name: ROOT / "cells" / f"{name}.spice" for name in BLOCKS}
    sources["capacitor_array.reduced"] = ARRAY
    for name, path in sources.items():
        if not path.is_file():
            print(f"quiet_blocks.py: missing {path}", file=sys.stderr)
            return 1
        text = path.read_text()
        keep_name = keep if name.split(".")[0] == keep else None
        (folder / f"{name}.spice").write_text(quieten(text, keep_name))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
