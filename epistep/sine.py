"""SNDR and supply current of the whole converter on a coherent near-Nyquist sine."""

import sys

from epistep import spectrum, supply
from epistep.converter import arguments as converter_arguments, Environment, SimulationError, Timing, conversions, deck, in_parallel, run_ngspice, split
from epistep.waves import MeasurementError

POINTS = 32
CYCLES = 15
LEVEL_DBFS = -1.0
PHASE_DEGREES = 17.0


def main(argv=None):
    arguments = converter_arguments(__doc__, argv)

    try:
        environment = Environment.from_signoff()
        timing = Timing(arguments.rate)
        frequency = CYCLES / POINTS * arguments.rate * 1e6
        amplitude = 10 ** (LEVEL_DBFS / 20) * environment.vref / 2

        # each run starts its sine where its first sample falls in the whole record
        def one(item):
            index, samples = item
            phase = PHASE_DEGREES + 360.0 * CYCLES / POINTS * samples[0]
            source = "sin({} {} {:.6e} 0 0 {:.6f})"
            text = deck(environment, timing, timing.stop_ns(len(samples)),
                        source.format(environment.vcm, amplitude, frequency, phase),
                        source.format(environment.vcm, -amplitude, frequency, phase))
            table = run_ngspice(text, environment.folder / f"sine{index}")
            found = conversions(table, timing, environment, len(samples))
            start, stop = timing.window_ns(0) * 1e-9, timing.window_ns(len(samples)) * 1e-9
            current = supply.mean_current_ua(table, ["i(vsupply)", "i(vrefp_source)"], start, stop)
            return found, current, len(samples)

        results = in_parallel(one, list(enumerate(split(list(range(POINTS)), arguments.groups))), arguments.workers)
        codes = [conversion.code for found, _, _ in results for conversion in found]
        sndr = spectrum.sndr_db(codes, CYCLES)
        current = sum(value * count for _, value, count in results) / POINTS
    except (SimulationError, MeasurementError) as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1

    print("codes " + " ".join(map(str, codes)))
    print(f"sndr_db = {sndr:.2f}")
    print(f"i_total_ua = {current:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
