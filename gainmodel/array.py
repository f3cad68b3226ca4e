# ======================================================================
# array.py  Merged capacitor array, charge transfer per code
# ======================================================================

from dataclasses import dataclass, replace

import numpy as np

from .netlist import NetlistError

CODES                = 16
GROUP_UNITS          = (1, 2, 4, 8)
FIXED_SAMPLING_UNITS = 87
FIXED_FEEDBACK_UNITS = 72

# Elements of one side, each an integer number of units. The half units
# are series pairs, low being the unit on the plate and high the unit on
# the summing node.
ELEMENTS = ("sampling", "sampling_low", "sampling_high",
            "feedback", "feedback_low", "feedback_high",
            "group0", "group1", "group2", "group3")
ELEMENT_UNITS = np.array([FIXED_SAMPLING_UNITS, 1, 1, FIXED_FEEDBACK_UNITS, 1, 1, *GROUP_UNITS])


@dataclass(frozen=True)
class Side:
    letter: str

    @property
    def summing(self):
        return f"sum{self.letter}"

    @property
    def bottom(self):
        return f"bottom{self.letter}"

    @property
    def output(self):
        return f"out{self.letter}"

    @property
    def middle_sampling(self):
        return f"middles{self.letter}"

    @property
    def middle_feedback(self):
        return f"middlef{self.letter}"

    def group(self, index):
        return f"group{index}{self.letter}"


P, N = Side("p"), Side("n")
OTHER = {P: N, N: P}


def bits(code):
    return [(code >> index) & 1 for index in range(len(GROUP_UNITS))]


def series(first, second, middle=0.0):
    return first * second / (first + second + middle)


# ----------------------------------------------------------------------
# Parasitics of one side
# ----------------------------------------------------------------------

@dataclass
class SideParasitics:
    """Wiring capacitances of one side's summing node (F). Fringe is to the
    side's own plates, cross to the other side's plates, which move the
    other way and so subtract."""
    sampling_fringe:  float
    sampling_cross:   float
    feedback_fringe:  float
    feedback_cross:   float
    group_fringe:     np.ndarray
    group_cross:      np.ndarray
    sampling_low:     float     # wiring beside the half units' units
    sampling_high:    float
    sampling_middle:  float     # middle node to everything else
    feedback_low:     float
    feedback_high:    float
    feedback_middle:  float
    summing_other:    float     # summing node to summing node
    summing_rest:     float     # summing node to every fixed net


def middle_load(capacitances, side, middle, plate):
    total = 0.0
    other = OTHER[side]
    twins = {side.middle_sampling: other.middle_sampling,
             side.middle_feedback: other.middle_feedback}
    for net, value in capacitances.neighbours(middle).items():
        if net in (plate, side.summing):
            continue
        # The other side's middle node moves the other way.
        total += 2 * value if net == twins[middle] else value
    return total


def side_parasitics(capacitances, side):
    other = OTHER[side]
    wire = capacitances.wire
    plates = {side.bottom, side.output, other.bottom, other.output, side.summing, other.summing,
              side.middle_sampling, side.middle_feedback}
    plates |= {side.group(index) for index in range(4)} | {other.group(index) for index in range(4)}
    rest = sum(value for net, value in capacitances.neighbours(side.summing).items()
               if net not in plates)
    return SideParasitics(
        sampling_fringe=wire(side.summing, side.bottom),
        sampling_cross=wire(side.summing, other.bottom),
        feedback_fringe=wire(side.summing, side.output),
        feedback_cross=wire(side.summing, other.output),
        group_fringe=np.array([wire(side.summing, side.group(i)) for i in range(4)]),
        group_cross=np.array([wire(side.summing, other.group(i)) for i in range(4)]),
        sampling_low=wire(side.middle_sampling, side.bottom),
        sampling_high=wire(side.middle_sampling, side.summing),
        sampling_middle=middle_load(capacitances, side, side.middle_sampling, side.bottom),
        feedback_low=wire(side.middle_feedback, side.output),
        feedback_high=wire(side.middle_feedback, side.summing),
        feedback_middle=middle_load(capacitances, side, side.middle_feedback, side.output),
        summing_other=wire(side.summing, other.summing),
        summing_rest=rest,
    )


