"""SNDR and supply current of the whole converter on a coherent near-Nyquist sine."""

import math
import sys

from epistep import spectrum, supply, validity
from epistep.converter import ENABLE_LOW_NS, ROOT, arguments as converter_arguments, Environment, SimulationError, Timing, conversions, deck, in_parallel, run_ngspice, split
from epistep.waves import MeasurementError

POINTS = 32
CYCLES = 15
LEVEL_DBFS = -1.0
PHASE_DEGREES = 17.0
DRAWN = ["i(vsupply)", "i(vrefp_source)"]
RETURN = ["i(vrefn_source)"]


def amplitude(level_dbfs, vref):
    """Peak of each input side. Full scale is 2 vref peak to peak, differential."""
    return 10 ** (level_dbfs / 20) * vref / 2


def signal_frequency(cycles, points, rate_msps):
    """Frequency (Hz) of a coherent sine of cycles in points samples, below Nyquist."""
    if int(cycles) != cycles or not 0 < cycles < points / 2:
        raise MeasurementError(f"{cycles} cycles in {points} points is not below Nyquist")
    if math.gcd(int(cycles), points) != 1:
        raise MeasurementError(f"{cycles} cycles in {points} points repeat codes (common factor)")
    return cycles / points * rate_msps * 1e6


def sample_levels(timing, peak, frequency, count):
    """Differential input (V) of each conversion of the record at the CLK fall that ends its sampling."""
    return [2 * peak * math.sin(math.radians(PHASE_DEGREES) + 2 * math.pi * frequency * timing.fall_ns(index + 1) * 1e-9)
            for index in range(count)]


def current_window(timing, count):
    """Start and stop (s) of a run's whole conversions, from the first sampling window on."""
    if count < 1:
        raise MeasurementError(f"a run of {count} conversions has no current window")
    return timing.window_ns(0) * 1e-9, timing.window_ns(count) * 1e-9


def weighted_mean(values, counts):
    if len(values) != len(counts) or not sum(counts) > 0:
        raise MeasurementError("runs and their conversion counts do not match")
    return sum(value * count for value, count in zip(values, counts)) / sum(counts)


def main(argv=None):
    arguments = converter_arguments(__doc__, argv)

    try:
        environment = Environment.from_signoff()
        timing = Timing(arguments.rate, enable_low_ns=ENABLE_LOW_NS)
        frequency = signal_frequency(CYCLES, POINTS, arguments.rate)
        peak = amplitude(LEVEL_DBFS, environment.vref)

        # each group's supply current through a metered copy of the converter's netlist
        metered, meters = supply.metered((ROOT / "spice" / "epistep.spice").read_text())
        converter = environment.folder / "epistep_metered.spice"
        converter.write_text(metered)

        # each run starts its sine where its first sample falls in the whole record
        def one(item):
            index, samples = item
            phase = PHASE_DEGREES + 360.0 * CYCLES / POINTS * samples[0]
            source = "sin({} {} {:.6e} 0 0 {:.6f})"
            offset = peak * math.sin(math.radians(phase))
            text = deck(environment, timing, timing.stop_ns(len(samples)),
                        source.format(environment.vcm, peak, frequency, phase),
                        source.format(environment.vcm, -peak, frequency, phase),
                        (environment.vcm + offset, environment.vcm - offset), converter=converter, probes=meters)
            table = run_ngspice(text, environment.folder / f"sine{index}")
            found = conversions(table, timing, environment, len(samples))
            start, stop = current_window(timing, len(samples))
            drawn = supply.mean_current_ua(table, DRAWN, start, stop)
            returned = supply.mean_current_ua(table, RETURN, start, stop)
            groups = [supply.mean_current_ua(table, meter, start, stop) for meter in meters]
            return found, drawn, returned, len(samples), groups

        results = in_parallel(one, list(enumerate(split(list(range(POINTS)), arguments.groups))), arguments.workers)
        record = [conversion for found, *_ in results for conversion in found]
        codes = [conversion.code for conversion in record]
        problems = validity.problems(record, sample_levels(timing, peak, frequency, POINTS))
        sndr = None if problems else spectrum.sndr_db(codes, CYCLES)
        counts = [result[3] for result in results]
        drawn = weighted_mean([result[1] for result in results], counts)
        returned = weighted_mean([result[2] for result in results], counts)
        groups = [weighted_mean([result[4][index] for result in results], counts) for index in range(len(meters))]
    except (SimulationError, MeasurementError) as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1

    print("codes " + " ".join(map(str, codes)))
    for problem in problems:
        print(f"sine: {problem}", file=sys.stderr)
    if not problems:
        print(f"sndr_db = {sndr:.2f}")
    print(f"i_total_ua = {drawn:.2f}")
    # vrefn delivers a negative current: it takes back the reference current
    print(f"i_vrefn_ua = {returned:.2f}")
    for meter, current in zip(meters, groups):
        name = meter.split("vmeter_")[1].rstrip(")")
        print(f"i_{name}_ua = {current:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
