# ======================================================================
# sndr.py  Long coherent record of the stage's output samples
# ======================================================================

import math

import numpy as np

from finegain.measure import HARMONICS, bin_powers, folded_bin

from .stage import settling_error

RECORD_SAMPLES = 2 ** 14
RECORD_CYCLES  = 1021          # prime, so coherent with any power of two
RECORD_CODE    = 15
OUTPUT_VPP     = 1.0           # differential
NEWTON_STEPS   = 30
SPAN_TOLERANCE = 1e-4          # relative, of the transfer curve's span


def amplifier_output(stage, code, targets):
    """Differential output that balances the charge Gc * vin against the
    amplifier's error voltage, vod + e(vod)/beta = Gc * vin."""
    error, slope = stage.amplifier.error, stage.amplifier.error_slope
    feedback_factor = stage.feedback_factor(code)
    output = np.array(targets, dtype=float)
    for _ in range(NEWTON_STEPS):
        residual = output + error(output) / feedback_factor - targets
        output = output - residual / (1 + slope(output) / feedback_factor)
    residual = output + error(output) / feedback_factor - targets
    if np.max(np.abs(residual)) > 1e-12:
        raise ArithmeticError(f"the output did not converge in {NEWTON_STEPS} steps "
                              f"(residual {np.max(np.abs(residual)):.3g} V)")
    return output


def record(stage, errors=None, seed=1, code=RECORD_CODE, samples=RECORD_SAMPLES,
           cycles=RECORD_CYCLES, output_vpp=OUTPUT_VPP):
    """Output samples of a coherent sine with kT/C and amplifier noise,
    mismatch (errors), the amplifier's transfer curve and slewing."""
    if math.gcd(cycles, samples) != 1 or not 0 < cycles < samples / 2:
        raise ValueError(f"{cycles} cycles in {samples} samples is no coherent record")
    # The deck's servo leaves each end of the sweep a few microvolts short
    # of its target, so the span is judged to a part in 10,000.
    low, high = stage.amplifier.span
    if output_vpp / 2 > min(-low, high) * (1 + SPAN_TOLERANCE):
        raise ValueError(f"the transfer curve covers {low:g} to {high:g} V, "
                         f"short of {output_vpp / 2:g} V")

    generator = np.random.default_rng(seed)
    capacitive = float(np.squeeze(stage.array.capacitive_gain(code, errors)))
    nominal = stage.gain(code, output_vpp / 2, read=False)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    inputs = output_vpp / 2 / nominal * np.sin(phase)

    # Sampled kT/C, at the input
    held = inputs + generator.normal(0.0, stage.ktc_noise(code), samples)

    # Charge transfer, slewing and linear settling
    outputs = amplifier_output(stage, code, capacitive * held)
    outputs = outputs * (1 - settling_error(outputs, stage.time_constant(code),
                                            stage.slew_rate(code), stage.amplify_time))

    # Amplifier, switch and bias noise of the amplify phase, at the output
    outputs = outputs + generator.normal(0.0, stage.amplifier_output_noise(code), samples)
    return outputs


def spectrum_figures(samples, cycles=RECORD_CYCLES):
    power = bin_powers(samples)
    signal = power[cycles]
    rest = np.sum(power[1:]) - signal
    harmonics = {folded_bin(harmonic, cycles, len(samples)) for harmonic in HARMONICS}
    distortion = sum(power[index] for index in harmonics)
    if signal <= 0 or rest <= 0 or distortion <= 0:
        raise ArithmeticError("the record has no signal, noise or harmonic power")
    return {"sndr_db": 10 * math.log10(signal / rest),
            "thd_dbc": 10 * math.log10(distortion / signal),
            "snr_db": 10 * math.log10(signal / (rest - distortion))}
