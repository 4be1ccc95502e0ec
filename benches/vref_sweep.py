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


def decks(resistance, folder, power_up=False):
    """The dc deck and its converter with VREF fed through resistance ohm."""
    converter = (ROOT / "benches" / "converter.inc").read_text()
    if converter.count(SOURCE_LINE) != 1:
        raise SystemExit(f"vref_sweep: benches/converter.inc has no single line '{SOURCE_LINE}'")
    converter = converter.replace(SOURCE_LINE, f"rvref vref_src vref {resistance}")
    converter = converter.replace(".include ../cells/", f".include {ROOT / 'cells'}/")
    converter = converter.replace(".include controller.inc",
                                  f".include {ROOT / 'benches' / 'controller.inc'}")
    deck = (ROOT / "benches" / "dc.sp").read_text()
    deck = deck.replace(".include converter.inc", f".include {folder / f'converter_{resistance}.inc'}")
    deck = deck.replace(".include dc_input.inc", f".include {ROOT / 'benches' / 'dc_input.inc'}")
    if power_up:
        deck, count = re.subn(r"^(tran \S+ \S+)$", r"\1 uic", deck, flags=re.M)
        if count != 1:
            raise SystemExit("vref_sweep: benches/dc.sp has no single tran line")
    return converter, deck


def configuration(resistances, folder, power_up=False):
    """The sign-off configuration with one DC bench for each source resistance."""
    project = (ROOT / "signoff" / "arran.toml").read_text()
    benches = []
    for resistance in resistances:
        converter, deck = decks(resistance, folder, power_up)
        (folder / f"converter_{resistance}.inc").write_text(converter)
        path = folder / f"dc_{resistance}.sp"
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
    """The named figures of one run, or None where the run printed them not all."""
    logs = [folder / "run.log", folder / "post.log"]
    text = "".join(log.read_text() for log in logs if log.exists())
    found = dict(VALUE.findall(text))
    try:
        return [float(found[name]) for name in names]
    except (KeyError, ValueError):
        return None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ohms", default="300,1000,3000,10000")
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--cores", type=int, default=4)
    parser.add_argument("--power-up", action="store_true",
                        help="start from power-up, for a corner whose operating point fails")
    parser.add_argument("--folder", default=str(FOLDER))
    options = parser.parse_args()
    resistances = [int(value) for value in options.ohms.split(",")]
    corners = options.corners.split(",")

    # write the decks and the configuration, then run every resistance at every corner
    folder = pathlib.Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "vref.toml"
    config.write_text(configuration(resistances, folder, options.power_up))
    out = folder / "run"
    print(f"vref_sweep: {len(resistances)} source resistances at {', '.join(corners)} "
          f"on {options.cores} cores", flush=True)
    command = ["signoff", "sim", str(config.relative_to(ROOT)),
               *[bench_name(resistance) for resistance in resistances],
               "--corner", options.corners, "-j", str(options.cores),
               "--out", str(out.relative_to(ROOT))]
    status = subprocess.run(command, cwd=ROOT).returncode
    if status != 0:
        print(f"vref_sweep: signoff sim ended with status {status}", file=sys.stderr)

    # tabulate each run, failures too
    print("| Corner | VREF source, ohm | Code error, LSB | Offset, LSB | Gain error, % | VREF current, uA |")
    print("|---|---|---|---|---|---|")
    failed = 0
    for corner in corners:
        for resistance in resistances:
            run = out / "spec" / bench_name(resistance) / corner
            figures = read_figures(run, FIGURES)
            if figures is None:
                failed += 1
                print(f"| {corner} | {resistance} | no figures, see {run.relative_to(ROOT)}/run.log | | | |")
                continue
            error, offset, gain, current = figures
            print(f"| {corner} | {resistance} | {error:.4f} | {offset:.3f} | {gain:.3f} | {current:.3f} |")
    print(f"vref_sweep: {failed} of {len(corners) * len(resistances)} runs gave no figures")
    return 1 if failed or status else 0


if __name__ == "__main__":
    sys.exit(main())
