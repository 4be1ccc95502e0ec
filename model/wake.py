"""Wake-up time from power-down release to the first good code"""

from typing import NamedTuple

from model.codes import read_codes, sampled_inputs
from model.waveform import WaveformError, edges, pulses

# The reference conversion must start sampling this long after the release, so that a
# converter still waking cannot supply its own reference.
REFERENCE_AWAKE = 2e-6

# Inputs closer than this are the same held level (a PWL source repeats its value exactly).
SAME_INPUT = 1e-5


class Wake(NamedTuple):
    release: float
    wake: float
    first: int
    settled: int
    reference: int
    level: float


def releases(record, supply):
    """Falling PD edges, each with the instant PD next rises (or the record's end)."""
    time = record["time"]
    spans = pulses(time, record["pd"], 0.5 * supply, rising=False)
    return [(fall, time[-1] if end is None else end) for fall, end in spans]


def sample_starts(record, conversions, release, supply):
    """The instant each conversion of one awake span began to sample.

    That is the hold fall before the conversion's own hold, or the release for the first one.
    """
    time = record["time"]
    rises = edges(time, record["hold"], 0.5 * supply, rising=True)
    falls = edges(time, record["hold"], 0.5 * supply, rising=False)
    starts = []
    for ready, _ in conversions:
        held = [instant for instant in rises if release < instant < ready]
        if not held:
            raise WaveformError(f"conversion ready at {ready:g} s has no hold edge after the "
                                f"release at {release:g} s")
        opened = [instant for instant in falls if release < instant < held[-1]]
        starts.append(opened[-1] if opened else release)
    return starts


def reference_index(release, starts, awake=REFERENCE_AWAKE):
    """Index of the first conversion that starts sampling awake long after the release."""
    for index, start in enumerate(starts):
        if start >= release + awake:
            if index == 0:
                raise WaveformError(f"PD release at {release:g} s: the first conversion starts "
                                    "sampling after the reference time, so no code comes before it")
            return index
    raise WaveformError(f"PD release at {release:g} s is followed by {len(starts)} conversions, "
                        f"none sampling {awake * 1e6:g} us or more after it, so the span has "
                        "no reference")


def wake_after(release, conversions, reference_at, tolerance=1):
    """(wake time, first code, settled code, reference code) of one awake span.

    conversions are the (ready instant, code) pairs of the span in order, and reference_at
    indexes the one that gives the reference code. The settled code is the one just before it.
    """
    if not 1 <= reference_at < len(conversions):
        raise WaveformError(f"PD release at {release:g} s: reference index {reference_at} does "
                            f"not fit {len(conversions)} conversions")
    reference = conversions[reference_at][1]
    settled = conversions[reference_at - 1][1]
    for ready, code in conversions[:reference_at + 1]:
        if abs(code - reference) <= tolerance:
            return ready - release, conversions[0][1], settled, reference
    raise WaveformError("no conversion matches the reference code")


def wake_times(record, supply, tolerance=1):
    """One Wake per PD release in the record."""
    conversions = read_codes(record, supply)
    results = []
    for release, end in releases(record, supply):
        awake = [(ready, code) for ready, code in conversions if release < ready < end]
        if not awake:
            raise WaveformError(f"PD release at {release:g} s is followed by no conversion")
        index = reference_index(release, sample_starts(record, awake, release, supply))

        # every conversion up to the reference must hold one input
        levels = sampled_inputs(record, awake[:index + 1], supply)
        if max(levels) - min(levels) > SAME_INPUT:
            raise WaveformError(f"PD release at {release:g} s: the input moves from "
                                f"{levels[0]:g} V to {levels[-1]:g} V before the reference")

        wake, first, settled, reference = wake_after(release, awake, index, tolerance)
        results.append(Wake(release, wake, first, settled, reference, levels[0]))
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
    """The longest wake time of the cases."""
    if not cases:
        raise WaveformError("no wake-up case to judge")
    return max(case.wake for case in cases)
