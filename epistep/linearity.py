from dataclasses import dataclass

import numpy as np

from epistep.waves import MeasurementError


@dataclass(frozen=True)
class Line:
    offset: float
    gain: float

    def code(self, level):
        return self.offset + self.gain * np.asarray(level, dtype=float)

    def level(self, code):
        return (np.asarray(code, dtype=float) - self.offset) / self.gain


def _values(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not len(array):
        raise MeasurementError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: not every value is finite")
    return array


def pass_one_inputs(low, high, lsb):
    if not lsb > 0:
        raise MeasurementError(f"lsb must be positive, got {lsb}")
    if not low < high:
        raise MeasurementError(f"low end {low} is not below high end {high}")
    offsets = lsb * np.array([0.0, 0.25, 0.5, 0.75])
    return low + offsets, high + offsets


def fit_line(low_inputs, low_codes, high_inputs, high_codes):
    ends = []
    for name, inputs, codes in (("low end", low_inputs, low_codes), ("high end", high_inputs, high_codes)):
        inputs, codes = _values(f"{name} inputs", inputs), _values(f"{name} codes", codes)
        if len(inputs) != len(codes):
            raise MeasurementError(f"{name}: {len(inputs)} inputs but {len(codes)} codes")
        ends.append((inputs.mean(), codes.mean()))

    (low_level, low_code), (high_level, high_code) = ends
    if not high_level > low_level:
        raise MeasurementError("high end inputs are not above the low end inputs")
    gain = (high_code - low_code) / (high_level - low_level)
    if not gain > 0:
        raise MeasurementError(f"codes do not rise from the low end ({low_code}) to the high end ({high_code})")
    return Line(offset=float(low_code - gain * low_level), gain=float(gain))


def pass_two_inputs(line, low, high, count=32):
    if not low < high:
        raise MeasurementError(f"low end {low} is not below high end {high}")
    if count < 2:
        raise MeasurementError(f"need at least two levels, got {count}")

    # levels sit on code edges (n + 0.5) rather than centres. there an error below 1 LSB reads
    # exactly 0.5 and one above reads 1.5, while a centre reads 0, 1 or 2 and lets almost 1.5 LSB pass
    spread = np.linspace(low, high, count)
    targets = np.floor(line.code(spread)) + 0.5
    return line.level(targets), targets


def inl(codes, targets):
    codes, targets = _values("codes", codes), _values("targets", targets)
    if len(codes) != len(targets):
        raise MeasurementError(f"{len(codes)} codes but {len(targets)} targets")
    return float(np.max(np.abs(codes - targets)))
