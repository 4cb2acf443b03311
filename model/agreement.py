"""Model codes beside the transistors' on the same held inputs."""

from dataclasses import dataclass

import numpy as np

from model.array import draw
from model.converter import convert, differential
from model.errors import ParameterError


@dataclass(frozen=True)
class Comparison:
    codes: list          # the model's code of every input
    count: int           # transistor codes that were valid and compared
    largest: float       # largest |model - transistor| over those (LSB)


def read_time(rate_msps):
    """The code is read 1 ns before the CLK rise that ends the 80% low phase (s)."""
    return (0.8 * 1e3 / rate_msps - 1.0) * 1e-9


def compare(parameters, levels, conversions, rate_msps):
    """The model with the netlist's nominal array and no noise, as the transistor runs have neither.

    A conversion whose DONE did not hold until the read gives no code, so it is left out.
    """
    levels = np.asarray(levels, dtype=float)
    conversions = list(conversions)
    if len(levels) != len(conversions):
        raise ParameterError(f"{len(levels)} inputs for {len(conversions)} conversions")
    nominal = draw(parameters.layout, parameters.unit_f)
    vinp, vinn, _, _ = differential(parameters, levels)
    codes = convert(parameters, nominal, dict(nominal), vinp, vinn, read_s=read_time(rate_msps)).codes
    valid = [index for index, conversion in enumerate(conversions) if conversion.decide_ns is not None]
    largest = max((abs(int(codes[index]) - conversions[index].code) for index in valid), default=float("nan"))
    return Comparison(codes=[int(code) for code in codes], count=len(valid), largest=float(largest))