# ----------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------

class MergedArray:
    """Charge transfer of the merged array. Each side holds its elements
    (ELEMENTS) of unit capacitance unit, and its parasitics. Relative
    errors of the elements, one column each, give mismatch draws."""

    def __init__(self, unit, parasitics):
        self.unit = unit
        self.parasitics = parasitics

    @classmethod
    def from_capacitances(cls, capacitances):
        expected = {}
        for side in (P, N):
            expected[(side.summing, side.bottom)] = FIXED_SAMPLING_UNITS
            expected[(side.summing, side.output)] = FIXED_FEEDBACK_UNITS
            expected[(side.middle_sampling, side.bottom)] = 1
            expected[(side.middle_sampling, side.summing)] = 1
            expected[(side.middle_feedback, side.output)] = 1
            expected[(side.middle_feedback, side.summing)] = 1
            for index, count in enumerate(GROUP_UNITS):
                expected[(side.summing, side.group(index))] = count

        values = set()
        for (first, second), count in expected.items():
            found = capacitances.unit_count(first, second)
            if found != count:
                raise NetlistError(f"the array holds {found} MIM units from {first} to {second}, "
                                   f"and {count} were expected")
            values |= {value for _, value in capacitances.units[tuple(sorted((first, second)))]}
        if len(values) != 1:
            raise NetlistError("the array's MIM units are not all of one size")

        return cls(values.pop(), {side: side_parasitics(capacitances, side) for side in (P, N)})

    @classmethod
    def ideal(cls, unit):
        empty = SideParasitics(0.0, 0.0, 0.0, 0.0, np.zeros(4), np.zeros(4),
                               0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)
        return cls(unit, {P: empty, N: empty})

    # ------------------------------------------------------------------
    # Elements of one side
    # ------------------------------------------------------------------

    def elements(self, errors=None):
        """Capacitance of each element, shape (..., len(ELEMENTS))."""
        nominal = self.unit * ELEMENT_UNITS
        if errors is None:
            return nominal
        return nominal * (1 + errors)

    def side_charges(self, side, code, errors=None):
        """Sampled elements (the fixed units, then each group whose bit is
        1) and the feedback capacitance of one side at one code."""
        parasitic = self.parasitics[side]
        element = self.elements(errors)
        get = lambda name: element[..., ELEMENTS.index(name)]

        half_sampling = series(get("sampling_low") + parasitic.sampling_low,
                               get("sampling_high") + parasitic.sampling_high,
                               parasitic.sampling_middle)
        half_feedback = series(get("feedback_low") + parasitic.feedback_low,
                               get("feedback_high") + parasitic.feedback_high,
                               parasitic.feedback_middle)

        fixed = (get("sampling") + parasitic.sampling_fringe - parasitic.sampling_cross
                 + half_sampling)
        feedback = (get("feedback") + parasitic.feedback_fringe - parasitic.feedback_cross
                    + half_feedback)
        sampled = [fixed]
        for index, bit in enumerate(bits(code)):
            group = (get(f"group{index}") + parasitic.group_fringe[index]
                     - parasitic.group_cross[index])
            if bit:
                sampled.append(group)
            else:
                feedback = feedback + group
        return sampled, feedback

    # ------------------------------------------------------------------
    # Per code
    # ------------------------------------------------------------------

    def capacitive_gain(self, code, errors=None):
        """Gain of the capacitor network with an ideal amplifier. Each
        sampled pair shares its charge through the P-to-N share switch, so
        it delivers the series value of its two sides."""
        errors = errors or {}
        pairs_p, feedback_p = self.side_charges(P, code, errors.get(P))
        pairs_n, feedback_n = self.side_charges(N, code, errors.get(N))
        shared = sum(series(a, b) for a, b in zip(pairs_p, pairs_n))
        return shared * (1 / feedback_p + 1 / feedback_n)

    def sampling(self, code, side=P):
        pairs, _ = self.side_charges(side, code)
        return float(sum(pairs))

    def feedback(self, code, side=P):
        _, feedback = self.side_charges(side, code)
        return float(feedback)

    def summing_total(self, extra=0.0):
        """Capacitance of one summing node against a differential signal,
        with the other summing node counted twice because it moves the
        other way. extra is what the array netlist does not hold (the
        amplifier's input and the top-level wiring)."""
        totals = []
        for side in (P, N):
            parasitic = self.parasitics[side]
            crosses = (parasitic.sampling_cross + parasitic.feedback_cross
                       + float(np.sum(parasitic.group_cross)))
            plates = self.sampling(0, side) + self.feedback(0, side) + 2 * crosses
            totals.append(plates + 2 * parasitic.summing_other + parasitic.summing_rest + extra)
        return 0.5 * sum(totals)

    def feedback_factor(self, code, extra=0.0):
        feedback = 0.5 * (self.feedback(code, P) + self.feedback(code, N))
        return feedback / self.summing_total(extra)


