import numpy as np

from epistep.waves import MeasurementError


def mean_current_ua(waves, columns, start, stop):
    if isinstance(columns, str):
        columns = [columns]
    if not columns:
        raise MeasurementError("no current columns given")
    missing = [name for name in ["time", *columns] if name not in waves]
    if missing:
        raise MeasurementError(f"waveforms lack {', '.join(missing)}")

    time = np.asarray(waves["time"], dtype=float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if not start < stop:
        raise MeasurementError(f"window start {start} is not before its stop {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:.4g} to {stop:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)"
        )

    # ngspice gives a source's branch current as negative while it delivers, so each column is negated
    current = -sum(np.asarray(waves[name], dtype=float) for name in columns)
    if current.shape != time.shape or not np.all(np.isfinite(current)):
        raise MeasurementError("current columns do not match the time column or are not finite")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    charge = np.sum((values[1:] + values[:-1]) / 2 * np.diff(points))
    return float(charge / (stop - start) * 1e6)


# the converter's blocks by cell, for the current of each from VDD
GROUPS = {"head": "head", "bootsw": "sampler", "cmp": "comparator", "slice": "slices",
          "drv": "drivers", "drvmid": "drivers", "drvlow": "drivers"}


def metered(netlist):
    """The converter's netlist with each group's VDD pin fed through a zero-volt source of its own.

    Only benches use this copy, to read each group's supply current, so the product netlist holds no
    meter. Every instance of a metered cell must end in its VDD and VSS pins.
    """
    lines, groups = [], []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in GROUPS:
            if words[-3:-1] != ["VDD", "VSS"]:
                raise MeasurementError(f"instance {words[0]} does not end in VDD VSS {words[-1]}")
            group = GROUPS[words[-1]]
            words[-3] = f"vdd_{group}"
            line = " ".join(words)
            if group not in groups:
                groups.append(group)
        if line.lower().startswith(".ends") and groups:
            lines += [f"vmeter_{group} vdd_{group} VDD 0" for group in groups]
        lines.append(line)
    missing = sorted(set(GROUPS.values()) - set(groups))
    if missing:
        raise MeasurementError(f"the netlist has no instance of {', '.join(missing)}")
    return "\n".join(lines) + "\n", [f"i(v.xadc.vmeter_{group})" for group in groups]
