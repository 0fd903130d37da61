#!/usr/bin/env python3
# Datasheet plots

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Import the measurements from the project root
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from analysis import acquisition, command, configuration, sfdr, spectrum  # noqa: E402
from analysis.waveform import MeasurementError  # noqa: E402

PROGRAM = "plots"
FIGURES = ("spectrum", "acquisition", "sfdr_frequency", "tha_core")
SWEEP_HEADER = ["frequency_hz", "sfdr_db", "hd2_db", "hd3_db"]
SIZE_INCHES = (6.4, 4.0)
DPI = 100
RUN_LINE = re.compile(r"^\* run at (?P<corner>[^,\s]+), (?P<conditions>.+)$")
SUPPLY_LINE = re.compile(r"^\.param vdd=(?P<vdd>\S+)\s*$", re.IGNORECASE)


class PlotError(Exception):
    """An input that cannot give a trustworthy figure."""


@dataclass
class Run:
    folder: Path
    corner: str
    conditions: str
    vdd: float
    source: str
    short_source: str


def progress(message):
    command.progress(PROGRAM, message)


def read_text(path, what):
    return configuration.read_text(path, what, PlotError)


def parse_number(text, where):
    return configuration.number(text, where, PlotError)


def load_config(path):
    """Benches and rows of a configuration and of the files it includes."""
    return configuration.load(path, ROOT, PlotError)[1]


def bench_options(config, name, module):
    return configuration.bench_options(config, name, module, PlotError)


def limit(config, row, key):
    rows = [spec for spec in config["spec"] if spec.get("name") == row]
    if len(rows) != 1 or key not in rows[0]:
        raise PlotError(f"the configuration has no single row '{row}' with a {key} limit")
    return parse_number(str(rows[0][key]), f"row {row}, {key}")


def tone(options):
    """Input frequency of the SFDR bench from its post line."""
    return options.cycles / options.samples * options.rate


# Run facts

def commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PlotError(f"git describe cannot run ({error})") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise PlotError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def netlist_sources(spec_folder):
    """Which blocks a run simulated extracted and which on their schematics, from its netlists folder."""
    folder = Path(spec_folder).parent / "netlists"
    if not folder.is_dir():
        raise PlotError(f"{folder}: no netlists folder beside the run, so the source of the figure is unknown")
    extracted, schematic = [], []
    for path in sorted(folder.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            schematic.append(path.name.removesuffix(".schematic.spice"))
            continue
        lines = read_text(path, "netlist").splitlines()
        if not lines or "extracted" not in lines[0]:
            raise PlotError(f"{path}: neither a schematic netlist nor an extraction")
        extracted.append(path.name.removesuffix(".spice"))
    if not extracted and not schematic:
        raise PlotError(f"{folder}: no netlist")
    both = sorted(set(extracted) & set(schematic))
    if both:
        raise PlotError(f"{folder}: {', '.join(both)} both extracted and on the schematic")

    # Name every block in the caption and shorten the note in the figure
    parts = []
    if extracted:
        parts.append(f"{join_names(extracted)} extracted")
    if schematic:
        parts.append(f"{join_names(schematic)} on schematics")
    short = parts[0] if len(parts) == 1 else f"{parts[0]}, other blocks on schematics"
    return " and ".join(parts), short


def join_names(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def read_run(spec_folder, bench, corner):
    """Corner, supply and netlist source of one bench's run at one corner."""
    folder = Path(spec_folder) / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    deck = folder / "run.sp"
    lines = read_text(deck, "the deck that the run simulated").splitlines()
    found = RUN_LINE.match(lines[0]) if lines else None
    if not found:
        raise PlotError(f"{deck}: first line does not name the corner")
    if found["corner"] != corner:
        raise PlotError(f"{deck}: run at {found['corner']}, not at {corner}")
    supplies = {parse_number(match["vdd"], f"{deck}: vdd") for match in map(SUPPLY_LINE.match, lines) if match}
    if len(supplies) != 1:
        raise PlotError(f"{deck}: {len(supplies)} different supplies set by .param vdd, one needed")
    vdd = supplies.pop()
    source, short = netlist_sources(spec_folder)
    return Run(folder, corner, found["conditions"], vdd, source, short)


def run_note(run, revision, whole=False):
    source = run.source if whole else run.short_source
    return f"Transistors, {source}. Run {run.folder} at {run.corner} ({run.conditions}), commit {revision}."


# Measurements

def levels_dbfs(samples, fullscale):
    """Level of every bin from DC to Nyquist in dB against a full-scale sine of fullscale peak-to-peak."""
    amplitude = spectrum.amplitudes(np.asarray(samples, dtype=float))
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitude / (fullscale / 2))


def read_spectrum(spec_folder, corner, config, fullscale):
    options = bench_options(config, "sfdr", sfdr)
    run = read_run(spec_folder, "sfdr", corner)
    time, signals, clock = sfdr.read_waveform(run.folder)
    output = sfdr.held_output(time, clock, signals, run.vdd, options.rate, options.samples,
                              options.start, options.margin)
    result = spectrum.analyze(output, options.cycles)
    levels = levels_dbfs(output, fullscale)
    progress(f"spectrum: fundamental {levels[result.bin]:.2f} dBFS, largest spur in bin "
             f"{result.spur_bin} at {levels[result.spur_bin]:.2f} dBFS")
    return {"run": run, "options": options, "result": result, "levels": levels}


def read_acquisition(spec_folder, corner, config):
    options = bench_options(config, "acquisition", acquisition)
    run = read_run(spec_folder, "acquisition", corner)
    time, output, clock = acquisition.read_waveform(run.folder)
    found = acquisition.steps(time, output, clock, run.vdd, options.after, options.step,
                              options.settle, options.margin)
    band_pct = limit(config, "acquisition", "max")
    band = band_pct / 100 * options.step
    progress(f"acquisition: {len(found)} steps, band of {band * 1e3:.3g} mV at "
             f"{options.after * 1e9:.3g} ns after each track edge")
    return {"run": run, "options": options, "time": time, "output": output, "clock": clock,
            "steps": found, "band": band, "band_pct": band_pct}


def read_sweep(path):
    """Comment, frequencies and figures of an SFDR-against-frequency record."""
    lines = [(index, line.strip()) for index, line in enumerate(read_text(path, "model sweep").splitlines(), 1)]
    lines = [(index, line) for index, line in lines if line]
    if not lines or not lines[0][1].startswith("#") or not lines[0][1].lstrip("#").strip():
        raise PlotError(f"{path}: first line must be a '#' comment that names the run")
    comment = lines[0][1].lstrip("#").strip()
    if len(lines) < 2 or [word.strip() for word in lines[1][1].split(",")] != SWEEP_HEADER:
        raise PlotError(f"{path}: second line must be the header {','.join(SWEEP_HEADER)}")

    # Parse every row
    rows = []
    for index, line in lines[2:]:
        fields = line.split(",")
        if len(fields) != len(SWEEP_HEADER):
            raise PlotError(f"{path}:{index}: {len(fields)} fields where the header names {len(SWEEP_HEADER)}")
        rows.append([parse_number(field.strip(), f"{path}:{index}") for field in fields])
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} rows, at least 2 needed")
    data = np.array(rows)
    frequency = data[:, 0]
    if not (frequency > 0).all() or not (np.diff(frequency) > 0).all():
        raise PlotError(f"{path}: frequencies must be positive and rising")
    progress(f"sweep: {len(rows)} frequencies from {frequency[0] / 1e6:.4g} to {frequency[-1] / 1e6:.4g} MHz")
    return {"path": Path(path), "comment": comment,
            **{name: data[:, index] for index, name in enumerate(SWEEP_HEADER)}}


def check_layout_picture(layout, picture):
    """The picture of the drawn core must be there and no older than the layout."""
    for path, maker in ((layout, "make layout"), (picture, "make layout-png")):
        if not path.is_file():
            raise PlotError(f"{path}: no such file ({maker} draws it)")
    if picture.stat().st_mtime < layout.stat().st_mtime:
        raise PlotError(f"{picture} is older than {layout}; run make layout-png")
    progress(f"layout picture {picture} is up to date with {layout}")


