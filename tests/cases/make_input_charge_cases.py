# ======================================================================
# make_input_charge_cases.py  Generator of the input-charge records
# ======================================================================

"""Records input_charge*.txt, which make_cases.py writes with the others.
They follow the input-charge bench: sampling phase first, three cycles a
level, -x, 0 and +x at code 0 and then at code 15, and the charge into
each input counted from the start. Each cycle's charge has a known common-mode part and part
per volt of signal, different on the two sides and in p1 and after it.
"""

import numpy as np

# ----------------------------------------------------------------------
# Timing and levels
# ----------------------------------------------------------------------

PERIOD = 1e-6
SAMPLE = 0.6e-6
STEP = 10e-9
VDD = 1.8
CM = 0.9
LEVELS = [(0, 0.0)] * 2 + [(0, -0.25)] * 3 + [(0, 0.0)] * 3 + [(0, 0.25)] * 3 \
    + [(15, -0.177)] * 3 + [(15, 0.0)] * 3 + [(15, 0.177)] * 3
END = 20.1e-6

# Charge a cycle per code and side: common-mode part (C) in p1 and after
# it, part per volt (F) in p1 and after it
CHARGE = {
    (0, "p"):  (40e-15, -35e-15, 2.0e-12, -0.25e-12),
    (0, "n"):  (30e-15, -27e-15, 2.2e-12, -0.20e-12),
    (15, "p"): (-60e-15, 55e-15, 2.9e-12, 0.10e-12),
    (15, "n"): (-50e-15, 44e-15, 3.1e-12, 0.05e-12),
}


def level_at(time):
    """Level in force at time: levels change 50 ns before a sampling phase."""
    index = int(np.floor((time + 0.05e-6) / PERIOD))
    return LEVELS[min(max(index, 0), len(LEVELS) - 1)]


def code_at(time):
    """The register takes the code as a sampling phase starts."""
    index = int(np.floor(time / PERIOD))
    return LEVELS[min(max(index, 0), len(LEVELS) - 1)][0]


def build(scale_n=1.0, cut=None):
    time = np.arange(0.0, END + STEP / 2, STEP)
    phase = np.mod(time, PERIOD)
    clk = np.where(phase < SAMPLE, VDD, 0.0)
    p1 = np.where((phase > 10e-9) & (phase < SAMPLE - 10e-9), VDD, 0.0)

    levels = [level_at(t) for t in time]
    x = np.array([level for _, level in levels])
    codes = np.array([code_at(t) for t in time])
    bits = [np.where((codes >> bit) & 1, VDD, 0.0) for bit in (3, 2, 1, 0)]

    # charge of each cycle: a ramp well inside p1, then a step 50 ns after
    # the sampling phase ends
    charges = {}
    for side, sign in (("p", 1.0), ("n", -1.0)):
        total = np.zeros_like(time)
        for start in np.arange(0.0, END, PERIOD):
            code, level = code_at(start + 1e-9), level_at(start + 1e-9)[1]
            common_p1, common_after, per_volt_p1, per_volt_after = CHARGE[(code, side)]
            in_p1 = common_p1 + per_volt_p1 * sign * level
            after = common_after + per_volt_after * sign * level
            ramp = np.clip((time - start - 20e-9) / (SAMPLE - 40e-9), 0.0, 1.0)
            total += in_p1 * ramp + after * (time >= start + SAMPLE + 50e-9)
        charges[side] = total * (scale_n if side == "n" else 1.0)

    columns = {"clk": clk, "p1": p1, "vip": CM + x, "vin": CM - x,
               "g3": bits[0], "g2": bits[1], "g1": bits[2], "g0": bits[3],
               "qp": charges["p"], "qn": charges["n"]}
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + list(columns.values()))
    if cut is not None:
        rows = rows[:cut]
    return names, rows


def render(names, rows):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.7e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

def cases():
    yield "input_charge.txt", render(*build())

    # side n doubled, so that a swapped side is seen
    yield "input_charge_double_n.txt", render(*build(scale_n=2.0))

    # the record stops inside code 15's zero level
    yield "input_charge_short.txt", render(*build(cut=int(15.5e-6 / STEP)))

    # cut inside a row
    text = render(*build())
    yield "input_charge_truncated.txt", text[:len(text) // 2]

    # a word in place of a number
    lines = text.split("\n")
    lines[500] = lines[500].replace(lines[500].split()[9], "nan?", 1)
    yield "input_charge_garbled.txt", "\n".join(lines)
