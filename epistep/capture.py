from dataclasses import dataclass

import numpy as np

from epistep.waves import MeasurementError, crossings

BITS = tuple(f"v(d{bit})" for bit in range(9, -1, -1))


@dataclass(frozen=True)
class Conversion:
    rise_ns: float
    code: int
    done: bool
    decide_ns: float | None


def decision_ns(fall, read_at, done_rises, done_falls):
    """CLK fall to the DONE rise that stays high until the read; None without one."""
    rose = done_rises[(done_rises > fall) & (done_rises <= read_at)]
    if not len(rose):
        return None
    if np.any((done_falls > rose[-1]) & (done_falls <= read_at)):
        return None
    return float(rose[-1] - fall) * 1e9


def codes(waves, vdd, bits=BITS, clk="v(clk)", done="v(done)", before=1e-9):
    needed = ["time", clk, done, *bits]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise MeasurementError(f"waveforms lack {', '.join(missing)}")
    if not vdd > 0:
        raise MeasurementError(f"vdd must be positive, got {vdd}")
    if not bits:
        raise MeasurementError("no bit columns given")

    time = np.asarray(waves["time"], dtype=float)
    half = vdd / 2
    clk_rises = crossings(time, waves[clk], half, rising=True)
    clk_falls = crossings(time, waves[clk], half, rising=False)
    done_rises = crossings(time, waves[done], half, rising=True)
    done_falls = crossings(time, waves[done], half, rising=False)

    conversions = []
    for rise in clk_rises:
        earlier = clk_falls[clk_falls < rise]
        if not len(earlier):
            continue
        fall = earlier[-1]
        read_at = rise - before
        if read_at <= fall:
            raise MeasurementError(
                f"CLK low for only {(rise - fall) * 1e9:.3f} ns before {rise * 1e9:.3f} ns, "
                f"too short to read {before * 1e9:.3f} ns ahead"
            )

        # bits
        code = 0
        for name in bits:
            level = float(np.interp(read_at, time, waves[name]))
            if 0.3 * vdd <= level <= 0.7 * vdd:
                raise MeasurementError(f"{name} undecided at {read_at * 1e9:.3f} ns ({level:.3f} V)")
            code = 2 * code + (level > half)

        done_at_read = bool(np.interp(read_at, time, waves[done]) > half)
        conversions.append(Conversion(
            rise_ns=float(rise) * 1e9,
            code=code,
            done=done_at_read,
            decide_ns=decision_ns(fall, read_at, done_rises, done_falls) if done_at_read else None,
        ))

    if not conversions:
        raise MeasurementError("no CLK rise after a CLK fall, so no conversion to read")
    return conversions
