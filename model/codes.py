"""Output codes of the converter read from a simulation record"""

from model.waveform import WaveformError, edges, pulses, value_at

BITS = 10


def bit_names():
    return [f"d{k}" for k in reversed(range(BITS))]


def logic_level(value, supply):
    """Return 1 or 0 for a settled digital level, refusing anything in between."""
    if value >= 0.7 * supply:
        return 1
    if value <= 0.3 * supply:
        return 0
    raise WaveformError(f"level {value:.3f} V is neither low nor high at {supply:g} V")


def read_codes(record, supply):
    """List (drdy rising edge, code) for every complete ready pulse in the record."""
    time = record["time"]
    conversions = []
    for rise, fall in pulses(time, record["drdy"], 0.5 * supply, rising=True):
        if fall is None:
            continue

        # sample the bus mid-pulse, clear of both bridge edges
        instant = 0.5 * (rise + fall)
        code = 0
        for name in bit_names():
            code = 2 * code + logic_level(value_at(time, record[name], instant), supply)
        conversions.append((rise, code))
    return conversions


def hold_edges(record, conversions, supply):
    """The hold edge that started each conversion: the last one before its DRDY."""
    holds = edges(record["time"], record["hold"], 0.5 * supply, rising=True)
    found = []
    for ready, _ in conversions:
        started = [instant for instant in holds if instant < ready]
        if not started:
            raise WaveformError(f"conversion ready at {ready:g} s has no hold edge before it")
        found.append(started[-1])
    return found


def sampled_inputs(record, conversions, supply, signal="vsrc"):
    """The input held at the hold edge that started each conversion."""
    return [value_at(record["time"], record[signal], instant)
            for instant in hold_edges(record, conversions, supply)]