# Drawing

def save(pyplot, figure, note, path):
    figure.text(0.01, 0.01, note, fontsize=6.5, color="0.3", wrap=True)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)


def draw_spectrum(pyplot, data, fullscale, path, revision):
    options, result, levels = data["options"], data["result"], data["levels"]
    frequency = np.arange(len(levels)) * options.rate / options.samples / 1e6
    shown = np.arange(1, len(levels))
    finite = levels[shown][np.isfinite(levels[shown])]
    floor = 10 * math.floor(finite.min() / 10) - 10

    # Stems from the floor, DC left out
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.vlines(frequency[shown], floor, np.maximum(levels[shown], floor), color="0.4", linewidth=1.2)
    axes.plot(frequency[result.bin], levels[result.bin], "o", color="tab:blue",
              label=f"fundamental, {levels[result.bin]:.1f} dBFS")
    axes.plot(frequency[result.spur_bin], levels[result.spur_bin], "s", color="tab:red",
              label=f"largest spur, {levels[result.spur_bin]:.1f} dBFS")
    axes.set_ylim(floor, 10)
    axes.set_xlim(0, frequency[-1] + 1)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel(f"level (dBFS, {fullscale:g} V pp differential)")
    axes.set_title(f"Held output at {tone(options) / 1e6:.2f} MHz, {options.samples} samples at "
                   f"{options.rate / 1e6:g} MS/s", fontsize=10)
    axes.grid(True, color="0.9")
    axes.legend(loc="upper left", fontsize=8)
    save(pyplot, figure, run_note(data["run"], revision), path)


def draw_acquisition(pyplot, data, path, revision):
    options, time, output, clock = data["options"], data["time"], data["output"], data["clock"]
    figure, (whole, detail) = pyplot.subplots(2, 1, figsize=SIZE_INCHES, dpi=DPI)

    # Output and clock over the bench
    whole.plot(time * 1e9, output, color="tab:blue", label="out_p - out_n")
    whole.set_ylabel("output (V)")
    whole.set_xlabel("time (ns)")
    clock_axes = whole.twinx()
    clock_axes.plot(time * 1e9, clock, color="0.6", linewidth=0.8, label="clk")
    clock_axes.set_ylabel("clk (V)")
    for step in data["steps"]:
        whole.axvline(step.edge * 1e9, color="0.8", linestyle=":", linewidth=0.8)
    lines = whole.get_lines()[:1] + clock_axes.get_lines()
    whole.legend(lines, [line.get_label() for line in lines], loc="center left", fontsize=7)

    # Error against each settled value after its track edge
    band = data["band"] * 1e3
    after = options.after * 1e9
    for step, colour in zip(data["steps"], ("tab:blue", "tab:orange", "tab:green", "tab:purple")):
        inside = (time >= step.edge - 0.5e-9) & (time <= step.end)
        detail.plot((time[inside] - step.edge) * 1e9, (output[inside] - step.settled) * 1e3, color=colour,
                    label=f"{step.direction} at {step.edge * 1e9:.2f} ns")
        detail.plot(after, (step.value - step.settled) * 1e3, "o", color=colour, markersize=4)
    detail.axhspan(-band, band, color="tab:green", alpha=0.15,
                   label=f"{data['band_pct']:g} % of {options.step:g} V")
    detail.axvline(after, color="0.3", linestyle="--", linewidth=0.8)
    detail.set_ylim(-8 * band, 8 * band)
    detail.set_xlim(-0.5, 2 * after)
    detail.set_xlabel("time after the track edge (ns)")
    detail.set_ylabel("error (mV)")
    detail.legend(loc="upper right", fontsize=7)
    detail.grid(True, color="0.9")
    save(pyplot, figure, run_note(data["run"], revision), path)


