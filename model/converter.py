"""The converter's equations: sampling, charge redistribution on the split array, and timed decisions."""

from dataclasses import dataclass

import numpy as np

from model.array import HALF_BITS
from model.parameters import BOLTZMANN

BITS = 10


@dataclass(frozen=True)
class Conversion:
    codes: np.ndarray
    done_s: np.ndarray   # last decision after the end of sampling, inf where a bit was late


class Side:
    """One array half with its top-plate parasitic.

    The top plate's charge is conserved after sampling, so with bottom-plate voltages Vb_i
        C_array V + Qp(V) - sum C_i Vb_i = constant,
    where Qp is the charge of the switch and comparator parasitic, tabled over V.
    """

    def __init__(self, caps, levels, parasitic):
        self.caps = caps
        self.array_f = sum(caps.values())
        self.levels = np.asarray(levels, dtype=float)
        self.parasitic = np.asarray(parasitic, dtype=float)

        # charge of the parasitic at each table level, trapezoids from the first level
        steps = np.diff(self.levels) * (self.parasitic[1:] + self.parasitic[:-1]) / 2
        self.charges = np.concatenate([[0.0], np.cumsum(steps)])

    def parasitic_at(self, voltage):
        return np.interp(voltage, self.levels, self.parasitic)

    def parasitic_charge(self, voltage):
        """Qp(V), held flat in capacitance beyond the table's ends."""
        voltage = np.asarray(voltage, dtype=float)
        index = np.clip(np.searchsorted(self.levels, voltage) - 1, 0, len(self.levels) - 2)
        base = self.levels[index]
        low = self.parasitic[index]
        slope = (self.parasitic[index + 1] - low) / (self.levels[index + 1] - base)
        span = voltage - base
        inside = self.charges[index] + low * span + slope * span ** 2 / 2
        below = voltage < self.levels[0]
        above = voltage > self.levels[-1]
        inside = np.where(below, (voltage - self.levels[0]) * self.parasitic[0], inside)
        return np.where(above, self.charges[-1] + (voltage - self.levels[-1]) * self.parasitic[-1], inside)

    def top(self, charge, start):
        """V with C_array V + Qp(V) = charge, by Newton steps from start."""
        voltage = np.array(start, dtype=float)
        for _ in range(4):
            error = self.array_f * voltage + self.parasitic_charge(voltage) - charge
            voltage = voltage - error / (self.array_f + self.parasitic_at(voltage))
        return voltage


def sample(parameters, vin, slope):
    """Top plate held at the end of sampling: the input, its pedestal and its tracking lag."""
    pedestal = np.interp(vin, parameters.sampler_levels_v, parameters.pedestal_v)
    delay = np.interp(vin, parameters.sampler_levels_v, parameters.delay_s)
    return vin + pedestal - delay * slope


def ktc_sigma(parameters, side):
    """kT/C of one top plate, array and parasitic together."""
    total = side.array_f + side.parasitic_at(parameters.vcm)
    return np.sqrt(BOLTZMANN * parameters.temperature_k / total)


def decision_time(parameters, residue):
    """t0 + tau ln(V0/|v|) with V0 = 1 V."""
    magnitude = np.maximum(np.abs(residue), 1e-12)
    return parameters.t0_s + parameters.tau_s * np.log(1.0 / magnitude)


def convert(parameters, caps_p, caps_n, vinp, vinn, slope_p=0.0, slope_n=0.0, read_s=79e-9, rng=None):
    """Codes of sampled inputs (V per side) and their slopes at the sampling instant (V/s).

    Every bit decided after read_s reads 0, and so do the bits after it, as the converter leaves
    them. rng, where given, adds kT/C to each top plate and the comparator's noise to each decision.
    """
    vinp, vinn = np.broadcast_arrays(np.asarray(vinp, dtype=float), np.asarray(vinn, dtype=float))
    count = vinp.shape
    levels, parasitic = parameters.parasitic_levels_v, parameters.parasitic_f
    sides = {"P": Side(caps_p, levels, parasitic), "N": Side(caps_n, levels, parasitic)}

    # sampling, bottom plates at their reset levels
    held = {"P": sample(parameters, vinp, slope_p), "N": sample(parameters, vinn, slope_n)}
    if rng is not None:
        for name, side in sides.items():
            held[name] = held[name] + ktc_sigma(parameters, side) * rng.standard_normal(count)
    high = {name: {f"B{half}{bit}": np.full(count, half == "P") for bit, half in HALF_BITS} for name in sides}
    charge = {}
    for name, side in sides.items():
        bottoms = sum(side.caps[net] * parameters.vref * at_high for net, at_high in high[name].items())
        charge[name] = side.array_f * held[name] + side.parasitic_charge(held[name]) - bottoms

    codes = np.zeros(count, dtype=int)
    time = np.full(count, parameters.start_s)
    alive = np.ones(count, dtype=bool)
    top = dict(held)
    for bit in range(BITS - 1, -1, -1):
        # the reference sags by its settling error at every decision after the first
        reference = parameters.vref - (parameters.reference_error_v if bit < BITS - 1 else 0.0)
        for name, side in sides.items():
            bottoms = sum(side.caps[net] * reference * at_high for net, at_high in high[name].items())
            top[name] = side.top(charge[name] + bottoms, top[name])

        residue = top["P"] - top["N"] - parameters.offset_v
        if rng is not None:
            residue = residue + parameters.noise_v * rng.standard_normal(count)
        if bit < BITS - 1:
            time = time + parameters.gap_s
        time = time + decision_time(parameters, residue)
        alive &= time <= read_s
        one = alive & (residue > 0)
        zero = alive & (residue <= 0)
        codes += one.astype(int) << bit

        # a 1 moves the P side's VREFP half down and the N side's VREFN half up, a 0 the mirror image
        if bit >= 2:
            high["P"][f"BP{bit}"] = np.where(one, False, high["P"][f"BP{bit}"])
            high["N"][f"BN{bit}"] = np.where(one, True, high["N"][f"BN{bit}"])
            high["P"][f"BN{bit}"] = np.where(zero, True, high["P"][f"BN{bit}"])
            high["N"][f"BP{bit}"] = np.where(zero, False, high["N"][f"BP{bit}"])
        elif bit == 1:
            high["P"]["BP1"] = np.where(one, False, high["P"]["BP1"])
            high["N"]["BP1"] = np.where(zero, False, high["N"]["BP1"])

    return Conversion(codes=codes, done_s=np.where(alive, time, np.inf))


def differential(parameters, level, slope=0.0):
    """Each side's input for a differential level (V) about the common mode."""
    level = np.asarray(level, dtype=float)
    return parameters.vcm + level / 2, parameters.vcm - level / 2, slope / 2, -slope / 2
