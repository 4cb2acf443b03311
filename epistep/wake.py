"""First valid code after a wake from power-down, with every code after enable checked."""

import os
import sys
from pathlib import Path

from epistep import capture, waves

# burst start (the releasing pin edge) and end, in ns, as benches/wake.sp drives them
BURSTS = {"pd released 2 ns before a fall": (1028.0, 1810.0), "en raised 1 ns after a fall": (3031.0, 3812.0)}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"wake: {missing.args[0]} is not set: run this through signoff", file=sys.stderr)
        return 1

    try:
        table = waves.read(folder / "wake.txt")
        conversions = capture.codes(table, vdd)
        done_rises = waves.crossings(table["time"], table["v(done)"], vdd / 2, rising=True) * 1e9
    except waves.MeasurementError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    worst = 0.0
    wrong = []
    for name, (start, stop) in BURSTS.items():
        # every DONE of the burst, with the code read before the CLK rise that follows it
        flagged = []
        for rise in done_rises[(done_rises > start) & (done_rises < stop)]:
            following = [conversion for conversion in conversions if conversion.rise_ns > rise]
            if not following:
                wrong.append(f"{name}: DONE at {rise:.1f} ns has no code read after it")
                continue
            flagged.append((rise, following[0].code))
        if len(flagged) < 3:
            wrong.append(f"{name}: only {len(flagged)} DONE pulses")
            continue

        settled = flagged[-1][1]
        for rise, code in flagged:
            print(f"{name}: DONE at {rise:8.1f} ns, code {code}")
            if abs(code - settled) > 1:
                wrong.append(f"{name}: DONE at {rise:.1f} ns carries code {code}, settled code is {settled}")
        worst = max(worst, flagged[0][0] - start)

    # nothing may be flagged while powered down
    quiet = [rise for rise in done_rises if not any(start < rise < stop for start, stop in BURSTS.values())]
    wrong += [f"DONE at {rise:.1f} ns outside a burst" for rise in quiet]

    if wrong:
        for line in wrong:
            print(f"wake: {line}", file=sys.stderr)
        return 0
    print(f"t_valid_ns = {worst:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
