"""Command bench decks and the model's block parameters"""

import math
import os
import pathlib
import re
import shutil
import subprocess
from dataclasses import replace

from model.arran import (BITS, Parameters, plate_capacitances, plate_names, read_array,
                         spice_number, subcircuit, tracking_curve, unit_sigma)
from model.run import setting
from model.waveform import WaveformError, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]

FIGURE = re.compile(r"^(\w+) = (\S+)", re.M)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)

# the bench's VIN source, as in benches/converter.inc
SOURCE_RESISTANCE = 1e3

# five CLK cycles at 16 MHz, the shortest sample a conversion has (six after PD)
SAMPLE_TIME = 5 / 16e6

# held input for the top plate's capacitance and the injection
HOLD_LEVEL = 0.4

SOURCES = ("parameter sources: comparator offset from the extracted core (benches/offset.sp); "
           "comparator noise a schematic estimate from .noise on the bias, preamp and latch "
           "(benches/noise.sp); unit capacitor, top-plate capacitance, R_TG and injection from the "
           "array, sampler and sequencer with the core on the top plate (benches/blocks/model_array.sp), "
           "each as the netlist gives it; each plate's units and coupling to top, and the plates' "
           "loads, from arran_cdac in the simulated netlist; capacitor "
           "mismatch from the kit's statement; kT/C from the top-plate capacitance at the "
           "corner's temperature")


class BenchError(Exception):
    pass


