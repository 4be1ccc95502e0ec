"""The DC input set and its figures"""

from typing import NamedTuple

from model.codes import hold_edges, read_codes, sampled_inputs
from model.linearity import code_error, ideal_code, offset_and_gain
from model.waveform import WaveformError, edges, value_at

# the top plate is read this long before the last strobe, once the array has settled
DECISION_LEAD = 2e-9

BITS = 10
POINTS = 16

# Each level sits this far off its code centre, alternately above and below, so that an error of
# a quarter LSB either way moves a code. An ideal converter reads 0.467 LSB of code error.
SHIFT = 0.25

# sampled levels must match the set's
INPUT_TOLERANCE = 1e-6


class DcResult(NamedTuple):
    codes: list
    code_error: float
    offset: float
    gain_error: float


def dc_codes(points=POINTS, low=0.02, high=0.98, bits=BITS):
    steps = points - 1
    return [round((low + (high - low) * index / steps) * 2**bits - 0.5) for index in range(points)]


def dc_positions(points=POINTS, bits=BITS):
    """Each input in LSB: its code centre plus the shift, above for the first level."""
    return [code + 0.5 + (SHIFT if index % 2 == 0 else -SHIFT)
            for index, code in enumerate(dc_codes(points, bits=bits))]


def dc_inputs(vref, points=POINTS, bits=BITS):
    lsb = vref / 2**bits
    return [position * lsb for position in dc_positions(points, bits)]


def measure_dc(record, supply, vref):
    """Codes of the DC set in order, with the code error, offset and gain error."""
    conversions = read_codes(record, supply)
    inputs = sampled_inputs(record, conversions, supply)
    expected = dc_inputs(vref)
    if len(conversions) < len(expected):
        raise WaveformError(f"{len(conversions)} conversions, the DC set needs {len(expected)}")

    # match the first conversions to the set, level by level
    codes = []
    for index, level in enumerate(expected):
        if abs(inputs[index] - level) > INPUT_TOLERANCE:
            raise WaveformError(f"conversion {index} sampled {inputs[index]:.6f} V, "
                                f"expected {level:.6f} V")
        codes.append(conversions[index][1])

    offset, gain = offset_and_gain(expected, codes, vref)
    return DcResult(codes, code_error(expected, codes), offset, gain)


def last_decisions(record, supply, strobe="xdut.strobe", top="xdut.top", lead=DECISION_LEAD):
    """(top plate voltage, trial word) at the last decision of each conversion in the record.

    The last of the ten strobes between a conversion's hold edge and its DRDY tests bit 0,
    so the trial word is the code with bit 0 set.
    """
    time = record["time"]
    strobes = edges(time, record[strobe], 0.5 * supply, rising=True)
    conversions = read_codes(record, supply)
    found = []
    for (ready, code), started in zip(conversions, hold_edges(record, conversions, supply)):
        decisions = [instant for instant in strobes if started < instant < ready]
        if len(decisions) != BITS:
            raise WaveformError(f"conversion ready at {ready:g} s has {len(decisions)} strobes, "
                                f"expected {BITS}")
        found.append((value_at(time, record[top], decisions[-1] - lead), code | 1))
    return found


def top_errors(levels, decisions, vref, vcm):
    """Top plate against VCM at each last decision, less the ideal array's, in V."""
    lsb = vref / 2**BITS
    return [(vtop - vcm) - (word * lsb - level) for level, (vtop, word) in zip(levels, decisions)]


def print_dc(result, vref, model_codes=None):
    """List each level for the log, then the figures."""
    for index, (level, code) in enumerate(zip(dc_inputs(vref), result.codes)):
        line = f"input {level * 1e3:8.3f} mV: code {code:4d}"
        if model_codes is not None:
            line += f", model {model_codes[index]:4d}"
        print(f"{line}, ideal {ideal_code(level, vref):7.2f}")
    print(f"code_error_lsb = {result.code_error:.4f}")
    print(f"offset_lsb = {result.offset:.4f}")
    print(f"gain_error_pct = {result.gain_error:.4f}")