def output_wiring(capacitances, code):
    """Wiring on each output and on the groups switched to it, against
    everything but the summing nodes, whose share is the feedback itself.
    The other side's output plates move the other way and count twice."""
    totals = []
    for side in (P, N):
        other = OTHER[side]
        own = {side.output} | {side.group(i) for i, bit in enumerate(bits(code)) if not bit}
        opposite = {other.output} | {other.group(i) for i, bit in enumerate(bits(code)) if not bit}
        total = 0.0
        for plate in own:
            for net, value in capacitances.wiring_of(plate).items():
                if net in own or net in (side.summing, other.summing):
                    continue
                total += 2 * value if net in opposite else value
        totals.append(total)
    return 0.5 * sum(totals)


def input_nets(side, code):
    """Nets that follow a side's input in the sampling phase: the input,
    the plates on it and the wells of their input gates."""
    pin = "in" + side.letter
    sampling = [i for i, bit in enumerate(bits(code)) if bit]
    return ({pin, side.bottom, "well" + side.letter}
            | {side.group(i) for i in sampling}
            | {f"well{i}{side.letter}" for i in sampling})


def input_capacitance(capacitances, code):
    """Capacitance of the capacitor network that the driver charges on each
    side in the sampling phase: the input net with the plates and input-gate
    wells on it, against everything else, the other side's counted twice.
    The summing and middle nodes are held there, so every unit on the input
    counts whole. The input gates' channel charge and junctions are devices,
    not capacitors of the netlist, and are not counted."""
    totals = []
    for side in (P, N):
        own = input_nets(side, code)
        opposite = input_nets(OTHER[side], code)
        total = 0.0
        for plate in own:
            for net, value in capacitances.neighbours(plate).items():
                if net in own:
                    continue
                total += 2 * value if net in opposite else value
        totals.append(total)
    return 0.5 * sum(totals)


# ----------------------------------------------------------------------
# Parasitic contributions
# ----------------------------------------------------------------------

# Classes of wiring that move the gain, by the fields that hold them
CONTRIBUTIONS = {
    "cross_output":   ("feedback_cross",),
    "cross_sampling": ("sampling_cross", "group_cross"),
    "fringe":         ("sampling_fringe", "feedback_fringe", "group_fringe"),
    "middle":         ("sampling_low", "sampling_high", "sampling_middle",
                       "feedback_low", "feedback_high", "feedback_middle"),
}


def contributions(array, code):
    """Gain error in dB that each class of wiring gives alone at a code,
    and that of all wiring together."""
    ideal = MergedArray.ideal(array.unit)
    reference = ideal.capacitive_gain(code)
    found = {}
    for name, fields in CONTRIBUTIONS.items():
        alone = MergedArray.ideal(array.unit)
        for side in (P, N):
            kept = {field: getattr(array.parasitics[side], field) for field in fields}
            alone.parasitics[side] = replace(alone.parasitics[side], **kept)
        found[name] = 20 * np.log10(alone.capacitive_gain(code) / reference)
    found["all"] = 20 * np.log10(array.capacitive_gain(code) / reference)
    return found
