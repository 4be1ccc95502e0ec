#!/usr/bin/env python3
"""Wake-up figures from the wake record"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model.codes import bit_names, sampled_inputs  # noqa: E402
from model.linearity import ideal_code  # noqa: E402
from model.run import record_folder, setting  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402
from model.wake import releases, settle_time, wake_times, worst_wake  # noqa: E402

BIAS_NODE = "xdut.xcmp.nbias"

# strobe kicks on the bias line last one or two record steps
KICK_WINDOW = 20e-9


def measure(record, supply, vref):
    cases = wake_times(record, supply)
    spans = releases(record, supply)

    # bias node settling to 2% within each awake span
    starts = [settle_time(record["time"], record[BIAS_NODE], release, end, window=KICK_WINDOW)
              for release, end in spans]

    # the settled code against the held input, to show the converter is live
    settled_errors = []
    inputs = sampled_inputs(record, [(release + wake, first) for release, wake, first, _ in cases],
                            supply)
    for (release, wake, first, settled), level in zip(cases, inputs):
        settled_errors.append(abs(settled - ideal_code(level, vref)))
    return cases, starts, inputs, settled_errors


def main():
    try:
        supply = setting("SIGNOFF_DVDD")
        vref = setting("SIGNOFF_VREF")
        record = read_wrdata(record_folder() / "wake.txt",
                             required=["vsrc", "pd", "hold", "drdy", BIAS_NODE, *bit_names()])
        cases, starts, inputs, settled_errors = measure(record, supply, vref)
    except (KeyError, ValueError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1

    # list each release for the log
    for (release, wake, first, settled), start, level in zip(cases, starts, inputs):
        print(f"release at {release * 1e6:7.3f} us, input {level * 1e3:7.2f} mV: first code {first}, "
              f"settled {settled}, wake {wake * 1e6:.3f} us, bias {start * 1e9:.0f} ns")
    print(f"wake_us = {worst_wake(cases) * 1e6:.4f}")
    print(f"bias_start_ns = {max(starts) * 1e9:.1f}")
    print(f"settled_error_lsb = {max(settled_errors):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
