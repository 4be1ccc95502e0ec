#!/usr/bin/env python3
"""DC transfer figures from the dc and dc2 records"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model.codes import bit_names, read_codes, sampled_inputs  # noqa: E402
from model.dcset import dc_inputs  # noqa: E402
from model.linearity import code_error, ideal_code, offset_and_gain  # noqa: E402
from model.run import record_folder, setting  # noqa: E402
from model.waveform import WaveformError, read_wrdata  # noqa: E402

# sampled levels must sit on the set's code centres
INPUT_TOLERANCE = 1e-6


def measure(record, supply, vref):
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

    error = code_error(expected, codes)
    offset, gain = offset_and_gain(expected, codes, vref)
    return codes, error, offset, gain


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "dc.txt"
    try:
        supply = setting("SIGNOFF_DVDD")
        vref = setting("SIGNOFF_VREF")
        record = read_wrdata(record_folder() / name, required=["vsrc", "hold", "drdy", *bit_names()])
        codes, error, offset, gain = measure(record, supply, vref)
    except WaveformError as error:
        print(f"dc_post: {error}", file=sys.stderr)
        return 1

    # list each level for the log
    for level, code in zip(dc_inputs(vref), codes):
        print(f"input {level * 1e3:8.3f} mV: code {code:4d}, ideal {ideal_code(level, vref):7.1f}")
    print(f"code_error_lsb = {error:.4f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"gain_error_pct = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
