import math
import numbers

from epistep.waves import MeasurementError


def _checked_codes(codes, bits):
    if isinstance(bits, bool) or not isinstance(bits, numbers.Integral) or bits < 1:
        raise MeasurementError(f"bit count must be a positive whole number, got {bits!r}")
    try:
        codes = list(codes)
    except TypeError:
        raise MeasurementError(f"codes must be a list, got {codes!r}") from None
    if not codes:
        raise MeasurementError("no codes in the record")

    for index, code in enumerate(codes):
        if isinstance(code, bool) or not isinstance(code, numbers.Integral):
            raise MeasurementError(f"code {index} is {code!r}, not a whole number")
        if not 0 <= code < 2 ** bits:
            raise MeasurementError(f"code {index} is {code}, outside 0 to {2 ** bits - 1}")
    return [int(code) for code in codes]


def stuck_bits(codes, bits=10):
    """Bits that keep one value over every code of the record, as (bit, value) from the MSB down."""
    codes = _checked_codes(codes, bits)
    stuck = []
    for bit in range(bits - 1, -1, -1):
        values = {code >> bit & 1 for code in codes}
        if len(values) == 1:
            stuck.append((bit, values.pop()))
    return stuck


def late(conversions, levels):
    """Reasons naming each conversion whose DONE did not hold until the read, by index and input level (V)."""
    conversions = list(conversions)
    if not conversions:
        raise MeasurementError("no conversions in the record")
    try:
        levels = [float(level) for level in levels]
    except (TypeError, ValueError):
        raise MeasurementError("input levels must be numbers") from None
    if len(levels) != len(conversions):
        raise MeasurementError(f"{len(conversions)} conversions but {len(levels)} input levels")
    if not all(math.isfinite(level) for level in levels):
        raise MeasurementError("not every input level is finite")

    count = len(conversions)
    return [f"conversion {index} of {count} ({level:+.6f} V) raised no DONE that held until the read, so its code is no code"
            for index, (conversion, level) in enumerate(zip(conversions, levels)) if conversion.decide_ns is None]


def problems(conversions, levels, bits=10):
    """Reasons that a record's codes give no figure, or an empty list when they do.

    levels holds the differential input (V) of each conversion, to name the late ones.
    """
    conversions = list(conversions)
    reasons = late(conversions, levels)
    reasons += [f"bit {bit} is {value} in every one of the {len(conversions)} codes"
                for bit, value in stuck_bits([conversion.code for conversion in conversions], bits)]
    return reasons
