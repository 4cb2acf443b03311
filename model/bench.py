"""The converter's model at one corner, from block runs at that corner, run by signoff as a command bench."""

import argparse
import json
import math
import os
import sys

import numpy as np

from epistep.converter import Environment, SimulationError
from epistep.sine import PHASE_DEGREES, amplitude
from epistep.waves import MeasurementError
from model import array, blocks, figures
from model.agreement import read_time
from model.converter import convert, differential
from model.errors import ParameterError

DRAWS = 100
SEED = 20260
POINTS = 1024
CYCLES = 509
LEVEL_DBFS = -1.0
RATE_MSPS = 10.0


def sine(parameters, rate_msps=RATE_MSPS):
    """Each side's input and slope at the sampling instants of a coherent record."""
    frequency = CYCLES / POINTS * rate_msps * 1e6
    peak = 2 * amplitude(LEVEL_DBFS, parameters.vref)
    phase = math.radians(PHASE_DEGREES) + 2 * math.pi * CYCLES * np.arange(POINTS) / POINTS
    level = peak * np.sin(phase)
    slope = peak * 2 * math.pi * frequency * np.cos(phase)
    return differential(parameters, level, slope)


def caps(parameters, draw):
    """Both array halves of one mismatch draw; draw None is the drawn netlist's nominal."""
    if draw is None:
        nominal = array.draw(parameters.layout, parameters.unit_f)
        return nominal, dict(nominal)
    rng = np.random.default_rng([SEED, draw])
    return array.draw(parameters.layout, parameters.unit_f, rng), array.draw(parameters.layout, parameters.unit_f, rng)


def static_codes(parameters, caps_p, caps_n, rate_msps=RATE_MSPS):
    """Noise-free codes of held differential levels, as a function for the transition search."""
    def code_of(levels):
        vinp, vinn, _, _ = differential(parameters, levels)
        return convert(parameters, caps_p, caps_n, vinp, vinn, read_s=read_time(rate_msps)).codes
    return code_of


def run(parameters, draws=DRAWS):
    """Sine SNDR of every draw with noise, and the transition levels of every draw without it."""
    vinp, vinn, slope_p, slope_n = sine(parameters)
    results = []
    for draw in range(draws):
        caps_p, caps_n = caps(parameters, draw)
        noise = np.random.default_rng([SEED, draw, 1])
        conversion = convert(parameters, caps_p, caps_n, vinp, vinn, slope_p, slope_n,
                             read_s=read_time(RATE_MSPS), rng=noise)
        levels = figures.transitions(static_codes(parameters, caps_p, caps_n),
                                     -1.2 * parameters.vref, 1.2 * parameters.vref)
        dnl, inl, _ = figures.linearity(levels)
        results.append({
            "draw": draw,
            "codes": conversion.codes,
            "done_s": float(np.max(conversion.done_s)),
            "sndr_db": figures.sndr_db(conversion.codes, CYCLES),
            "sfdr_db": figures.sfdr_db(conversion.codes, CYCLES),
            "dnl": dnl, "inl": inl, "levels": levels,
        })
    return results


def record(parameters, checks, results, nominal_levels):
    worst = min(results, key=lambda result: result["sndr_db"])
    return {
        "corner": parameters.corner,
        "parameters": {name: getattr(parameters, name) for name in parameters.__dataclass_fields__ if name != "layout"},
        "units": parameters.layout.units,
        "checks": checks,
        "sndr_db": [result["sndr_db"] for result in results],
        "worst": {"draw": worst["draw"], "codes": worst["codes"].tolist(), "dnl": worst["dnl"].tolist(),
                  "inl": worst["inl"].tolist(), "levels": worst["levels"].tolist()},
        "nominal_levels": nominal_levels.tolist(),
        "cycles": CYCLES, "points": POINTS,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=4, help="block runs at once, one thread each")
    arguments = parser.parse_args(argv)

    try:
        environment = Environment.from_signoff()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set: run this through signoff", file=sys.stderr)
        return 1
    except SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    try:
        parameters, checks = blocks.measure(environment, corner, temperature, arguments.workers)
        results = run(parameters)
        nominal_levels = figures.transitions(static_codes(parameters, *caps(parameters, None)),
                                             -1.2 * parameters.vref, 1.2 * parameters.vref)
    except (SimulationError, MeasurementError, ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    (environment.folder / "model.json").write_text(json.dumps(record(parameters, checks, results, nominal_levels)))

    # parameters from this corner's block runs
    lsb = parameters.lsb_v
    print(f"model at {corner}: array {parameters.unit_f * parameters.layout.total * 1e12:.4f} pF a side, "
          f"parasitic {parameters.parasitic_f[0] * 1e15:.2f} to {parameters.parasitic_f[-1] * 1e15:.2f} fF, "
          f"offset {parameters.offset_v * 1e3:.3f} mV, noise {parameters.noise_v * 1e3:.3f} mV (an estimate from .noise), "
          f"decision {parameters.t0_s * 1e9:.3f} ns + {parameters.tau_s * 1e12:.1f} ps ln(1 V/|v|), "
          f"start {parameters.start_s * 1e9:.2f} ns, gap {parameters.gap_s * 1e9:.2f} ns, "
          f"reference error {parameters.reference_error_v * 1e3:.3f} mV")
    print("sampler: " + ", ".join(f"{level:.2f} V pedestal {pedestal * 1e3:+.3f} mV delay {delay * 1e12:.1f} ps"
                                   for level, pedestal, delay in zip(parameters.sampler_levels_v,
                                                                     parameters.pedestal_v, parameters.delay_s)))

    # figures, the comparator's noise in every one of them being an estimate
    sndr = np.array([result["sndr_db"] for result in results])
    worst = results[int(np.argmin(sndr))]
    full_scale = (nominal_levels[-1] - nominal_levels[0]) * 1024 / 1022
    print(f"sndr_db = {sndr.min():.3f}")
    print(f"sndr_median_db = {np.median(sndr):.3f}")
    print(f"sndr_best_db = {sndr.max():.3f}")
    print(f"sndr_sigma_db = {sndr.std():.3f}")
    print(f"enob_bits = {figures.enob(sndr.min()):.3f}")
    print(f"enob_median_bits = {figures.enob(np.median(sndr)):.3f}")
    print(f"sfdr_db = {min(result['sfdr_db'] for result in results):.3f}")
    print(f"dnl_lsb = {max(np.max(np.abs(result['dnl'])) for result in results):.3f}")
    print(f"inl_lsb = {max(np.max(np.abs(result['inl'])) for result in results):.3f}")
    print(f"dnl_worst_draw_lsb = {np.max(np.abs(worst['dnl'])):.3f}")
    print(f"range_v = {full_scale:.4f}")
    print(f"gain_error_percent = {(full_scale / (2 * parameters.vref) - 1) * 100:.3f}")
    print(f"decide_ns = {max(result['done_s'] for result in results) * 1e9:.3f}")
    print(f"model: {len(results)} draws from seed {SEED}, {POINTS} points with {CYCLES} cycles at {LEVEL_DBFS:g} dBFS, "
          f"worst draw {worst['draw']}; dnl and inl from noise-free transition levels, nominal lsb {lsb * 1e3:.4f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
