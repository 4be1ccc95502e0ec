#!/usr/bin/env python3
"""Arran DC set on transistors and on the model"""

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.arran import Converter, largest_difference  # noqa: E402
from model.bench import (BenchError, cpu_line, finish_deck,  # noqa: E402
                         measure_parameters, print_parameters, signoff_setting, start_deck,
                         write_deck)
from model.codes import bit_names  # noqa: E402
from model.dcset import (dc_inputs, last_decisions, measure_dc, print_dc,  # noqa: E402
                         top_errors)
from model.run import setting  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402

CURRENTS = ["iavdd_ua", "ivref_ua", "idvdd_ua", "ivcm_ua"]


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--deck", type=pathlib.Path, default=ROOT / "benches" / "dc.sp",
                        help="the converter deck of the DC set")
    options = parser.parse_args(arguments)
    started = os.times()
    try:
        folder = pathlib.Path(signoff_setting("SIGNOFF_DIR"))
        supply = setting("SIGNOFF_DVDD")
        vref = setting("SIGNOFF_VREF")
        vcm = setting("SIGNOFF_VCM")

        # Start the whole converter first and measure the blocks beside it, since the
        # transistor run takes several times longer than every block deck together.
        print(f"dc: starting the DC set on transistors ({options.deck.name})", flush=True)
        deck = write_deck(folder / "dc", "dc", options.deck.resolve())
        process, log = start_deck(deck)
        try:
            parameters, nominal, printed = measure_parameters(folder)
        except BaseException:
            process.kill()
            process.wait()
            raise
        currents = finish_deck(deck, process, log, CURRENTS)
        print(f"dc: transistor run done after {os.times().elapsed - started.elapsed:.0f} s",
              flush=True)

        # transistor codes and figures
        record = read_wrdata(folder / "dc" / "dc.txt",
                             required=["vsrc", "hold", "drdy", "xdut.top", "xdut.strobe", *bit_names()])
        result = measure_dc(record, supply, vref)
        levels = dc_inputs(vref)
        decisions = last_decisions(record, supply)[:len(levels)]

        # The nominal transient has neither capacitor mismatch nor noise, so neither has the
        # model it is held to. The full model's codes are listed for the log alone.
        nominal_converter = Converter(nominal)
        modelled = [nominal_converter.convert(level) for level in levels]
        full_converter = Converter(parameters, seed=1)
        full = [full_converter.convert(level) for level in levels]
        agreement = largest_difference(modelled, result.codes)

        # top plate at the last decision, transistors against the model, same input and word
        measured = top_errors(levels, decisions, vref, vcm)
        predicted = top_errors(levels, [(nominal_converter.top_plate(level, word), word)
                                        for level, (_, word) in zip(levels, decisions)], vref, vcm)
    except (BenchError, ValueError, OSError) as error:
        print(f"dc: {error}", file=sys.stderr)
        return 1

    print_parameters(printed)
    print("model codes with the kit's capacitor mismatch (seed 1), comparator noise and kT/C, "
          f"not compared: {' '.join(str(code) for code in full)}")
    print_dc(result, vref, modelled)
    for name in CURRENTS:
        print(f"{name} = {currents[name]:.4f}")
    print(f"agree_lsb = {agreement}")
    lsb = vref / 1024
    for level, (_, word), error, model_error in zip(levels, decisions, measured, predicted):
        print(f"input {level * 1e3:8.3f} mV, word {word:4d}: top plate error "
              f"{error / lsb:+.3f} LSB, model {model_error / lsb:+.3f} LSB")
    print(f"top_error_lsb = {max(abs(error) for error in measured) / lsb:.4f}")
    print(f"top_error_agree_lsb = "
          f"{max(abs(a - b) for a, b in zip(measured, predicted)) / lsb:.4f}")
    print(cpu_line("dc", started))
    return 0


if __name__ == "__main__":
    sys.exit(main())
