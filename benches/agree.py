#!/usr/bin/env python3
"""Arran model against the transistors on the DC set"""

import importlib.util
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.arran import Converter, largest_difference  # noqa: E402
from model.codes import bit_names  # noqa: E402
from model.dcset import dc_inputs  # noqa: E402
from model.run import setting  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("model_bench", ROOT / "benches" / "model.py")
dc_post = load("dc_post", ROOT / "benches" / "dc_post.py")


def main():
    started = os.times()
    try:
        folder = pathlib.Path(bench.signoff_setting("SIGNOFF_DIR"))
        supply = setting("SIGNOFF_DVDD")
        vref = setting("SIGNOFF_VREF")

        # whole converter on transistors, beside the block decks
        print("agree: starting the DC set on transistors (benches/dc.sp)", flush=True)
        deck = bench.write_deck(folder / "dc", "dc", ROOT / "benches" / "dc.sp")
        process, log = bench.start_deck(deck)
        try:
            parameters, nominal, printed = bench.measure_parameters(folder)
        except BaseException:
            process.kill()
            process.wait()
            raise
        bench.finish_deck(deck, process, log, ["iavdd_ua"])
        print(f"agree: transistor run done after {os.times().elapsed - started.elapsed:.0f} s",
              flush=True)

        # codes of both
        record = read_wrdata(folder / "dc" / "dc.txt", required=["vsrc", "hold", "drdy", *bit_names()])
        transistor, _, _, _ = dc_post.measure(record, supply, vref)

        # The nominal transient has neither capacitor mismatch nor noise, so neither has the
        # model it is held to. The full model's codes are listed for the log alone.
        levels = dc_inputs(vref)
        nominal_converter = Converter(nominal)
        modelled = [nominal_converter.convert(level) for level in levels]
        full_converter = Converter(parameters, seed=1)
        full = [full_converter.convert(level) for level in levels]
        difference = largest_difference(modelled, transistor)
    except (bench.BenchError, ValueError, OSError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    print(bench.SOURCES)
    bench.print_parameters(printed)
    for level, model_code, transistor_code in zip(levels, modelled, transistor):
        print(f"input {level * 1e3:8.3f} mV: model {model_code:4d}, transistors {transistor_code:4d}")
    print(f"model codes: {' '.join(str(code) for code in modelled)}")
    print(f"transistor codes: {' '.join(str(code) for code in transistor)}")
    print("model codes with the kit's capacitor mismatch (seed 1), comparator noise and kT/C, "
          f"not compared: {' '.join(str(code) for code in full)}")
    print(f"agree_lsb = {difference}")
    print(bench.cpu_line("agree", started))
    return 0


if __name__ == "__main__":
    sys.exit(main())
