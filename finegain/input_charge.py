# ======================================================================
# input_charge.py  Charge a cycle that the driver delivers per input
# ======================================================================

import numpy as np

from .cycles import clock_level, crossings, read_code
from .measure import MeasurementError

SIDES = (("p", "qp", 1.0), ("n", "qn", -1.0))
LEVEL_TOLERANCE = 1e-3     # V, inputs that count as one level


def windows(record):
    """Mid-amplify to mid-amplify windows, with the sampling phase inside.

    Returns (start, stop, sample_time) per complete window, sample_time
    being the falling clock edge that ends its sampling phase.
    """
    level = clock_level(record)
    rising = crossings(record.time, record["clk"], level, rising=True)
    falling = crossings(record.time, record["clk"], level, rising=False)
    if len(rising) < 2 or len(falling) < 2:
        raise MeasurementError("the record holds fewer than two clock cycles")

    # middle of each amplify phase: a falling edge and the next rising one
    middles = []
    for fall in falling:
        after = rising[rising > fall]
        if len(after):
            middles.append(0.5 * (fall + after[0]))
    middles = np.array(middles)

    result = []
    for start, stop in zip(middles[:-1], middles[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if len(inside) != 1:
            raise MeasurementError(f"the window from {start:.4g} s holds {len(inside)} falling clock edges")
        result.append((start, stop, float(inside[0])))
    return result


def p1_interval(record, start, stop):
    level = 0.5 * float(np.max(record["p1"]))
    if level <= 0:
        raise MeasurementError("p1 never goes high")
    up = crossings(record.time, record["p1"], level, rising=True)
    down = crossings(record.time, record["p1"], level, rising=False)
    up = up[(up > start) & (up < stop)]
    down = down[(down > start) & (down < stop)]
    if len(up) != 1 or len(down) != 1 or down[0] <= up[0]:
        raise MeasurementError(f"the window from {start:.4g} s holds no single p1 pulse")
    return float(up[0]), float(down[0])


def settled_cycles(record):
    """The last cycle of each run of cycles at one code and input level."""
    level = clock_level(record)
    cycles = []
    for start, stop, sample in windows(record):
        times = np.array([start, stop])
        codes = read_code(record, times, level)
        vip = record.at("vip", times)
        vin = record.at("vin", times)
        steady = (codes[0] == codes[1] and abs(vip[1] - vip[0]) < LEVEL_TOLERANCE
                  and abs(vin[1] - vin[0]) < LEVEL_TOLERANCE)
        cycles.append(dict(start=start, stop=stop, sample=sample, steady=steady,
                           code=int(codes[1]), vip=float(vip[1]), vin=float(vin[1])))

    def held(first, second):
        return (first["steady"] and second["steady"] and first["code"] == second["code"]
                and abs(first["vip"] - second["vip"]) < LEVEL_TOLERANCE
                and abs(first["vin"] - second["vin"]) < LEVEL_TOLERANCE)

    settled = []
    run = 0
    for index, cycle in enumerate(cycles):
        if index > 0 and held(cycles[index - 1], cycle):
            run += 1
        else:
            run = 1 if cycle["steady"] else 0
        last = index + 1 == len(cycles) or not held(cycle, cycles[index + 1])
        # the first cycle of a level holds its change
        if last and run >= 2:
            settled.append(cycle)
    return settled


def input_charge_figures(record):
    """Charge into each input over a whole cycle and over p1, per code.

    Charge is counted positive from the driver into the stage. Per code
    and side, the charge at zero differential input is the common-mode
    part, and the slope of a line through every level against the side's
    own input is the part per volt of signal, printed in pF.

    At zero differential input the two sides' currents (charge a cycle
    over the clock period) split as an op-amp's input currents do. Their
    mean is the current that the supplies deliver into each input, and
    their difference flows from one input to the other through the
    bottom plates and wells that are shared in the amplify phase.
    """
    settled = settled_cycles(record)
    if not settled:
        raise MeasurementError("no code and input level is held for three cycles")
    for cycle in settled:
        for _, name, _ in SIDES:
            start, stop = record.at(name, np.array([cycle["start"], cycle["stop"]]))
            cycle[name] = float(stop - start)
            up, down = p1_interval(record, cycle["start"], cycle["stop"])
            first, last = record.at(name, np.array([up, down]))
            cycle[name + "_p1"] = float(last - first)

    figures = []
    worst_supply = worst_offset = 0.0
    for code in sorted({cycle["code"] for cycle in settled}):
        group = [cycle for cycle in settled if cycle["code"] == code]
        differential = np.array([0.5 * (cycle["vip"] - cycle["vin"]) for cycle in group])
        middle = np.flatnonzero(np.abs(differential) < LEVEL_TOLERANCE)
        if len(middle) != 1:
            raise MeasurementError(f"code {code} holds {len(middle)} levels at zero differential input")
        if len(group) < 3 or np.ptp(differential) < 0.05:
            raise MeasurementError(f"code {code} holds fewer than three input levels")
        period = group[middle[0]]["stop"] - group[middle[0]]["start"]

        currents = {}
        for side, name, sign in SIDES:
            for part, key in (("cycle", name), ("p1", name + "_p1")):
                charge = np.array([cycle[key] for cycle in group])
                slope = np.polyfit(sign * differential, charge, 1)[0]
                figures.append((f"code{code}_{side}_{part}_signal_pf", slope * 1e12))
                figures.append((f"code{code}_{side}_{part}_common_fc", charge[middle[0]] * 1e15))
            currents[side] = group[middle[0]][name] / period
            figures.append((f"code{code}_{side}_current_na", currents[side] * 1e9))

        supply = 0.5 * (currents["p"] + currents["n"])
        offset = currents["p"] - currents["n"]
        figures.append((f"code{code}_supply_current_na", supply * 1e9))
        figures.append((f"code{code}_offset_current_na", offset * 1e9))
        worst_supply = max(worst_supply, abs(supply))
        worst_offset = max(worst_offset, abs(offset))

    figures.insert(0, ("offset_current_na", worst_offset * 1e9))
    figures.insert(0, ("supply_current_na", worst_supply * 1e9))
    return figures
