"""Datasheet figures of model codes: SNDR, SFDR and ENOB of a sine, DNL and INL from transition levels."""

import numpy as np

from epistep.spectrum import sndr_db
from model.errors import ParameterError


def sfdr_db(codes, cycles):
    """Signal over the largest other bin, DC left out."""
    record = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    if not 0 < cycles < len(power) - 1:
        raise ParameterError(f"signal bin {cycles} is outside the spectrum")
    spurs = np.delete(power[1:], cycles - 1)
    return float(10 * np.log10(power[cycles] / spurs.max()))


def enob(sndr):
    return (sndr - 1.76) / 6.02


def transitions(code_of, low, high, codes=1024, steps=28):
    """Input (V) at which the code first reaches each of 1 to codes-1, by bisection on all at once.

    code_of maps an array of inputs to their codes and must be monotonic, as a noise-free SAR is.
    """
    targets = np.arange(1, codes)
    below = np.full(targets.shape, float(low))
    above = np.full(targets.shape, float(high))
    if np.any(code_of(below) >= targets) or np.any(code_of(above) < targets):
        raise ParameterError(f"codes 1 to {codes - 1} are not all crossed between {low} and {high} V")
    for _ in range(steps):
        middle = (below + above) / 2
        reached = code_of(middle) >= targets
        above = np.where(reached, middle, above)
        below = np.where(reached, below, middle)
    return (below + above) / 2


def linearity(levels):
    """DNL of codes 1 to N-2 and INL of codes 1 to N-1 (LSB), against the line through the end transitions."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3:
        raise ParameterError("linearity needs at least three transition levels")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not lsb > 0:
        raise ParameterError("the end transitions do not rise")
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(len(levels))
    return dnl, inl, lsb
