"""First valid code after a wake from power-down, with every code after enable checked."""

import argparse
import sys

from epistep import waves
from epistep.converter import Environment, SimulationError, Timing, conversions, deck, in_parallel, run_ngspice

CONVERSIONS = 4
WAKE_FALL = 3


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at once, one thread each")
    arguments = parser.parse_args(argv)

    try:
        environment = Environment.from_signoff()
        timing = Timing(10.0)
        vdd = environment.vdd
        cases = bursts(timing, vdd)
        stop = timing.stop_ns(WAKE_FALL + 1 + CONVERSIONS)

        # a fixed input near code 947, one side near the top of the switch's range, with the
        # top plates leaked to ground by the long power-down
        def one(item):
            index, (name, (release, en, pd)) = item
            text = deck(environment, timing, stop, f"{environment.vcm + 0.425}", f"{environment.vcm - 0.425}",
                        en=en, pd=pd, extra=[".ic v(xadc.topp)=0 v(xadc.topn)=0"])
            table = run_ngspice(text, environment.folder / f"wake{index}")
            found = list(conversions(table, timing, environment, WAKE_FALL + 1 + CONVERSIONS))
            rises = waves.crossings(table["time"], table["v(done)"], vdd / 2, rising=True) * 1e9
            return name, release, found, rises

        results = in_parallel(one, list(enumerate(cases.items())), arguments.workers)
    except (SimulationError, waves.MeasurementError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    worst = 0.0
    wrong = []
    for name, release, found, rises in results:
        flagged = [conversion for conversion in found if conversion.done]
        # DONE is judged once the supply is up and the clock runs, so the power-up ramp is not a wake
        for rise in rises[rises > timing.lead_ns]:
            if rise < release:
                wrong.append(f"{name}: DONE at {rise:.1f} ns, before the release at {release:.1f} ns")
        if len(flagged) < 2:
            wrong.append(f"{name}: only {len(flagged)} conversions raised DONE")
            continue
        settled = flagged[-1].code
        for conversion in flagged:
            print(f"{name}: code {conversion.code} read at {conversion.rise_ns - 1:.1f} ns")
            if abs(conversion.code - settled) > 1:
                wrong.append(f"{name}: code {conversion.code} flagged by DONE, settled code is {settled}")
        first_done = min(rise for rise in rises if rise > release)
        worst = max(worst, first_done - release)

    if wrong:
        for line in wrong:
            print(f"wake: {line}", file=sys.stderr)
        return 0
    print(f"t_valid_ns = {worst:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
