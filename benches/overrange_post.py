#!/usr/bin/env python3
"""Codes of inputs beyond the range"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model.codes import bit_names, read_codes, sampled_inputs  # noqa: E402
from model.run import record_folder, setting  # noqa: E402
from model.waveform import WaveformError, read_wrdata  # noqa: E402


def measure(record, supply, vref):
    """The lowest code of the inputs above VREF and the highest of those below ground."""
    conversions = read_codes(record, supply)
    inputs = sampled_inputs(record, conversions, supply)
    above = [code for (_, code), level in zip(conversions, inputs) if level > vref]
    below = [code for (_, code), level in zip(conversions, inputs) if level < 0]
    if not above or not below:
        raise WaveformError(f"{len(above)} conversions above VREF and {len(below)} below ground, "
                            "one of each or more is needed")
    return conversions, inputs, min(above), max(below)


def main():
    try:
        supply = setting("SIGNOFF_DVDD")
        vref = setting("SIGNOFF_VREF")
        record = read_wrdata(record_folder() / "overrange.txt",
                             required=["vsrc", "hold", "drdy", *bit_names()])
        conversions, inputs, above, below = measure(record, supply, vref)
    except WaveformError as error:
        print(f"overrange_post: {error}", file=sys.stderr)
        return 1

    # list each conversion for the log
    for (ready, code), level in zip(conversions, inputs):
        print(f"input {level * 1e3:8.3f} mV: code {code:4d}, ready at {ready * 1e6:.3f} us")
    print(f"code_above_vref = {above}")
    print(f"code_below_ground = {below}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
