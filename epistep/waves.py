from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def _number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read waveform file ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty waveform file")

    # header
    _, names = lines[0]
    if _number(names[0]):
        raise MeasurementError(f"{path}: no header line of vector names (wrdata needs wr_vecnames set)")
    if names[0] != "time":
        raise MeasurementError(f"{path}: first column is {names[0]!r}, expected 'time' (wrdata needs wr_singlescale set)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}: repeated column names {', '.join(repeated)}")
    if len(lines) == 1:
        raise MeasurementError(f"{path}: header but no data rows")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} values, header names {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            field = next(field for field in fields if not _number(field))
            raise MeasurementError(f"{path}:{number}: not a number: {field!r}") from None
    table = np.array(rows)
    bad = np.argwhere(~np.isfinite(table))
    if len(bad):
        row, column = bad[0]
        raise MeasurementError(f"{path}:{lines[row + 1][0]}: {names[column]} is {table[row, column]}")

    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(f"{path}:{lines[row + 1][0]}: time does not increase")

    return {name: table[:, column] for column, name in enumerate(names)}


def crossings(time, values, level, rising=True):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError(f"time and values differ in shape ({time.shape} and {values.shape})")
    if len(time) < 2:
        raise MeasurementError("fewer than two points, no edge can be found")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("time or values not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")

    # a sample exactly at the level counts as high, so a touch gives one rise and one fall
    high = values >= level
    if rising:
        edges = np.flatnonzero(~high[:-1] & high[1:])
    else:
        edges = np.flatnonzero(high[:-1] & ~high[1:])

    before, after = values[edges], values[edges + 1]
    fraction = (level - before) / (after - before)
    return time[edges] + fraction * (time[edges + 1] - time[edges])
