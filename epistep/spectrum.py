import math

import numpy as np

from epistep.waves import MeasurementError


def sndr_db(codes, cycles):
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1:
        raise MeasurementError("codes must be one record")
    points = len(record)
    if points < 16:
        raise MeasurementError(f"record of {points} points, at least 16 needed")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("record holds a value that is not finite")
    if int(cycles) != cycles or not 0 < cycles < points / 2:
        raise MeasurementError(f"cycles must be a whole number between 0 and {points / 2}, got {cycles}")
    cycles = int(cycles)
    if math.gcd(cycles, points) != 1:
        raise MeasurementError(f"{cycles} cycles in {points} points is not coherent (common factor)")

    # one-sided power, every bin but DC and Nyquist holds its mirror too
    power = np.abs(np.fft.rfft(record)) ** 2
    power[1:(points + 1) // 2] *= 2
    signal = power[cycles]
    noise = power[1:].sum() - signal
    if not signal > 0:
        raise MeasurementError(f"no signal in bin {cycles}")
    if not noise > 0:
        raise MeasurementError("no noise or distortion at all, record is not a converter output")
    return float(10 * np.log10(signal / noise))
