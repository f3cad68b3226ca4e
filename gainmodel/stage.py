# ======================================================================
# stage.py  Gain per code and noise of the whole stage
# ======================================================================

from dataclasses import dataclass

import numpy as np
from numpy.polynomial import Polynomial

from .array import CODES, N, P, MergedArray

BOLTZMANN   = 1.380649e-23
NOISE_CODES = (0, 15)

# ----------------------------------------------------------------------
# Error terms
# ----------------------------------------------------------------------

def ideal_gain(code):
    return (87.5 + code) / (87.5 - code)


def finite_gain_factor(feedback_factor, open_loop_gain):
    return 1 / (1 + 1 / (feedback_factor * open_loop_gain))


def time_constant(load, feedback_factor, transconductance):
    return load / (feedback_factor * transconductance)


def settling_error(step, constant, slew_rate, time):
    """Relative error of a differential output step at the given time. The
    output slews until the linear response asks for less than the slew
    rate, then settles with the time constant."""
    step = np.abs(np.asarray(step, dtype=float))
    linear_limit = slew_rate * constant
    slewing = np.maximum(step - linear_limit, 0) / slew_rate
    remaining = np.minimum(step, linear_limit)
    safe_step = np.where(step > 0, step, 1.0)
    error = remaining / safe_step * np.exp(-(time - slewing) / constant)
    unfinished = 1 - slew_rate * time / safe_step
    return np.where(slewing >= time, unfinished, np.where(step > 0, error, 0.0))


def read_factor(epsilon):
    return 1 + epsilon


def ktc_input_noise(temperature, summing, sampling):
    """Input-referred rms of the kT/C held on both summing nodes."""
    return np.sqrt(2 * BOLTZMANN * temperature * summing) / sampling


# ----------------------------------------------------------------------
# Amplifier from its block run
# ----------------------------------------------------------------------

@dataclass
class Amplifier:
    curve_output:       np.ndarray  # V, differential output
    curve_input:        np.ndarray  # V, differential input that holds it
    transconductance:   float       # S, differential
    slew_current:       float       # A, a side
    input_capacitance:  float       # F, a side
    output_capacitance: float       # F, a side
    test_constant:      float       # s, closed-loop time constant of the test network
    test_feedback:      float       # F
    test_sampling:      float       # F
    test_load:          float       # F

    CURVE_DEGREE   = 5
    CURVE_RESIDUAL = 0.01      # of the largest error voltage

    def __post_init__(self):
        order = np.argsort(self.curve_output)
        output = np.asarray(self.curve_output, dtype=float)[order]
        needed = np.asarray(self.curve_input, dtype=float)[order]
        if len(output) < self.CURVE_DEGREE + 2:
            raise ValueError(f"the transfer curve has {len(output)} points")

        # The curve is kept as the error voltage that the output needs,
        # with the amplifier's offset taken out and its sign made that of
        # the output.
        offset = np.interp(0.0, output, needed)
        error = needed - offset
        if np.sum(error * output) < 0:
            error = -error
        if np.any(np.diff(error) <= 0):
            raise ValueError("the amplifier's transfer curve is not monotonic")
        self.error = Polynomial.fit(output, error, self.CURVE_DEGREE)
        self.error_slope = self.error.deriv()
        residual = np.max(np.abs(self.error(output) - error))
        if residual > self.CURVE_RESIDUAL * np.max(np.abs(error)):
            raise ValueError(f"a polynomial of degree {self.CURVE_DEGREE} misses the transfer "
                             f"curve by {residual * 1e6:.2f} uV")
        self.span = (float(output[0]), float(output[-1]))

    def gain_at(self, amplitude):
        """Secant gain between plus and minus a differential output."""
        return 2 * amplitude / float(self.error(amplitude) - self.error(-amplitude))

    def closed_loop_transconductance(self):
        """Transconductance that gives the test network's time constant,
        which takes in the amplifier's own poles."""
        total = self.test_feedback + self.test_sampling + self.input_capacitance
        feedback_factor = self.test_feedback / total
        load = (self.test_load + self.output_capacitance
                + self.test_feedback * (total - self.test_feedback) / total)
        return load / (feedback_factor * self.test_constant)


# ----------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------

@dataclass
class Stage:
    array:             MergedArray
    amplifier:         Amplifier
    summing_extra:     float       # F on each summing node outside the array
    output_extra:      float       # F on each output outside the array and its feedback
    array_output:      np.ndarray  # F of array wiring on each output, per code
    amplify_time:      float       # s, from p2 closing to the next stage's sampling
    read_terms:        tuple       # next stage's read at codes 0 and 15
    temperature:       float       # K
    summing_noise:     tuple       # F on each summing node as p1e opens, codes 0 and 15
    amplifier_noise:   tuple       # V rms at the output, codes 0 and 15

    def feedback_factor(self, code):
        return self.array.feedback_factor(code, self.summing_extra)

    def load(self, code):
        """Capacitance that each output drives in the amplify phase."""
        total = self.array.summing_total(self.summing_extra)
        feedback = 0.5 * (self.array.feedback(code, P) + self.array.feedback(code, N))
        return (self.output_extra + self.array_output[code]
                + feedback * (total - feedback) / total)

    def time_constant(self, code):
        return time_constant(self.load(code), self.feedback_factor(code),
                             self.amplifier.closed_loop_transconductance())

    def slew_rate(self, code):
        return 2 * self.amplifier.slew_current / self.load(code)

    def read_term(self, code):
        first, last = self.read_terms
        return first + (last - first) * code / (CODES - 1)

    # ------------------------------------------------------------------
    # Gain
    # ------------------------------------------------------------------

    def terms(self, code, amplitude, errors=None):
        """Factors of the gain at one code for a differential output of
        plus and minus amplitude."""
        capacitive = self.array.capacitive_gain(code, errors)
        finite = finite_gain_factor(self.feedback_factor(code), self.amplifier.gain_at(amplitude))
        settling = 1 - settling_error(amplitude, self.time_constant(code), self.slew_rate(code),
                                      self.amplify_time)
        read = read_factor(self.read_term(code))
        return {"capacitive": capacitive, "finite_gain": finite, "settling": float(settling),
                "read": read}

    def gain(self, code, amplitude, errors=None, read=True):
        parts = self.terms(code, amplitude, errors)
        gain = parts["capacitive"] * parts["finite_gain"] * parts["settling"]
        return gain * parts["read"] if read else gain

    def gains(self, amplitude, errors=None, read=True):
        return np.stack([self.gain(code, amplitude, errors, read) for code in range(CODES)],
                        axis=-1)

    # ------------------------------------------------------------------
    # Noise
    # ------------------------------------------------------------------

    def noise_index(self, code):
        if code not in NOISE_CODES:
            raise ValueError(f"noise is known at codes {NOISE_CODES}, not at code {code}")
        return NOISE_CODES.index(code)

    def ktc_noise(self, code):
        """Input-referred kT/C."""
        summing = self.summing_noise[self.noise_index(code)]
        sampling = 0.5 * (self.array.sampling(code, P) + self.array.sampling(code, N))
        return float(ktc_input_noise(self.temperature, summing, sampling))

    def amplifier_output_noise(self, code):
        return self.amplifier_noise[self.noise_index(code)]
