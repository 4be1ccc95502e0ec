#!/usr/bin/env python3
"""Wake-up figures from the wake record"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model.codes import bit_names  # noqa: E402
from model.linearity import ideal_code  # noqa: E402
from model.run import record_folder, setting  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402
from model.wake import releases, settle_time, wake_times, worst_wake  # noqa: E402

BIAS_NODE = "xdut.xcmp.nbias"

# strobe kicks on the bias line last one or two record steps
KICK_WINDOW = 20e-9


def measure(record, supply):
    cases = wake_times(record, supply)

    # bias node settling to 2% within each awake span
    starts = [settle_time(record["time"], record[BIAS_NODE], release, end, window=KICK_WINDOW)
              for release, end in releases(record, supply)]
    return cases, starts


def figures(cases, starts, vref):
    """The worst of each figure over every release."""
    return {
        "wake_us": worst_wake(cases) * 1e6,
        "bias_start_ns": max(starts) * 1e9,
        "settled_error_lsb": max(abs(case.settled - ideal_code(case.level, vref)) for case in cases),
        "reference_error_lsb": max(abs(case.settled - case.reference) for case in cases),
    }


def main():
    try:
        supply = setting("SIGNOFF_DVDD")
        vref = setting("SIGNOFF_VREF")
        record = read_wrdata(record_folder() / "wake.txt",
                             required=["vsrc", "pd", "hold", "drdy", BIAS_NODE, *bit_names()])
        cases, starts = measure(record, supply)
        results = figures(cases, starts, vref)
    except (KeyError, ValueError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1

    # list each release for the log
    for case, start in zip(cases, starts):
        print(f"release at {case.release * 1e6:7.3f} us, input {case.level * 1e3:7.2f} mV: "
              f"first code {case.first}, settled {case.settled}, reference {case.reference}, "
              f"wake {case.wake * 1e6:.3f} us, bias {start * 1e9:.0f} ns")
    print(f"wake_us = {results['wake_us']:.4f}")
    print(f"bias_start_ns = {results['bias_start_ns']:.1f}")
    print(f"settled_error_lsb = {results['settled_error_lsb']:.2f}")
    print(f"reference_error_lsb = {results['reference_error_lsb']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
