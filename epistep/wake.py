"""First valid code after a wake from power-down, with the code checked against the input."""

import argparse
import math
import sys

from epistep import waves
from epistep.converter import Environment, SimulationError, Timing, conversions, deck, in_parallel, run_ngspice, transient

WAKE_FALL = 1
LIMIT_NS = 1000.0
LEVEL = 0.85

# the array's top-plate parasitic may shrink the range from 2.0 to 1.95 Vpp, which moves codes
# away from mid-scale, and offset and quantization add a little either way
RANGE_SHRINK = 1.95 / 2.0
MARGIN_LSB = 2


def bursts(timing, vdd):
    """Release edge (ns) and the EN and PD sources of each wake, at its worst CLK phase."""
    fall = timing.fall_ns(WAKE_FALL)
    pd_release = fall - 2.0
    en_raise = fall + 1.0
    return {
        # a runt window if PD were taken in at once
        "pd released 2 ns before a fall": (pd_release, f"pwl(0 0 5n {vdd})",
                                           f"pwl(0 0 5n {vdd} {pd_release - 0.1:.3f}n {vdd} {pd_release + 0.1:.3f}n 0)"),
        # the longest wait for the first whole window
        "en raised 1 ns after a fall": (en_raise, f"pwl(0 0 {en_raise - 0.1:.3f}n 0 {en_raise + 0.1:.3f}n {vdd})", "0"),
    }


def code_window(level, vref, bits=10):
    """Lowest and highest code that a working converter can give for a differential level."""
    lsb = 2 * vref / 2 ** bits
    middle = 2 ** (bits - 1)
    steps = [level / lsb, level / (lsb * RANGE_SHRINK)]
    return math.floor(middle + min(steps)) - MARGIN_LSB, math.ceil(middle + max(steps)) + MARGIN_LSB


def analysis(timing, release, vdd):
    """Runs until the read after the first DONE following the release, or the limit past it.

    ngspice halts at each breakpoint, so a working wake costs one conversion rather than the
    ten that fit in the limit.
    """
    stop = release + LIMIT_NS + timing.period_ns + 2.0
    lead, period = timing.lead_ns, timing.period_ns
    return stop, [
        f"stop when time > {release:.3f}n",
        transient(stop),
        "delete all",
        f"stop when v(done) > {vdd / 2:.4f}",
        "resume",
        "let now = time[length(time) - 1]",
        f"if now < {stop - 1.0:.3f}n",
        f"  let next = {lead}n + {period}n*(floor((now - {lead}n)/{period}n) + 1) + 2n",
        "  delete all",
        "  stop when time > $&next",
        "  resume",
        "end",
    ]


def judge(name, release, found, rises, first_edge, window):
    """Time from release to the first DONE rise (ns), and the problems that void it.

    found holds the run's conversions, rises its DONE rises (ns). DONE is judged from the first
    CLK edge, once the supply is up.
    """
    problems = [f"{name}: DONE at {rise:.1f} ns, before the release at {release:.1f} ns"
                for rise in rises if first_edge < rise < release]
    after = sorted(rise for rise in rises if rise > release)
    if not after:
        return None, problems + [f"{name}: no DONE within {LIMIT_NS:.0f} ns of the release"]
    first = after[0]

    read = [conversion for conversion in found if conversion.rise_ns > first]
    if not read or not read[0].done:
        problems.append(f"{name}: the DONE at {first:.1f} ns does not stay high until the next read")
    low, high = window
    for conversion in found:
        if conversion.done and conversion.rise_ns > release and not low <= conversion.code <= high:
            problems.append(f"{name}: code {conversion.code} flagged by DONE, the input gives {low} to {high}")
    return first - release, problems


def worst(results):
    """The slowest wake of the cases, or None when any case has a problem."""
    if not results or any(problems or figure is None for figure, problems in results):
        return None
    return max(figure for figure, _ in results)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at once, one thread each")
    arguments = parser.parse_args(argv)

    try:
        environment = Environment.from_signoff()
        timing = Timing(10.0)
        vdd = environment.vdd
        window = code_window(LEVEL, environment.vref)

        # one side near the top of the switch's range, with the top plates at ground as a long
        # power-down leaves them
        def one(item):
            index, (name, (release, en, pd)) = item
            stop, control = analysis(timing, release, vdd)
            high, low = environment.vcm + LEVEL / 2, environment.vcm - LEVEL / 2
            text = deck(environment, timing, stop, f"{high}", f"{low}", (high, low), en=en, pd=pd, extra=[".ic v(xadc.topp)=0 v(xadc.topn)=0"], analysis=control)
            table = run_ngspice(text, environment.folder / f"wake{index}")
            found = conversions(table, timing, environment, None)
            rises = waves.crossings(table["time"], table["v(done)"], vdd / 2, rising=True) * 1e9
            return judge(name, release, found, rises, timing.lead_ns, window)

        results = in_parallel(one, list(enumerate(bursts(timing, vdd).items())), arguments.workers)
    except (SimulationError, waves.MeasurementError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    for _, problems in results:
        for problem in problems:
            print(f"wake: {problem}", file=sys.stderr)
    figure = worst(results)
    if figure is not None:
        print(f"t_valid_ns = {figure:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
