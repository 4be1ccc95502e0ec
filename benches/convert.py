#!/usr/bin/env python3
"""Arran conversion at typical"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.linearity import ideal_code  # noqa: E402

FOLDER = ROOT / "build" / "convert"
LEVELS = [0.1, 0.25, 0.4, 0.55, 0.7]
VDD = 1.2
VREF = 0.8
VCM = 0.65
CODE_LINE = re.compile(r"arran_sar: code (\d+) ready")


def kit_models():
    """The kit's typical corner, loaded as its own examples load it."""
    return "\n".join([
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
    ])


def source(levels):
    """VIN steps to each level in the bit phase of the conversion before it."""
    points = [f"0 {levels[0]}"]
    for index, level in enumerate(levels[1:], start=1):
        step = f"tfirst+{index - 1}*tconv+11*tclk"
        points.append(f"{{{step}}} {levels[index - 1]} {{{step}+1n}} {level}")
    return "vsrc vsrc 0 pwl(" + " ".join(points) + ")"


def converter():
    """The converter bench with its includes written out and the controller's path filled in."""
    lines = []
    for line in (ROOT / "benches" / "converter.inc").read_text().splitlines():
        if line.startswith(".include"):
            name = line.split()[1]
            if name == "controller.inc":
                lines.append((ROOT / "benches" / name).read_text().replace("$ROOT", str(ROOT)))
            continue
        lines.append(line)
    return "\n".join(lines)


def netlists():
    """Each drawn leaf's extraction where make convert wrote one, and the schematics of the rest."""
    extracted = sorted((ROOT / "build" / "extracted").glob("arran_*.spice"))
    drawn = {path.stem for path in extracted}
    return extracted + [path for path in sorted((ROOT / "cells").glob("arran_*.spice"))
                        if path.stem not in drawn]


def deck(levels, cells):
    stop = (3.75 + 16 * len(levels) + 1) * 62.5e-9
    return "\n".join([
        "* Arran conversion at typical",
        kit_models(),
        ".temp 27",
        f".param vdd={VDD} dvdd={VDD} vref={VREF} vcm={VCM}",
        ".param tclk=62.5n tconv={16*tclk} tfirst={3.75*tclk}",
        *[f".include {path}" for path in cells],
        converter(),
        "",
        "vclk clk_src 0 pulse(0 {dvdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})",
        "vrst rst_src 0 pwl(0 0 {1.6*tclk} 0 {1.6*tclk+0.5n} {dvdd})",
        "vpd pd_src 0 0",
        source(levels),
        "",
        ".control",
        "set num_threads=1",
        f"tran 5n {stop:.4g}",
        ".endc",
        ".end",
        "",
    ])


def main():
    library = ROOT / "build" / "cosim" / "arran_sar_cosim.so"
    if not library.exists():
        print("convert: build the controller first with make", file=sys.stderr)
        return 1
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / ".spiceinit").exists():
        print(f"convert: no IHP SG13G2 kit under PDK_ROOT ({kit})", file=sys.stderr)
        return 1

    # prepare the run folder
    cells = netlists()
    FOLDER.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / ".spiceinit", FOLDER / ".spiceinit")
    (FOLDER / "convert.sp").write_text(deck(LEVELS, cells))
    environment = dict(os.environ, PDK="ihp-sg13g2")

    # run the converter and print each code as it comes
    drawn = sum(1 for path in cells if path.parent.name == "extracted")
    print(f"convert: {len(LEVELS)} inputs at tt, 1.2 V, 27 C, {drawn} drawn leaves from their "
          f"extraction, the controller in d_cosim, a few minutes on one core", flush=True)
    codes = []
    with open(FOLDER / "convert.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "convert.sp"], cwd=FOLDER, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            found = CODE_LINE.search(line)
            if found and len(codes) < len(LEVELS):
                level = LEVELS[len(codes)]
                code = int(found.group(1))
                codes.append(code)
                print(f"VIN {level:.3f} V: code {code:4d} (ideal {ideal_code(level, VREF):6.1f})",
                      flush=True)
        status = process.wait()

    if status != 0 or len(codes) != len(LEVELS):
        print(f"convert: ngspice ended with status {status} after {len(codes)} codes, "
              f"see {FOLDER / 'convert.log'}", file=sys.stderr)
        return 1
    print("convert: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
