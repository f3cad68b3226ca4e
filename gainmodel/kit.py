# ======================================================================
# kit.py  MIM unit and its mismatch from the kit's models
# ======================================================================

import ast
import math
import operator
import re
from dataclasses import dataclass
from pathlib import Path

# ----------------------------------------------------------------------
# Where the kit keeps the MIM capacitor
# ----------------------------------------------------------------------

# The model of sky130_fd_pr__cap_mim_m3_1 in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice:
#   wc = w + sw_cap_mim_dw*1e6, lc = l + sw_cap_mim_dw*1e6
#   c  = sw_cap_mim_ca*wc*lc*(1 + mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1,1)
#                                 *sw_mm_cmim/sqrt(wc*lc*mult))
MODEL_FILE     = "models_capacitors.spice"
MODEL_TEXT     = ("wc = {w+sw_cap_mim_dw*1e6}",
                  "sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)"
                  "*sw_mm_cmim/sqrt(wc*lc*mult))")
MISMATCH_FILE  = "models_global.spice"
MISMATCH_NAME  = "sw_mm_cmim"
AREA_NAME      = "sw_cap_mim_ca"
EDGE_NAME      = "sw_cap_mim_dw"
CORNER_FILE    = re.compile(r"parameters_cap_\w+\.spice$")

PARAMETER = re.compile(r"^\s*(?:\.param\s+|\+\s*)?([A-Za-z_]\w*)\s*=\s*(.+?)\s*(?:;.*)?$")
INCLUDE   = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class KitError(ValueError):
    pass


@dataclass
class Kit:
    area_capacitance: float    # F per square micrometre
    edge:             float    # um added to w and l
    mismatch:         float    # relative sigma times the square root of the area in um^2
    mismatch_factor:  float

    def mim(self, width, length):
        return self.area_capacitance * (width + self.edge) * (length + self.edge)

    def mim_sigma(self, width, length, mult=1):
        """Relative sigma of one instance drawn with the given mult."""
        area = (width + self.edge) * (length + self.edge)
        return self.mismatch_factor * self.mismatch / math.sqrt(area * mult)

    def unit_sigma(self, capacitance):
        """Relative sigma of one unit of this capacitance."""
        return self.mismatch_factor * self.mismatch / math.sqrt(capacitance / self.area_capacitance)


# ----------------------------------------------------------------------
# Expressions of the kit's parameter files
# ----------------------------------------------------------------------

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, known, where):
    """Value of a kit expression at the nominal point. The statistical
    functions stand for their mean, which holds only while the header
    switches Monte Carlo off, as read_kit makes sure."""
    expression = text.replace("{", "(").replace("}", ")")

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in known:
                raise KitError(f"{where}: {node.id} is not known")
            return known[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            if node.func.id.upper() in ("GAUSS", "AGAUSS"):
                return 0.0
            if node.func.id.upper() == "EXP":
                return math.exp(value(node.args[0]))
        raise KitError(f"{where}: cannot evaluate '{text}'")

    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise KitError(f"{where}: '{text}' is no expression")
    return value(tree)


def parameters(path, known, wanted):
    found = {}
    for count, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if line.lstrip().startswith("*"):
            continue
        match = PARAMETER.match(line)
        if match and match.group(1) in wanted:
            found[match.group(1)] = evaluate(match.group(2), known, f"{path}, line {count}")
    return found


# ----------------------------------------------------------------------
# Reading the corner's header
# ----------------------------------------------------------------------

def read_kit(header):
    header = Path(header)
    if not header.is_file():
        raise KitError(f"header {header} does not exist")

    known, includes = {}, []
    for count, line in enumerate(header.read_text().splitlines(), start=1):
        include = INCLUDE.match(line)
        if include:
            path = Path(include.group(1))
            includes.append(path if path.is_absolute() else header.parent / path)
            continue
        if line.lower().startswith(".param"):
            match = PARAMETER.match(line)
            if not match:
                raise KitError(f"{header}, line {count}: '{line}' is no parameter")
            known[match.group(1)] = evaluate(match.group(2), known, f"{header}, line {count}")

    for switch in ("MC_MM_SWITCH", "MC_PR_SWITCH"):
        if known.get(switch) != 0:
            raise KitError(f"{header} sets {switch} to {known.get(switch)}, and the model "
                           f"takes the kit's nominal values with the switch at 0")
    for name in ("corner_factor", "process_mc_factor", "mismatch_factor"):
        if name not in known:
            raise KitError(f"{header} does not set {name}")

    def one(predicate, label):
        chosen = [path for path in includes if predicate(path)]
        if len(chosen) != 1:
            raise KitError(f"{header} includes {len(chosen)} files of {label}")
        if not chosen[0].is_file():
            raise KitError(f"{chosen[0]} does not exist")
        return chosen[0]

    model = one(lambda path: path.name == MODEL_FILE, "capacitor models")
    text = re.sub(r"\s+", "", model.read_text())
    for piece in MODEL_TEXT:
        if re.sub(r"\s+", "", piece) not in text:
            raise KitError(f"{model} no longer holds the MIM formula '{piece}'")

    corner = parameters(one(lambda path: CORNER_FILE.search(path.name), "capacitor corners"),
                        known, (AREA_NAME, EDGE_NAME))
    mismatch = parameters(one(lambda path: path.name == MISMATCH_FILE, "global models"),
                          known, (MISMATCH_NAME,))
    missing = [name for name, table in ((AREA_NAME, corner), (EDGE_NAME, corner),
                                        (MISMATCH_NAME, mismatch)) if name not in table]
    if missing:
        raise KitError(f"the kit's files do not set {', '.join(missing)}")

    return Kit(area_capacitance=corner[AREA_NAME], edge=corner[EDGE_NAME] * 1e6,
               mismatch=mismatch[MISMATCH_NAME], mismatch_factor=known["mismatch_factor"])
