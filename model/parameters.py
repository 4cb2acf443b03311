"""What the model takes from the block runs of one corner."""

import math
from dataclasses import dataclass, fields

from model.array import Layout
from model.errors import ParameterError

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Parameters:
    """One corner's converter, every value in SI units.

    The sampled top plate is vin + pedestal - delay * dvin/dt, with the pedestal and the delay
    (source and switch resistance times the top-plate capacitance) tabled over the input level.
    The comparator decides in t0 + tau ln(1 V / |v|) and its noise is an estimate from .noise.
    """

    corner: str
    vref: float
    vcm: float
    temperature_c: float
    layout: Layout
    unit_f: float
    parasitic_levels_v: tuple
    parasitic_f: tuple
    sampler_levels_v: tuple
    pedestal_v: tuple
    delay_s: tuple
    offset_v: float
    noise_v: float
    t0_s: float
    tau_s: float
    start_s: float
    gap_s: float
    reference_error_v: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name in ("corner", "layout"):
                continue
            values = value if isinstance(value, tuple) else (value,)
            if not values:
                raise ParameterError(f"{field.name} is empty")
            for item in values:
                if not isinstance(item, (int, float)) or isinstance(item, bool) or not math.isfinite(item):
                    raise ParameterError(f"{field.name} holds {item!r}, not a finite number")
        if not isinstance(self.layout, Layout):
            raise ParameterError("layout is not the array read from the netlist")

        positive = ("vref", "unit_f", "t0_s", "tau_s", "start_s", "gap_s")
        for name in positive:
            if not getattr(self, name) > 0:
                raise ParameterError(f"{name} must be positive, got {getattr(self, name)}")
        for name in ("noise_v", "reference_error_v"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} must not be negative, got {getattr(self, name)}")
        if any(value < 0 for value in self.parasitic_f):
            raise ParameterError("a top-plate parasitic is negative")

        for levels, tables in ((self.parasitic_levels_v, ("parasitic_f",)),
                               (self.sampler_levels_v, ("pedestal_v", "delay_s"))):
            if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
                raise ParameterError(f"levels {levels} do not rise")
            for name in tables:
                if len(getattr(self, name)) != len(levels):
                    raise ParameterError(f"{name} has {len(getattr(self, name))} values for {len(levels)} levels")

    @property
    def temperature_k(self):
        return self.temperature_c + 273.15

    @property
    def lsb_v(self):
        return 2 * self.vref / 1024