def signoff_setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def subcircuit_names(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def flatten(path, provided, root, top=True):
    """The deck's text with its includes inlined and $ROOT set.

    An include whose subcircuits the netlist already provides is dropped, as sign-off does
    with a listed cell, so the netlist's version (the extracted core) is the one simulated.
    """
    lines = path.read_text().splitlines()
    if top:
        lines = lines[1:]
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            out.append(line.replace("$ROOT", str(root)))
            continue
        target = (path.parent / match.group(1)).resolve()
        if not target.exists():
            raise BenchError(f"{path}: include {match.group(1)} is missing")
        names = subcircuit_names(target.read_text())
        if names and names <= provided:
            out.append(f"* {match.group(1)}: taken from the netlist")
            continue
        out.extend(flatten(target, provided, root, top=False))
    return out


def write_deck(folder, name, deck, settings=None):
    """The deck at the corner, with the header, the netlist and the settings, in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    header = pathlib.Path(signoff_setting("SIGNOFF_HEADER"))
    netlist = pathlib.Path(signoff_setting("SIGNOFF_NETLIST"))
    provided = subcircuit_names(netlist.read_text())
    lines = [f"* {name} at {os.environ.get('SIGNOFF_CORNER', 'the corner')}",
             f".include {header}", f".include {netlist}"]
    lines.extend(f".param {key}={value}" for key, value in (settings or {}).items())
    lines.extend(flatten(deck, provided, ROOT))
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    shutil.copy(pathlib.Path(signoff_setting("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
                folder / ".spiceinit")
    return path


def start_deck(path):
    """Start ngspice on a deck written by write_deck; its log goes beside it."""
    log = open(path.with_suffix(".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent,
                               env=dict(os.environ, PDK="ihp-sg13g2"),
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish_deck(path, process, log, figures=()):
    """Wait for a deck and return the figures it printed, failing on any that is missing."""
    returncode = process.wait()
    log.close()
    text = path.with_suffix(".log").read_text()
    if returncode != 0:
        raise BenchError(f"{path.stem}: ngspice exited {returncode}, see {log.name}")
    found = {}
    for key, value in FIGURE.findall(text):
        try:
            found[key] = float(value)
        except ValueError as error:
            raise BenchError(f"{path.stem}: {key} is not a number: {value!r}") from error
    missing = [key for key in figures if key not in found or not math.isfinite(found[key])]
    if missing:
        raise BenchError(f"{path.stem}: no {', '.join(missing)} in {log.name}")
    return found


def run_deck(folder, name, deck, settings=None, figures=()):
    """Run one deck at the corner and return the figures it printed."""
    path = write_deck(folder, name, deck, settings)
    return finish_deck(path, *start_deck(path), figures)


def wire_loads(path):
    """Estimated wire capacitance on each node of arran_analog, in F."""
    loads = {}
    for line in subcircuit(path.read_text(), "arran_analog"):
        fields = line.split()
        if len(fields) == 4 and fields[0].lower().startswith("c") and fields[2].lower() == "avss":
            loads[fields[1].lower()] = loads.get(fields[1].lower(), 0.0) + spice_number(fields[3])
    return loads


def measure_parameters(folder):
    """Simulate the blocks at the corner and build the model's parameters from them."""
    vref = setting("SIGNOFF_VREF")
    vcm = setting("SIGNOFF_VCM")
    temperature = setting("SIGNOFF_TEMP") + 273.15
    netlist = pathlib.Path(signoff_setting("SIGNOFF_NETLIST")).read_text()
    array_netlist = read_array(netlist)
    width, length = array_netlist.width, array_netlist.length
    loads = wire_loads(ROOT / "cells" / "arran_analog.spice")
    top_wire = loads.get("top", 0.0)

    # unit, top plate, R_TG and injection
    print("model: simulating the array and sampler", flush=True)
    array = run_deck(folder / "array", "array", ROOT / "benches" / "blocks" / "model_array.sp",
                     {"unit_w": f"{width:.6g}", "unit_l": f"{length:.6g}",
                      "ctop_wire": f"{top_wire:.6g}", "vin_hold": HOLD_LEVEL},
                     ["unit_ff", "top_ff", "top_before_v", "plate_before_v", "top_final_v",
                      "msb_final_v", "rest_final_v"])
    try:
        record = read_wrdata(folder / "array" / "rtg.txt", required=["rtg"])
    except WaveformError as error:
        raise BenchError(f"array: {error}") from error
    resistances = list(zip(record["time"], record["rtg"]))

    # comparator offset on the extracted core, noise on the schematic
    print("model: simulating the comparator offset (extracted core)", flush=True)
    offset = run_deck(folder / "offset", "offset", ROOT / "benches" / "offset.sp",
                      figures=["offset_mv"])
    print("model: simulating the comparator noise (schematic estimate)", flush=True)
    noise = run_deck(folder / "noise", "noise", ROOT / "benches" / "noise.sp",
                     figures=["vn_mv_rms"])

    # array from the plates' units and their coupling to top, with the kit's mismatch
    unit = array["unit_ff"] * 1e-15
    sigma = unit_sigma(width, length)
    bits, terminating = plate_capacitances(array_netlist, unit, sigma, seed=1)
    even_bits, even_terminating = plate_capacitances(array_netlist, unit, 0.0)
    array_capacitance = sum(bits) + terminating
    parasitic = array["top_ff"] * 1e-15 - sum(even_bits) - even_terminating
    if parasitic <= 0.0:
        raise BenchError(f"top-plate capacitance {array['top_ff']:.1f} fF is below the array's")

    # charge the top switch leaves on the top node as it opens, from the node's charge
    # with the plates at VIN before the hold edge and at VREF (MSB) and ground once settled
    nominal_array = sum(even_bits) + even_terminating
    msb = even_bits[BITS - 1]
    before = (nominal_array * (array["top_before_v"] - array["plate_before_v"])
              + parasitic * array["top_before_v"])
    after = (msb * (array["top_final_v"] - array["msb_final_v"])
             + (nominal_array - msb) * (array["top_final_v"] - array["rest_final_v"])
             + parasitic * array["top_final_v"])
    injection = after - before

    # plates lag VIN through the source and their gates
    plate_loads = {name: array_netlist.plate_loads[name] + loads.get(name, 0.0)
                   for name in plate_names()}
    sampled = array_capacitance + sum(plate_loads.values()) + loads.get("vin", 0.0)
    msb_plate = even_bits[BITS - 1] + plate_loads[f"p{BITS - 1}"]
    curve = tracking_curve(resistances, SOURCE_RESISTANCE, sampled, msb_plate)

    parameters = Parameters(vref=vref, vcm=vcm, bit_capacitance=bits,
                            terminating_capacitance=terminating, parasitic_capacitance=parasitic,
                            injection_charge=injection, offset=offset["offset_mv"] * 1e-3,
                            noise=noise["vn_mv_rms"] * 1e-3, temperature=temperature,
                            tracking=curve, sample_time=SAMPLE_TIME)

    # the same converter as a nominal transient sees it, without mismatch or noise
    nominal = replace(parameters, bit_capacitance=even_bits,
                      terminating_capacitance=even_terminating).quiet()

    lsb = vref / 2**BITS
    attenuation = parameters.attenuation
    input_offset = (parameters.offset / attenuation - injection / array_capacitance) / lsb
    taus = [tau for _, tau in curve]
    printed = {
        "unit_cap_ff": array["unit_ff"],
        "unit_sigma_pct": sigma * 100,
        "array_pf": array_capacitance * 1e12,
        "top_parasitic_ff": parasitic * 1e15,
        "array_top_load_ff": array_netlist.top_load * 1e15,
        "msb_plate_load_ff": plate_loads[f"p{BITS - 1}"] * 1e15,
        "attenuation": attenuation,
        "injection_fc": injection * 1e15,
        "comparator_offset_mv": offset["offset_mv"],
        "comparator_noise_mv_rms": noise["vn_mv_rms"],
        "input_offset_lsb": input_offset,
        "ktc_noise_uv_rms": parameters.ktc_noise * 1e6,
        "rtg_min_ohm": min(resistance for _, resistance in resistances),
        "rtg_max_ohm": max(resistance for _, resistance in resistances),
        "tau_min_ns": min(taus) * 1e9,
        "tau_max_ns": max(taus) * 1e9,
        "sample_time_ns": SAMPLE_TIME * 1e9,
    }
    return parameters, nominal, printed


def print_parameters(printed):
    print(SOURCES)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


def cpu_line(name, started):
    """CPU time since started (an os.times()), of Python and of the decks it waited for."""
    now = os.times()
    python = now.user + now.system - started.user - started.system
    decks = (now.children_user + now.children_system
             - started.children_user - started.children_system)
    return f"{name}: {python + decks:.1f} s of CPU, {decks:.1f} s of it in ngspice"
