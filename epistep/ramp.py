"""Two-pass ramp of the whole converter, run by signoff as a command bench."""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from epistep import linearity, validity
from epistep.converter import ENABLE_LOW_NS, arguments as converter_arguments, Environment, SimulationError, Timing, convert
from epistep.waves import MeasurementError
from model import agreement, blocks
from model.errors import ParameterError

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
    arguments = converter_arguments(__doc__, argv, groups="runs that pass two is split into",
                                    extra=[("--model", "compare the codes with the model's at this corner")])
    with ThreadPoolExecutor(1) as pool:
        return ramp(arguments, pool)


def ramp(arguments, pool):
    try:
        environment = Environment.from_signoff()

        # the model's block runs go alongside pass one
        model = None
        if arguments.model:
            model = pool.submit(blocks.measure, environment, os.environ.get("SIGNOFF_CORNER", ""),
                                float(os.environ["SIGNOFF_TEMP"]), 2)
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

        if model is not None:
            parameters, _ = model.result()
            compared = agreement.compare(parameters, inputs, second, arguments.rate)
    except (SimulationError, MeasurementError, ParameterError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    except KeyError as missing:
        print(f"ramp: {missing.args[0]} is not set: run this through signoff", file=sys.stderr)
        return 1

    record.update({
        "line": {"offset": line.offset, "gain": line.gain},
        "pass_two": {"inputs": list(map(float, inputs)), "targets": list(map(float, targets)), "codes": codes_two},
        "decide_ns": [conversion.decide_ns for conversion in first + second],
    })
    if model is not None:
        record["pass_two"]["model_codes"] = compared.codes
    (environment.folder / "ramp.json").write_text(json.dumps(record, indent=1))

    for level, target, code in zip(inputs, targets, codes_two):
        print(f"level {level:+.6f} V  line {target:7.1f}  code {code:4d}")
    for problem in problems:
        print(f"ramp: {problem}", file=sys.stderr)
    if not problems:
        print(f"inl_lsb = {figure:.3f}")

    if model is not None:
        print(f"model and transistors compared on {compared.count} of {len(inputs)} codes of pass two "
              f"(model at {parameters.corner}, no mismatch and no noise)")
        if compared.count:
            print(f"model_lsb = {compared.largest:.1f}")
        else:
            print("ramp: no valid code to compare with the model", file=sys.stderr)

    try:
        print(f"t_decide_ns = {decision_time(first + second):.3f}")
    except MeasurementError as error:
        print(f"ramp: {error}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
