"""The specification's quantized differentiator-based response, with D = 1 - z^-1."""

import numpy as np
from scipy import signal

from lq import measure

SECTIONS = ((2.50, 2.25), (0.50, 3.25))
TONES = (12.5, 6.25)


def section(b1, b2):
    """(1 - D + 0.25 D^2) / (1 + b1 D + b2 D^2) as numerator and denominator in powers of z^-1."""
    one = np.array([1.0, 0.0, 0.0])
    difference = np.array([1.0, -1.0, 0.0])
    square = np.array([1.0, -2.0, 1.0])
    return one - difference + 0.25 * square, one + b1 * difference + b2 * square


def coefficients():
    """Numerator and denominator of the whole filter in powers of z^-1."""
    numerator, denominator = np.array([1.0]), np.array([1.0])
    for b1, b2 in SECTIONS:
        top, bottom = section(b1, b2)
        numerator = np.convolve(numerator, top)
        denominator = np.convolve(denominator, bottom)
    return numerator, denominator


def frequency_response(f_over_fs):
    """Complex H at f/fs (scalar or array)."""
    numerator, denominator = coefficients()
    z_inverse = np.exp(-2j * np.pi * np.asarray(f_over_fs, dtype=float))
    return np.polyval(numerator[::-1], z_inverse) / np.polyval(denominator[::-1], z_inverse)


def gain_db(f_over_fs):
    return float(20 * np.log10(np.abs(frequency_response(f_over_fs))))


def step_response(count):
    """Samples n = 0 .. count - 1 of the response to a unit step applied at n = 0."""
    numerator, denominator = coefficients()
    return signal.lfilter(numerator, denominator, np.ones(count))


def fs_over_fo():
    return 1 / measure.half_power_frequency(lambda f: abs(frequency_response(f)))


def ideal_figures(step_amplitude=1e-6):
    """The figures that the benches measure, for the ideal filter and an 80-sample record."""
    step = step_amplitude * step_response(80)
    figures = {"fs_over_fo": fs_over_fo(), "dc_gain": float(abs(frequency_response(0.0)))}
    for ratio in TONES:
        figures[f"gain_fs{ratio:g}_db".replace(".", "p")] = gain_db(1 / ratio)
    figures["settle_cycles"] = measure.settle_cycles(step, 0.0)
    figures["overshoot"] = measure.overshoot(step, 0.0)
    figures["tail_pp"] = measure.tail_pp(step)
    return figures
