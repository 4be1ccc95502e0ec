#!/usr/bin/env python3
"""Block benches at the corner crossings"""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
FOLDER = pathlib.Path("build/dev/crossings")
CONFIG = FOLDER / "crossings.toml"
WORKERS = min(3, max(1, int(os.environ.get("CROSSINGS_WORKERS", "3"))))

# Each crossing is a locked corner, optionally moved in supply or temperature. The two passive
# crossings are corners of their own because `at` cannot change the resistor and capacitor models.
CROSSINGS = [
    ("ss_cold", "ss_cold", {}),
    ("ss_hot", "ss_cold", {"temp": 100}),
    ("ff_hot_low", "ff_hot", {"vdd": 1.08}),
    ("ff_cold", "ff_hot", {"temp": 0}),
    ("ss_cold_bcs", "ss_cold_bcs", {}),
    ("ff_hot_wcs", "ff_hot_wcs", {}),
]

# bench name, deck, minutes allowed, schematic only
# latch and comparator_pd drive the core's blocks by name or assume no offset, so they run on
# the schematics; decision times the extracted core past its own trip point.
BENCHES = [
    ("bias", "benches/bias.sp", 5, False),
    ("decision", "benches/decision.sp", 5, False),
    ("latch", "benches/blocks/latch.sp", 5, True),
    ("noise", "benches/noise.sp", 5, False),
    ("comparator_pd", "benches/blocks/comparator_pd.sp", 5, True),
    ("comparator_wake", "benches/blocks/comparator_wake.sp", 5, False),
    ("sampler", "benches/blocks/sampler.sp", 10, False),
    ("switchbank", "benches/blocks/switchbank.sp", 5, False),
    ("sequencer", "benches/blocks/sequencer.sp", 5, False),
    ("cdac", "benches/blocks/cdac.sp", 5, False),
    ("pdleak", "benches/blocks/pdleak.sp", 10, False),
    ("pdbuf", "benches/blocks/pdbuf.sp", 5, False),
    ("clkgate", "benches/blocks/clkgate.sp", 5, False),
    ("outinv", "benches/blocks/outinv.sp", 5, False),
    ("pd", "benches/pd.sp", 20, False),
]


def fast_hot_top(settings):
    return settings["process"] == "ff" and settings["vdd"] >= 1.32 and settings["temp"] >= 100


# bench, figure, lower bound, upper bound, source, where it is judged (None: everywhere)
# A gap must be at least 1 ps, so that a gap of zero counts as closed.
CHECKS = [
    ("bias", "startup_ns", None, 500, "row bias_startup", None),
    ("bias", "startup_ns", None, 300, "bias budget", None),
    ("decision", "decision_ns", None, 10, "latch budget", None),
    ("latch", "decision_ns", None, 10, "latch budget", None),
    ("noise", "preamp_outcm_v", 0.6, None, "preamp budget", None),
    ("noise", "preamp_pair_vds_v", 0.15, None, "preamp budget", None),
    ("comparator_pd", "ipd_core_na", None, 250, "AVDD power-down budget", None),
    ("comparator_wake", "wake_ns", None, 437, "bias window before the MSB strobe", None),
    ("sampler", "rtg_spread_ns", None, 2, "sampler budget", None),
    ("sampler", "track_error_lsb", None, 0.25, "sampler budget", None),
    ("switchbank", "settle_ns", None, 15.625, "bit switch budget", None),
    ("sequencer", "gap_top_samp_ns", 1e-3, None, "gaps positive", None),
    ("sequencer", "gap_samp_en_ns", 1e-3, None, "gaps positive", None),
    ("sequencer", "gap_en_samp_ns", 1e-3, None, "gaps positive", None),
    ("sequencer", "gap_switch_samp_ns", 1e-3, None, "gaps positive", None),
    ("cdac", "weight_error_lsb", None, 0.1, "array budget", None),
    ("cdac", "top_ground_ff", None, 55, "array budget", None),
    ("pdbuf", "delay_ns", None, 10, "row pdbuf_delay", None),
    ("clkgate", "delay_ns", None, 2, "row clkgate_delay", None),
    ("outinv", "edge_ns", None, 1, "row outinv_edge", None),
    ("pdleak", "itotal_na", None, 450, "AVDD, VREF and VCM power-down budget", None),
    ("pd", "ipd_ua", None, 0.5, "row pd_current", fast_hot_top),
]

