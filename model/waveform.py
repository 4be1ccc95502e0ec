"""Waveform files written by ngspice's wrdata"""

import math


class WaveformError(ValueError):
    pass


def vector_name(name):
    """Node voltages are keyed by their node name, so v(top) and top are one column."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_wrdata(path, required=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data rows")

    names = [vector_name(name) for name in lines[0]]
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise WaveformError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        for name, field in zip(names, row):
            try:
                value = float(field)
            except ValueError as error:
                raise WaveformError(f"{path}:{number}: not a number: {field!r}") from error
            if not math.isfinite(value):
                raise WaveformError(f"{path}:{number}: {name} is {field}")
            columns[name].append(value)

    time = columns[names[0]]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not increase")
    missing = [name for name in required if vector_name(name) not in columns]
    if missing:
        raise WaveformError(f"{path}: missing columns {', '.join(missing)}")
    columns["time"] = time
    return columns


def value_at(time, values, instant):
    """Linear interpolation of values at one instant inside the record."""
    if not time[0] <= instant <= time[-1]:
        raise WaveformError(f"instant {instant:g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (instant - time[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def edges(time, values, threshold, rising=True):
    """Interpolated instants at which values cross threshold in one direction."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        crossed = before < threshold <= after if rising else before > threshold >= after
        if crossed:
            share = (threshold - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def pulses(time, values, threshold, rising=True):
    """(start, end) of each pulse that begins with a crossing in the given direction.

    end is the next crossing the other way, or None where the record ends first.
    """
    starts = edges(time, values, threshold, rising)
    ends = edges(time, values, threshold, not rising)
    return [(start, next((instant for instant in ends if instant > start), None)) for start in starts]
