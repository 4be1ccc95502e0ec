#!/usr/bin/env python3
"""Arran DC set against VREF's source resistance"""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "dev" / "vref"
SOURCE_LINE = "rvref vref_src vref 10"
FIGURES = ["code_error_lsb", "offset_lsb", "gain_error_pct", "ivref_ua"]
VALUE = re.compile(r"^(\w+) = (\S+)$", re.M)


def bench_name(resistance):
    return f"vref_{resistance}"


def decks(resistance):
    """The dc deck and its converter with VREF fed through resistance ohm."""
    converter = (ROOT / "benches" / "converter.inc").read_text()
    if converter.count(SOURCE_LINE) != 1:
        raise SystemExit(f"vref_sweep: benches/converter.inc has no single line '{SOURCE_LINE}'")
    converter = converter.replace(SOURCE_LINE, f"rvref vref_src vref {resistance}")
    converter = converter.replace(".include ../cells/", f".include {ROOT / 'cells'}/")
    converter = converter.replace(".include controller.inc",
                                  f".include {ROOT / 'benches' / 'controller.inc'}")
    deck = (ROOT / "benches" / "dc.sp").read_text()
    deck = deck.replace(".include converter.inc", f".include {FOLDER / f'converter_{resistance}.inc'}")
    deck = deck.replace(".include dc_input.inc", f".include {ROOT / 'benches' / 'dc_input.inc'}")
    return converter, deck


def configuration(resistances):
    """The sign-off configuration with one DC bench for each source resistance."""
    project = (ROOT / "signoff" / "arran.toml").read_text()
    benches = []
    for resistance in resistances:
        converter, deck = decks(resistance)
        (FOLDER / f"converter_{resistance}.inc").write_text(converter)
        path = FOLDER / f"dc_{resistance}.sp"
        path.write_text(deck)
        benches.append(f"""
[[bench]]
name = "{bench_name(resistance)}"
deck = "{path.relative_to(ROOT)}"
post = "python3 benches/dc_post.py dc.txt"
minutes = 40
""")
    return project + "".join(benches)


def read_figures(folder, names):
    logs = [folder / "run.log", folder / "post.log"]
    text = "".join(log.read_text() for log in logs if log.exists())
    found = dict(VALUE.findall(text))
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"vref_sweep: {folder} has no {', '.join(missing)}")
    return [float(found[name]) for name in names]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ohms", default="300,1000,3000,10000")
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--cores", type=int, default=4)
    options = parser.parse_args()
    resistances = [int(value) for value in options.ohms.split(",")]
    corners = options.corners.split(",")

    # write the decks and the configuration, then run every resistance at every corner
    FOLDER.mkdir(parents=True, exist_ok=True)
    config = FOLDER / "vref.toml"
    config.write_text(configuration(resistances))
    out = FOLDER / "run"
    print(f"vref_sweep: {len(resistances)} source resistances at {', '.join(corners)} "
          f"on {options.cores} cores", flush=True)
    command = ["signoff", "sim", str(config.relative_to(ROOT)),
               *[bench_name(resistance) for resistance in resistances],
               "--corner", options.corners, "-j", str(options.cores),
               "--out", str(out.relative_to(ROOT))]
    status = subprocess.run(command, cwd=ROOT).returncode
    if status != 0:
        print(f"vref_sweep: signoff sim ended with status {status}", file=sys.stderr)
        return 1

    # tabulate each run
    print("| Corner | VREF source, ohm | Code error, LSB | Offset, LSB | Gain error, % | VREF current, uA |")
    print("|---|---|---|---|---|---|")
    for corner in corners:
        for resistance in resistances:
            folder = out / "spec" / bench_name(resistance) / corner
            error, offset, gain, current = read_figures(folder, FIGURES)
            print(f"| {corner} | {resistance} | {error:.4f} | {offset:.3f} | {gain:.3f} | {current:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