# figures recorded beside the judged ones
SHOWN = {
    "bias": ["icore_ua"],
    "decision": ["trip_rise_mv", "trip_fall_mv"],
    "noise": ["preamp_gain", "vn_mv_rms"],
    "comparator_pd": ["ipd_bias_na", "ipd_preamp_na", "ipd_latch_na"],
    "comparator_wake": ["decision_errors"],
    "sampler": ["rtg_max_ohm", "inject_spread_uv"],
    "switchbank": ["bbm_overlap_mv"],
    "cdac": ["plate_other_ff_per_array_unit"],
    "pdleak": ["iavdd_na", "ivref_na", "ivcm_na", "strobe_max_mv"],
}

LOG_FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.M)


def write_config():
    """Copy the locked corners and the project's library into a dev configuration."""
    limits = tomllib.loads((ROOT / "signoff/arran.limits.toml").read_text())
    project = tomllib.loads((ROOT / "signoff/arran.toml").read_text())
    corners = {corner["name"]: dict(corner) for corner in limits["corner"]}

    # flip the passives of the two extreme corners
    flipped = {"wcs": "bcs", "bcs": "wcs"}
    for base in ("ss_cold", "ff_hot"):
        corner = dict(corners[base])
        passive = flipped[corner["res"]]
        corner.update(name=f"{base}_{passive}", res=passive, cap=passive, hbt=passive)
        corners[corner["name"]] = corner

    lines = ["# Corner crossings, written by benches/crossings.py", 'kind = "models"',
             f'kit = "{limits["kit"]}"', "", "[models]",
             f'no_liberty = "{limits["models"]["no_liberty"]}"', ""]
    for corner in corners.values():
        lines.append("[[corner]]")
        for key, value in corner.items():
            lines.append(f"{key} = {toml_value(value)}")
        lines.append("")
    # list the drawn core's blocks too, for the benches that drive them by name on schematics
    library = dict(project["library"])
    for cell in project.get("cell", []):
        if "schematic" not in cell:
            continue
        files = cell["schematic"] if isinstance(cell["schematic"], list) else [cell["schematic"]]
        blocks = [pathlib.Path(name).stem for name in files]
        library["cells"] = [name for name in blocks if name != cell["name"]] + library["cells"]

    lines.append("[library]")
    for key, value in library.items():
        lines.append(f"{key} = {toml_value(value)}")
    for cell in project.get("cell", []):
        lines += ["", "[[cell]]"]
        for key, value in cell.items():
            lines.append(f"{key} = {toml_value(value)}")
    lines += ["", "[spice]"]
    for key, value in project["spice"].items():
        lines.append(f"{key} = {toml_value(value)}")
    for name, deck, minutes, _ in BENCHES:
        lines += ["", "[[bench]]", f'name = "{name}"', f'deck = "{deck}"', f"minutes = {minutes}"]

    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text("\n".join(lines) + "\n")
    return corners


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def deck_text(deck):
    """A deck with the files it includes, as signoff reads it for the parameters it uses."""
    path = ROOT / deck
    text = path.read_text()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            included = (path.parent / words[1]).resolve()
            if included.is_file():
                text += deck_text(included.relative_to(ROOT))
    return text


def applied(deck, moves):
    """The moves that the deck can feel; signoff refuses a supply that a deck never uses."""
    text = deck_text(deck)
    return {name: value for name, value in moves.items() if name == "temp" or f"{{{name}}}" in text}


def command(bench, deck, corner, moves, schematic=False):
    """The signoff sim command line of one bench at one crossing."""
    words = ["signoff", "sim", str(CONFIG), bench, "--corner", corner]
    if schematic:
        words.append("--schematic")
    uses_dvdd = "{dvdd}" in deck_text(deck)
    for name, value in applied(deck, moves).items():
        words += ["--at", f"{name}={value}"]

        # keep the one supply together where the deck feeds the controller's side
        if name == "vdd" and uses_dvdd:
            words += ["--at", f"dvdd={value}"]
    return words


