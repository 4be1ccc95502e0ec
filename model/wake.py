"""Wake-up time from power-down release to the first good code"""

from model.codes import read_codes
from model.waveform import WaveformError, pulses


def releases(record, supply):
    """Falling PD edges, each with the instant PD next rises (or the record's end)."""
    time = record["time"]
    spans = pulses(time, record["pd"], 0.5 * supply, rising=False)
    return [(fall, time[-1] if end is None else end) for fall, end in spans]


def wake_after(release, conversions, tolerance=1):
    """Time from release to the end of the first conversion within tolerance of the settled code.

    conversions are the (ready instant, code) pairs of one awake span, in order; the last one is
    taken as the settled code, so the span must hold two or more.
    """
    if len(conversions) < 2:
        raise WaveformError(f"PD release at {release:g} s is followed by {len(conversions)} "
                            "conversions, two or more are needed")
    settled = conversions[-1][1]
    for ready, code in conversions:
        if abs(code - settled) <= tolerance:
            return ready - release, conversions[0][1], settled
    raise WaveformError("no conversion matches the settled code")


def wake_times(record, supply, tolerance=1):
    """One (release, wake time, first code, settled code) per PD release in the record."""
    conversions = read_codes(record, supply)
    results = []
    for release, end in releases(record, supply):
        awake = [(ready, code) for ready, code in conversions if release < ready < end]
        wake, first, settled = wake_after(release, awake, tolerance)
        results.append((release, wake, first, settled))
    if not results:
        raise WaveformError("the record holds no PD release")
    return results


def settle_time(time, values, start, end, share=0.02, window=0.0):
    """Time after start until values stay within share of their value at end.

    With a window, each value is first averaged over the window before it, so that a kick
    shorter than the window (a strobe coupling into a bias line) is not taken as unsettled.
    """
    if not time[0] <= start < end <= time[-1]:
        raise WaveformError("settling window lies outside the record")
    points = [(instant, value) for instant, value in zip(time, values) if start <= instant <= end]

    # average over the window behind each point
    averaged = []
    for index, (instant, _) in enumerate(points):
        group = [value for moment, value in points[:index + 1] if moment >= instant - window]
        averaged.append((instant, sum(group) / len(group)))

    final = averaged[-1][1]
    if final == 0:
        raise WaveformError("settled value is zero, so no relative band can be drawn")
    band = abs(final) * share
    last_outside = start
    for instant, value in averaged:
        if abs(value - final) > band:
            last_outside = instant
    return last_outside - start


def worst_wake(cases):
    """The longest wake time of (release, wake, first, settled) cases."""
    if not cases:
        raise WaveformError("no wake-up case to judge")
    return max(wake for _, wake, _, _ in cases)
