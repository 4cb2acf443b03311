"""SNDR and supply current of the sine bench, read from the waveforms that its deck wrote."""

import os
import sys
from pathlib import Path

from epistep import capture, spectrum, supply, waves

POINTS = 32
CYCLES = 15
PERIOD = 100e-9
FIRST_WINDOW = 110e-9


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"sine: {missing.args[0]} is not set: run this through signoff", file=sys.stderr)
        return 1

    try:
        table = waves.read(folder / "sine.txt")

        # the first CLK fall only takes EN in
        found = [conversion for conversion in capture.codes(table, vdd) if conversion.rise_ns > FIRST_WINDOW * 1e9 + 1]
        if len(found) != POINTS:
            raise waves.MeasurementError(f"{len(found)} conversions read, {POINTS} expected")
        codes = [conversion.code for conversion in found]
        sndr = spectrum.sndr_db(codes, CYCLES)
        current = supply.mean_current_ua(table, ["i(vsupply)", "i(vrefp_source)"],
                                         FIRST_WINDOW, FIRST_WINDOW + POINTS * PERIOD)
    except waves.MeasurementError as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1

    print("codes " + " ".join(map(str, codes)))
    print(f"sndr_db = {sndr:.2f}")
    print(f"i_total_ua = {current:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