def run(bench, deck, schematic, crossing, corner, moves):
    words = command(bench, deck, corner, moves, schematic)
    words += ["--out", str(FOLDER / f"{crossing}.{bench}")]
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)

    # read the run's own logs, since signoff's summary line shortens a long list of figures
    figures = {}
    for log in sorted((ROOT / FOLDER / f"{crossing}.{bench}" / "spec" / bench).glob("*/*.log")):
        for name, text in LOG_FIGURE.findall(log.read_text()):
            try:
                figures[name] = float(text)
            except ValueError:
                figures[name] = float("nan")
    problem = None
    if result.returncode != 0 or not figures:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        problem = f"signoff sim exit {result.returncode}: {' / '.join(tail)}"
    return figures, problem


def judge(bench, figures, settings):
    """(text, passed) for every check of the bench; passed is None for a figure only."""
    verdicts = []
    for name, figure, low, high, source, where in CHECKS:
        if name != bench:
            continue
        if figure not in figures:
            verdicts.append((f"{figure} missing", False))
            continue
        value = figures[figure]
        bound = " and ".join(text for text in (low is not None and f">= {low:g}",
                                               high is not None and f"<= {high:g}") if text)
        if where is not None and not where(settings):
            verdicts.append((f"{figure} = {value:g} (figure only here)", None))
            continue
        passed = (low is None or value >= low) and (high is None or value <= high)
        verdicts.append((f"{figure} = {value:g} ({source} {bound})", passed))
    for figure in SHOWN.get(bench, []):
        text = f"{figure} = {figures[figure]:g}" if figure in figures else f"{figure} missing"
        verdicts.append((text, None if figure in figures else False))
    return verdicts


def main():
    only = set(sys.argv[1].split(",")) if len(sys.argv) > 1 else None
    if only:
        BENCHES[:] = [entry for entry in BENCHES if entry[0] in only]
    corners = write_config()
    validation = subprocess.run(["signoff", "validate", str(CONFIG)], cwd=ROOT,
                                capture_output=True, text=True)
    print(f"crossings: {CONFIG}: {validation.stdout.strip()}")
    if validation.returncode != 0:
        print(validation.stderr, file=sys.stderr)
        return 1

    # run every bench at every crossing, three at a time
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for crossing, corner, moves in CROSSINGS:
            for bench, deck, _, schematic in BENCHES:
                jobs[crossing, bench] = pool.submit(run, bench, deck, schematic, crossing, corner,
                                                    moves)
        for (crossing, bench), job in jobs.items():
            job.result()
            print(f"crossings: {crossing} {bench} done", flush=True)

    # judge and tabulate
    rows = ["| Crossing | Block bench | Figures | Result | Command |", "|---|---|---|---|---|"]
    failures = 0
    for crossing, corner, moves in CROSSINGS:
        settings = {**corners[corner], **moves}
        for bench, deck, _, schematic in BENCHES:
            figures, problem = jobs[crossing, bench].result()
            if problem:
                verdicts = [(problem, False)]
            else:
                verdicts = judge(bench, figures, settings)
            dropped = sorted(set(moves) - set(applied(deck, moves)))
            if dropped:
                verdicts.append((f"the deck never uses {', '.join(dropped)}, so this is the "
                                 f"{corner} run", None))
            failed = [text for text, passed in verdicts if passed is False]
            result = "fail: " + "; ".join(failed) if failed else "pass"
            failures += bool(failed)
            shown = "<br>".join(text for text, _ in verdicts)
            line = " ".join(command(bench, deck, corner, moves, schematic))
            rows.append(f"| {crossing} | {bench} | {shown} | {result} | `{line}` |")
            print(f"crossings: {crossing:12s} {bench:16s} {result}")

    (ROOT / FOLDER / "results.md").write_text("\n".join(rows) + "\n")
    print(f"crossings: {failures} of {len(jobs)} runs failed, table in {FOLDER / 'results.md'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
