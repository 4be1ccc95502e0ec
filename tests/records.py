"""Synthetic converter records with known codes"""

from model.codes import bit_names

SUPPLY = 1.2
STEP = 1e-9


def converter_record(conversions, end, supply=SUPPLY, pd_spans=(), extra=None):
    """A record sampled every nanosecond.

    conversions holds (hold rise, input, ready, code): hold is high for 100 ns from its rise, vsrc
    takes the input 50 ns before the hold rise, and drdy is high for 62 ns from ready with the
    code on d9..d0 from ready on. pd_spans holds (rise, fall) pairs of PD.
    """
    count = int(round(end / STEP)) + 1
    time = [index * STEP for index in range(count)]
    record = {"time": time, "vsrc": [0.0] * count, "hold": [0.0] * count,
              "drdy": [0.0] * count, "pd": [0.0] * count}
    for name in bit_names():
        record[name] = [0.0] * count

    def fill(name, start, stop, value):
        for index in range(count):
            if start <= time[index] < stop:
                record[name][index] = value

    for hold, level, ready, code in sorted(conversions):
        fill("vsrc", hold - 50e-9, end + 1, level)
        fill("hold", hold, hold + 100e-9, supply)
        fill("drdy", ready, ready + 62e-9, supply)
        for position, name in enumerate(bit_names()):
            bit = (code >> (9 - position)) & 1
            fill(name, ready, end + 1, supply * bit)
    for rise, fall in pd_spans:
        fill("pd", rise, fall, supply)
    for name, values in (extra or {}).items():
        record[name] = values
    return record
