"""The split array of one side, read from the built cdac netlist."""

import re
from dataclasses import dataclass

import numpy as np

from model.errors import ParameterError

# bit 1 has one unit reset to VREFP and no VREFN half, and the dummy sits on VREFN for good
HALF_BITS = [(bit, half) for bit in range(9, 1, -1) for half in ("P", "N")] + [(1, "P")]
PORTS = [f"B{half}{bit}" for bit, half in HALF_BITS] + ["VREFN"]

# kit MIM matching: sigma of one capacitor is 1% over the square root of its area in um2
MISMATCH_PERCENT_UM = 1.0

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip())
    if not match:
        raise ParameterError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


@dataclass(frozen=True)
class Layout:
    """Units of each bottom-plate net and the area of one unit."""

    units: dict
    unit_area_um2: float

    @property
    def total(self):
        return sum(self.units.values())

    @property
    def sigma(self):
        """Relative sigma of one unit."""
        return MISMATCH_PERCENT_UM / 100 / np.sqrt(self.unit_area_um2)


def read_layout(netlist_text):
    """Units per half-bit from the cdac subcircuit: one cap_cmim instance of m units a bottom-plate net."""
    match = re.search(r"^\.subckt\s+cdac\s+(.*?)$(.*?)^\.ends", netlist_text, re.I | re.M | re.S)
    if not match:
        raise ParameterError("the netlist holds no cdac subcircuit")
    ports = match.group(1).split()
    if [port.upper() for port in ports] != ["TOP"] + PORTS:
        raise ParameterError(f"cdac ports are {' '.join(ports)}, expected TOP {' '.join(PORTS)}")

    units, areas = {}, set()
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) < 4 or words[3] != "cap_cmim":
            raise ParameterError(f"cdac holds something other than a cap_cmim: {line.strip()!r}")
        top, bottom = words[1].upper(), words[2].upper()
        if top != "TOP" or bottom not in PORTS:
            raise ParameterError(f"cdac capacitor between {words[1]} and {words[2]}, expected TOP and a bottom-plate port")
        if bottom in units:
            raise ParameterError(f"two cdac capacitors on {bottom}")
        values = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        try:
            width, length, count = spice_number(values["w"]), spice_number(values["l"]), spice_number(values.get("m", "1"))
        except KeyError as missing:
            raise ParameterError(f"cdac capacitor on {bottom} has no {missing.args[0]}") from None
        if count != int(count) or count < 1:
            raise ParameterError(f"cdac capacitor on {bottom} has m={values.get('m')}, not a whole number of units")
        units[bottom] = int(count)
        areas.add(round(width * length * 1e12, 6))

    missing = [port for port in PORTS if port not in units]
    if missing:
        raise ParameterError(f"cdac has no capacitor on {', '.join(missing)}")
    if len(areas) != 1:
        raise ParameterError(f"cdac units differ in area: {sorted(areas)} um2")
    return Layout(units=units, unit_area_um2=areas.pop())


def draw(layout, unit_f, rng=None):
    """Capacitance (F) of each bottom-plate net, every unit drawn on its own when rng is given."""
    if rng is None:
        return {net: count * unit_f for net, count in layout.units.items()}
    return {net: float(np.sum(unit_f * (1 + layout.sigma * rng.standard_normal(count))))
            for net, count in layout.units.items()}