def draw_sweep(pyplot, data, path, revision):
    minimum, fin = data["minimum"], data["tone"]
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.plot(data["frequency_hz"] / 1e6, data["sfdr_db"], "o-", color="tab:blue", markersize=3, label="model SFDR")
    axes.axhline(minimum, color="tab:red", linestyle="--", linewidth=1, label=f"specification limit, {minimum:g} dB")
    axes.axvline(fin / 1e6, color="0.6", linestyle=":", linewidth=1, label=f"sign-off tone, {fin / 1e6:.2f} MHz")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("SFDR (dB)")
    axes.grid(True, color="0.9")
    axes.legend(loc="best", fontsize=8)
    note = f"Model. {data['comment']}. Record {data['path']}, plotted at commit {revision}."
    save(pyplot, figure, note, path)
    return note


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="scripts/plots.py", description="Draw the datasheet's plots.")
    arguments.add_argument("--run", default="build/signoff/tha/spec", help="spec folder of a sign-off run")
    arguments.add_argument("--corner", default="tt", help="corner of the waveforms")
    arguments.add_argument("--config", default="signoff/tha.toml", help="configuration whose benches made the run")
    arguments.add_argument("--sweep", default="build/records/tt/sfdr_frequency.csv", help="model SFDR against frequency")
    arguments.add_argument("--layout", default="build/gds/tha_core.gds", help="drawn core")
    arguments.add_argument("--layout-picture", default="doc/tha_core.png", help="picture of the drawn core")
    arguments.add_argument("--output", default="doc", help="folder for the pictures")
    arguments.add_argument("--fullscale", type=float, default=0.8, help="differential full scale, peak-to-peak, in V")
    arguments.add_argument("--only", nargs="+", choices=FIGURES, default=list(FIGURES), help="draw only these")
    options = arguments.parse_args(argv)
    try:
        draw(options)
    except (PlotError, MeasurementError) as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


def draw(options):
    output = Path(options.output)
    if not output.is_dir():
        raise PlotError(f"{output}: no such folder for the pictures")
    if not options.fullscale > 0:
        raise PlotError(f"--fullscale must be positive, not {options.fullscale}")
    revision = commit()
    config = load_config(options.config)
    progress(f"commit {revision}, configuration {options.config}")

    # Read and check every input before drawing any picture
    data = {}
    if "spectrum" in options.only:
        data["spectrum"] = read_spectrum(options.run, options.corner, config, options.fullscale)
    if "acquisition" in options.only:
        data["acquisition"] = read_acquisition(options.run, options.corner, config)
    if "sfdr_frequency" in options.only:
        data["sfdr_frequency"] = read_sweep(options.sweep)
        data["sfdr_frequency"]["minimum"] = limit(config, "sfdr", "min")
        data["sfdr_frequency"]["tone"] = tone(bench_options(config, "sfdr", sfdr))
    if "tha_core" in options.only:
        check_layout_picture(Path(options.layout), Path(options.layout_picture))

    # Draw with the Agg backend, so no display is needed
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        raise PlotError("matplotlib cannot be imported; make plots needs it") from None

    # Draw each picture and print its caption with the run that made it
    if "spectrum" in data:
        path = output / "spectrum.png"
        draw_spectrum(pyplot, data["spectrum"], options.fullscale, path, revision)
        caption = f"Spectrum of the held differential output at {tone(data['spectrum']['options']) / 1e6:.2f} MHz"
        print(f"{path}: {caption}. {run_note(data['spectrum']['run'], revision, whole=True)}", flush=True)
    if "acquisition" in data:
        path = output / "acquisition.png"
        draw_acquisition(pyplot, data["acquisition"], path, revision)
        caption = "Acquisition of a full-scale step in each direction"
        print(f"{path}: {caption}. {run_note(data['acquisition']['run'], revision, whole=True)}", flush=True)
    if "sfdr_frequency" in data:
        path = output / "sfdr_frequency.png"
        note = draw_sweep(pyplot, data["sfdr_frequency"], path, revision)
        print(f"{path}: SFDR of the model against input frequency. {note}", flush=True)
    if "tha_core" in options.only:
        print(f"{options.layout_picture}: Drawn core, tha_core. Drawn layout {options.layout}, "
              f"pictured by make layout-png at commit {revision}.", flush=True)
    progress(f"done, pictures in {output}")


if __name__ == "__main__":
    main()
