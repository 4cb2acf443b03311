"""Two-pass ramp of the whole converter, run by signoff as a command bench."""

import json
import sys

from epistep import linearity, validity
from epistep.converter import ENABLE_LOW_NS, arguments as converter_arguments, Environment, SimulationError, Timing, convert
from epistep.waves import MeasurementError

# ends inside the range that a 2% top-plate parasitic leaves
LOW, HIGH = -0.94, 0.94
LEVELS = 32


def decision_time(found):
    """Worst CLK fall to DONE of the conversions (ns); a conversion without a DONE that holds to the read fails it."""
    if not found:
        raise MeasurementError("no conversions to time")
    late = [index for index, conversion in enumerate(found) if conversion.decide_ns is None]
    if late:
        raise MeasurementError(f"conversions {late} raised no DONE that held until the read")
    return max(conversion.decide_ns for conversion in found)


def main(argv=None):
    arguments = converter_arguments(__doc__, argv, groups="runs that pass two is split into")

    try:
        environment = Environment.from_signoff()
        timing = Timing(arguments.rate, enable_low_ns=ENABLE_LOW_NS)
        lsb = 2 * environment.vref / 1024

        low_inputs, high_inputs = linearity.pass_one_inputs(LOW, HIGH, lsb)
        ends = list(low_inputs) + list(high_inputs)
        first = convert(ends, timing, environment, "pass1-",
                        workers=arguments.workers, groups=min(2, arguments.groups))
        codes_one = [conversion.code for conversion in first]
        record = {"rate_msps": arguments.rate, "lsb_v": lsb, "first_window_ns": timing.window_ns(0),
                  "pass_one": {"inputs": list(map(float, ends)), "codes": codes_one},
                  "decide_ns": [conversion.decide_ns for conversion in first]}

        # a late conversion voids both figures, so pass two would do no work for either row
        late = validity.late(first, ends)
        if late:
            (environment.folder / "ramp.json").write_text(json.dumps(record, indent=1))
            for reason in late:
                print(f"ramp: pass one {reason}", file=sys.stderr)
            print("ramp: pass two not run, since no INL or decision time can be given", file=sys.stderr)
            return 0

        line = linearity.fit_line(low_inputs, codes_one[:4], high_inputs, codes_one[4:])

        inputs, targets = linearity.pass_two_inputs(line, LOW, HIGH, count=LEVELS)
        second = convert(list(inputs), timing, environment, "pass2-",
                         workers=arguments.workers, groups=arguments.groups)
        codes_two = [conversion.code for conversion in second]
        figure = linearity.inl(codes_two, targets)
        problems = validity.problems(first + second, ends + list(inputs))
    except (SimulationError, MeasurementError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1

    record.update({
        "line": {"offset": line.offset, "gain": line.gain},
        "pass_two": {"inputs": list(map(float, inputs)), "targets": list(map(float, targets)), "codes": codes_two},
        "decide_ns": [conversion.decide_ns for conversion in first + second],
    })
    (environment.folder / "ramp.json").write_text(json.dumps(record, indent=1))

    for level, target, code in zip(inputs, targets, codes_two):
        print(f"level {level:+.6f} V  line {target:7.1f}  code {code:4d}")
    for problem in problems:
        print(f"ramp: {problem}", file=sys.stderr)
    if not problems:
        print(f"inl_lsb = {figure:.3f}")

    try:
        print(f"t_decide_ns = {decision_time(first + second):.3f}")
    except MeasurementError as error:
        print(f"ramp: {error}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
