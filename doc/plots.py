#!/usr/bin/env python3
"""Arran datasheet plots"""

import argparse
import io
import math
import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402
from PIL.PngImagePlugin import PngInfo  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.codes import BITS, bit_names, read_codes  # noqa: E402
from model.wake import releases  # noqa: E402
from model.waveform import WaveformError, edges, read_wrdata  # noqa: E402

CORNER = "tt"
BIAS_NODE = "xdut.xcmp.nbias"
FULL_SCALE = 2**BITS

# 800 x 500 pixels
FIGURE_SIZE = (8.0, 5.0)
DPI = 100

# the wake plot's span around the first release
BEFORE_RELEASE = 0.2e-6
AFTER_READY = 0.3e-6

SINE_KEYS = ("fs_hz", "fin_hz", "amplitude_dbfs", "points")


class RecordError(ValueError):
    pass


def progress(message):
    print(f"plots: {message}", flush=True)


def run_command(bench):
    return f"signoff sim signoff/arran.toml {bench} --corner {CORNER}"


def corner_setting(name):
    """A parameter of the plotted corner, read from the specification's limits."""
    with open(ROOT / "signoff" / "arran.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    for corner in limits.get("corner", []):
        if corner.get("name") == CORNER:
            if name not in corner.get("params", {}):
                raise RecordError(f"corner {CORNER} has no parameter {name}")
            return float(corner["params"][name])
    raise RecordError(f"no corner {CORNER} in signoff/arran.limits.toml")


def run_folder(out, bench):
    """The folder of one bench's run under a signoff sim --out folder."""
    folder = pathlib.Path(out) / "spec" / bench / CORNER
    if not folder.is_dir():
        raise RecordError(f"{folder} does not exist; run '{run_command(bench)} --out {out}' first")
    return folder


def save(figure, path, bench):
    """Write the figure as a palette PNG, which keeps a dense trace well under 100 kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)

    # name the generator and the run in the file itself
    info = PngInfo()
    info.add_text("Software", "doc/plots.py (make plots)")
    info.add_text("Source", run_command(bench))
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=info)
    size = path.stat().st_size
    progress(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
             f"({size // 1024} kB)")


# Wake-up

def bus_codes(record, supply):
    """DOUT as a number at every record point, NaN where a bit sits between the thresholds."""
    bits = np.array([record[name] for name in bit_names()])
    high = bits >= 0.7 * supply
    low = bits <= 0.3 * supply
    weights = 2 ** np.arange(BITS - 1, -1, -1)
    values = (high * weights[:, None]).sum(axis=0).astype(float)
    values[~(high | low).all(axis=0)] = np.nan
    return values


def plot_wake(out, target):
    folder = run_folder(out, "wake_sleep")
    supply = corner_setting("dvdd")
    vref = corner_setting("vref")
    progress(f"reading {folder / 'wake.txt'}")
    record = read_wrdata(folder / "wake.txt",
                         required=["vsrc", "pd", "hold", "drdy", BIAS_NODE, *bit_names()])

    # find the first release and its first code
    spans = releases(record, supply)
    if not spans:
        raise RecordError("the wake record holds no PD release")
    release, end = spans[0]
    conversions = [(ready, code) for ready, code in read_codes(record, supply)
                   if release < ready < end]
    if not conversions:
        raise RecordError(f"no conversion follows the PD release at {release * 1e6:.3f} us")
    ready, code = conversions[0]
    holds = [instant for instant in edges(record["time"], record["hold"], 0.5 * supply)
             if release < instant < ready]
    if not holds:
        raise RecordError("no HOLD edge between the first release and its DRDY")
    progress(f"first release at {release * 1e6:.3f} us, first DRDY "
             f"{(ready - release) * 1e6:.3f} us later with code {code}")

    # cut the span and shift time to the release
    time = np.array(record["time"])
    keep = (time >= release - BEFORE_RELEASE) & (time <= ready + AFTER_READY)
    if keep.sum() < 10:
        raise RecordError("the wake record has too few points around the first release")
    shifted = (time[keep] - release) * 1e6
    bus = bus_codes(record, supply)[keep]
    ideal = np.array(record["vsrc"])[keep] / (vref / FULL_SCALE) - 0.5

    figure, axes = plt.subplots(5, 1, sharex=True, figsize=FIGURE_SIZE,
                                gridspec_kw={"height_ratios": [1, 1.6, 1, 1, 1.6]})
    traces = [("PD", "pd"), ("bias", BIAS_NODE), ("HOLD", "hold"), ("DRDY", "drdy")]
    for axis, (label, name) in zip(axes, traces):
        axis.plot(shifted, np.array(record[name])[keep], linewidth=0.9)
        axis.set_ylabel(f"{label} (V)", fontsize=8)
    axes[0].set_ylim(-0.1, supply * 1.1)

    # code on DOUT against the held input
    axes[4].plot(shifted, bus, linewidth=1.2, label="DOUT")
    axes[4].plot(shifted, ideal, linewidth=0.8, linestyle="--", label="VIN in LSB")
    axes[4].set_ylabel("code", fontsize=8)
    axes[4].legend(fontsize=7, loc="lower right")
    axes[4].set_xlabel("time after PD release (us)", fontsize=8)

    # mark the first DRDY on every panel
    for axis in axes:
        axis.axvline((ready - release) * 1e6, color="grey", linewidth=0.6, linestyle=":")
        axis.tick_params(labelsize=7)
    axes[3].annotate(f"first code {code} at {(ready - release) * 1e6:.2f} us",
                     xy=((ready - release) * 1e6, 0.5 * supply), xytext=(-150, 0),
                     textcoords="offset points", fontsize=7, va="center",
                     arrowprops={"arrowstyle": "->", "linewidth": 0.6})

    figure.suptitle(f"Wake-up from a long sleep in PD, drawn and extracted leaves\n"
                    f"{run_command('wake_sleep')}", fontsize=9)
    figure.tight_layout(rect=(0, 0, 1, 0.96), h_pad=0.3)
    save(figure, target / "wake_up.png", "wake")


# Model records

def read_sine(path):
    """Header settings and codes of a sine record."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not lines or not lines[0].startswith("#"):
        raise RecordError(f"{path}: the first line is not a '#' header")

    settings = {}
    for field in lines[0][1:].split():
        key, equals, value = field.partition("=")
        if not equals:
            raise RecordError(f"{path}: header field {field!r} is not key=value")
        try:
            settings[key] = float(value)
        except ValueError as error:
            raise RecordError(f"{path}: header {key} is not a number: {value!r}") from error
        if not math.isfinite(settings[key]):
            raise RecordError(f"{path}: header {key} is {value}")
    missing = [key for key in SINE_KEYS if key not in settings]
    if missing:
        raise RecordError(f"{path}: header lacks {', '.join(missing)}")

    codes = []
    for number, line in enumerate(lines[1:], start=2):
        text = line.strip()
        if not text.isdigit():
            raise RecordError(f"{path}:{number}: not a code: {text!r}")
        code = int(text)
        if code >= FULL_SCALE:
            raise RecordError(f"{path}:{number}: code {code} is beyond {FULL_SCALE - 1}")
        codes.append(code)
    if len(codes) != settings["points"]:
        raise RecordError(f"{path}: {len(codes)} codes, the header says {settings['points']:g}")
    if len(codes) < 64:
        raise RecordError(f"{path}: {len(codes)} codes are too few for a spectrum")
    if not 0 < settings["fin_hz"] < settings["fs_hz"] / 2:
        raise RecordError(f"{path}: fin_hz must lie between 0 and fs_hz / 2")
    return settings, np.array(codes, dtype=float)


def spectrum(settings, codes):
    """Frequencies (Hz) and power in dBFS a bin of a coherent record, with no window."""
    points = len(codes)

    # scale so that a full-scale sine peaks at 0 dBFS
    amplitude = np.abs(np.fft.rfft(codes - codes.mean())) * 2 / points
    power = 20 * np.log10(np.maximum(amplitude / (FULL_SCALE / 2), 1e-12))
    frequencies = np.arange(len(amplitude)) * settings["fs_hz"] / points
    return frequencies[1:], power[1:]


def read_linearity(path):
    """Codes, DNL and INL from the linearity table."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].strip() != "code,dnl_lsb,inl_lsb":
        raise RecordError(f"{path}: the header is not 'code,dnl_lsb,inl_lsb'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.strip().split(",")
        if len(fields) != 3:
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected 3")
        try:
            code, dnl, inl = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from error
        if not (math.isfinite(dnl) and math.isfinite(inl)):
            raise RecordError(f"{path}:{number}: DNL or INL is not finite")
        if not 0 <= code < FULL_SCALE or (rows and code <= rows[-1][0]):
            raise RecordError(f"{path}:{number}: code {code} is out of range or out of order")
        rows.append((code, dnl, inl))
    if len(rows) < 2:
        raise RecordError(f"{path}: no data rows")
    return [np.array(column) for column in zip(*rows)]


def plot_spectrum(folder, target):
    path = folder / "sine_codes.txt"
    progress(f"reading {path}")
    settings, codes = read_sine(path)
    progress(f"{len(codes)} codes at {settings['fs_hz'] / 1e6:g} MS/s, "
             f"tone at {settings['fin_hz'] / 1e3:.2f} kHz")

    # Label the record with the model's own SNDR of it, which also refuses a record that is not
    # coherent. The import stays here so that the wake plot needs none of the model's code.
    from model.spectrum import SpectrumError, dynamic_figures
    try:
        sndr, _, sfdr = dynamic_figures(list(codes), settings["fs_hz"], settings["fin_hz"])
    except SpectrumError as error:
        raise RecordError(f"{path}: {error}") from error
    frequencies, power = spectrum(settings, codes)

    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(frequencies / 1e3, power, linewidth=0.6)
    axis.set_xlim(0, settings["fs_hz"] / 2e3)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (kHz)", fontsize=8)
    axis.set_ylabel("power (dBFS a bin)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
    axis.set_title(f"Model spectrum, {settings['amplitude_dbfs']:g} dBFS at "
                   f"{settings['fin_hz'] / 1e3:.2f} kHz, {len(codes)} points: "
                   f"SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dBc\n{run_command('model')}", fontsize=9)
    figure.tight_layout()
    save(figure, target / "model_spectrum.png", "model")


def plot_linearity(folder, target):
    path = folder / "linearity.csv"
    progress(f"reading {path}")
    codes, dnl, inl = read_linearity(path)
    progress(f"{len(codes)} codes, DNL {dnl.min():.3f} to {dnl.max():.3f} LSB, "
             f"INL {inl.min():.3f} to {inl.max():.3f} LSB")

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    for axis, values, label in ((axes[0], dnl, "DNL (LSB)"), (axes[1], inl, "INL (LSB)")):
        axis.plot(codes, values, linewidth=0.6)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[1].set_xlabel("code", fontsize=8)
    axes[1].set_xlim(0, FULL_SCALE - 1)
    figure.suptitle(f"Model DNL and INL, {run_command('model')}", fontsize=9)
    figure.tight_layout(rect=(0, 0, 1, 0.96))
    save(figure, target / "model_linearity.png", "model")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from sign-off runs.")
    parser.add_argument("--wake", help="--out folder of the wake run at tt")
    parser.add_argument("--model", help="--out folder of the model run at tt")
    parser.add_argument("--target", default=str(ROOT / "doc"), help="folder for the PNG files")
    options = parser.parse_args()
    if not (options.wake or options.model):
        parser.error("give --wake, --model or both")
    target = pathlib.Path(options.target).resolve()

    try:
        if options.wake:
            plot_wake(options.wake, target)
        if options.model:
            folder = run_folder(options.model, "model")
            plot_spectrum(folder, target)
            plot_linearity(folder, target)
    except (RecordError, WaveformError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
