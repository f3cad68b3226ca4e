# ======================================================================
# error_budget.py  Gain-error budget of the fine-gain stage
# ======================================================================
"""Prints the contributions of the gain-error budget, by analysis.

Run from the project root: python3 doc/error_budget.py
Every number comes from the closed-form expressions below and from a
Monte Carlo draw of unit mismatch with a fixed seed. Nothing here is
simulated with transistors.
"""

import numpy as np

UNIT_FF          = 10.0      # kit MIM unit, w = l = 2.09 um, typical
UNIT_SIGMA       = 0.0047 / 2.24   # 0.47 % / sqrt(area), area 2.24 um squared
SAMPLING_FIXED   = 87        # whole units, plus a series half unit
FEEDBACK_FIXED   = 72        # whole units, plus a series half unit
GROUPS           = (1, 2, 4, 8)
PARASITIC_UNITS  = 10.0      # summing node, about 100 fF
OTA_GAIN_DB      = 70.0
SETTLING_ERROR   = 5e-4      # at code 15, relative
MIDDLE_NODE_FF   = 0.5       # half-unit middle node to substrate
DRAWS            = 20000
SEED             = 1


def ideal_gain(code):
    return (87.5 + code) / (87.5 - code)


def line_deviation_db(gain_db):
    codes = np.arange(gain_db.shape[-1])
    design = np.vstack([codes, np.ones_like(codes)]).T
    coefficients, *_ = np.linalg.lstsq(design, gain_db.T, rcond=None)
    residual = gain_db - (design @ coefficients).T
    return np.max(np.abs(residual), axis=-1)


def mismatch_gain(rng, draws):
    codes = np.arange(16)
    bits = (codes[:, None] >> np.arange(4)) & 1

    def side():
        def draw(units):
            return units * (1 + UNIT_SIGMA / np.sqrt(units) * rng.standard_normal(draws))

        def half():
            first, second = draw(1), draw(1)
            return first * second / (first + second)

        sampling = draw(SAMPLING_FIXED) + half()
        feedback = draw(FEEDBACK_FIXED) + half()
        groups = np.stack([draw(size) for size in GROUPS], axis=1)
        cs = sampling[:, None] + groups @ bits.T
        cf = feedback[:, None] + groups @ (1 - bits).T
        return cs, cf

    cs_p, cf_p = side()
    cs_n, cf_n = side()
    return 0.5 * (cs_p / cf_p + cs_n / cf_n)


def main():
    codes = np.arange(16)
    ideal_db = 20 * np.log10(ideal_gain(codes))
    ideal_deviation = line_deviation_db(ideal_db[None, :])[0]

    rng = np.random.default_rng(SEED)
    gain = mismatch_gain(rng, DRAWS)
    mismatch_only = line_deviation_db(20 * np.log10(gain) - ideal_db)
    gain_error = np.max(np.abs(20 * np.log10(gain) - ideal_db), axis=1)

    beta = (87.5 - codes) / (175.0 + PARASITIC_UNITS)
    loop_gain = beta * 10 ** (OTA_GAIN_DB / 20)
    finite_gain_db = 20 * np.log10(1 / (1 + 1 / loop_gain))
    finite_gain_line = line_deviation_db(finite_gain_db[None, :])[0]

    # Settling error shrinks as beta grows: exp(-t/tau), tau ~ 1/beta
    exponent = np.log(SETTLING_ERROR) * beta / beta[-1]
    settling_db = 20 * np.log10(1 - np.exp(exponent))
    settling_line = line_deviation_db(settling_db[None, :])[0]

    # Middle node parasitic makes both half units smaller by the same amount
    shrink = 0.5 * MIDDLE_NODE_FF / (2 * UNIT_FF + MIDDLE_NODE_FF)
    centre = 87.5 - shrink
    middle_db = 20 * np.log10((centre + codes) / (centre - codes)) - ideal_db
    middle_line = line_deviation_db(middle_db[None, :])[0]

    # Each contribution's own deviation from a straight line; the parts add
    # at worst, so their sum bounds the total.
    print("Contributor                      gain error dB   line deviation dB")
    print(f"Gain function against its line   {0:13.4f}   {ideal_deviation:17.4f}")
    print(f"Unit mismatch, worst of {DRAWS}   {gain_error.max():13.4f}   "
          f"{mismatch_only.max():17.4f}")
    print(f"Unit mismatch, 3 sigma           {3 * gain_error.std() + gain_error.mean():13.4f}   "
          f"{3 * mismatch_only.std() + mismatch_only.mean():17.4f}")
    print(f"Finite OTA gain, {OTA_GAIN_DB:.0f} dB          "
          f"{np.max(np.abs(finite_gain_db)):13.4f}   {finite_gain_line:17.4f}")
    print(f"Settling, 0.05 % at code 15      {np.max(np.abs(settling_db)):13.4f}   "
          f"{settling_line:17.4f}")
    print(f"Half-unit middle node, {MIDDLE_NODE_FF} fF    {np.max(np.abs(middle_db)):13.4f}   "
          f"{middle_line:17.4f}")


if __name__ == "__main__":
    main()
