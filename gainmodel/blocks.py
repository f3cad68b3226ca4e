# ======================================================================
# blocks.py  Block runs in ngspice and their printed figures
# ======================================================================

import math
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)

# ngspice goes on after most errors and still exits with 0, so its log
# is searched for these words as well.
TROUBLE = re.compile(r"error|abort|timestep too small|singular matrix|no convergence|"
                     r"could not find|unknown subckt|cannot|fatal", re.IGNORECASE)


class BlockError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def read_figures(text, required=(), source="block run"):
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise BlockError(f"{source}, line {number}: {name} is not a number ({value})")
        if name in figures:
            raise BlockError(f"{source}, line {number}: {name} is printed twice")
        figures[name] = float(value)
        if not math.isfinite(figures[name]):
            raise BlockError(f"{source}, line {number}: {name} is not finite")
    missing = [name for name in required if name not in figures]
    if missing:
        raise BlockError(f"{source} did not print {', '.join(missing)}")
    return figures


def check_log(text, source):
    for number, line in enumerate(text.splitlines(), start=1):
        if FIGURE.match(line.strip()):
            continue
        if TROUBLE.search(line):
            raise BlockError(f"{source}, line {number}: {line.strip()}")


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def compose_deck(deck, header, netlist, parameters=None):
    """The deck's own title, then the corner and the cells, then its body
    with every relative include made absolute."""
    deck = Path(deck).resolve()
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise BlockError(f"deck {deck} has no title line")

    text = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    for name, value in (parameters or {}).items():
        if not math.isfinite(value):
            raise BlockError(f"parameter {name} of deck {deck.name} is not finite")
        text.append(f".param {name} = {value:.9g}")

    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        text.append(line)
    return "\n".join(text) + "\n"


def run_deck(deck, folder, name, header, netlist, parameters=None, required=(), products=()):
    """Runs one deck in folder and returns its printed figures. products
    are the files that it writes, which must be new."""
    folder = Path(folder)
    run = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    run.write_text(compose_deck(deck, header, netlist, parameters))
    for product in products:
        (folder / product).unlink(missing_ok=True)

    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BlockError(f"ngspice stopped with status {result.returncode} on {run} (log {log})")
    check_log(text, f"{log}")
    for product in products:
        if not (folder / product).is_file():
            raise BlockError(f"{run} did not write {product}")
    return read_figures(text, required, f"{log}")
