# Spurious-free dynamic range of held samples

import math

import numpy as np

from analysis import command, held, spectrum
from analysis.waveform import MeasurementError, column, read_table

PROGRAM = "analysis.sfdr"
SPACING_TOLERANCE = 0.01
COHERENCE_TOLERANCE = 1e-6


def record_edges(samples, rate, count, start, program=PROGRAM):
    """Indices of the first count falling edges after start, checked to be spaced at the rate."""
    if not rate > 0:
        raise MeasurementError(f"--rate must be positive, not {rate}")

    # Take the first held samples after the start
    chosen = np.nonzero(samples.edges > start)[0][:count]
    command.progress(program, f"{len(samples)} falling edges, {len(chosen)} used after {start:.3g} s")
    if len(chosen) < count:
        raise MeasurementError(
            f"{len(chosen)} held samples after {start:.3g} s, {count} needed")

    # Check the edges are spaced at the sample rate
    spacing = np.diff(samples.edges[chosen])
    nominal = 1 / rate
    worst = float(np.max(np.abs(spacing / nominal - 1)))
    if worst > SPACING_TOLERANCE:
        raise MeasurementError(
            f"falling edges are spaced {spacing.min():.4g} to {spacing.max():.4g} s, "
            f"not {nominal:.4g} s within {SPACING_TOLERANCE:.0%}")
    return chosen


def held_output(time, clock, signals, vdd, rate, count, start, margin):
    """Differential held samples of the first count falling edges after start, spaced at the rate."""
    samples = held.extract(time, clock, signals, vdd, margin)
    chosen = record_edges(samples, rate, count, start)
    return samples.held["outp"][chosen] - samples.held["outn"][chosen]


def tone_bin(options):
    """Fundamental bin of the record and its tone in Hz.

    The deck's own tone sits in bin --cycles. A run that sets the deck parameter named by
    --tone-parameter gets its tone from signoff as $SIGNOFF_<NAME>, and that tone must then fall
    on a whole bin of the record.
    """
    if options.samples < 1 or not options.rate > 0:
        raise MeasurementError(f"--samples and --rate must be positive, not {options.samples} and {options.rate}")
    tone = command.run_parameter(options.tone_parameter) if options.tone_parameter else None
    if tone is None:
        return options.cycles, options.cycles * options.rate / options.samples
    cycles = tone * options.samples / options.rate
    if abs(cycles - round(cycles)) > COHERENCE_TOLERANCE:
        raise MeasurementError(
            f"the run's tone of {tone:.9g} Hz gives {cycles:.6g} cycles in {options.samples} samples "
            f"at {options.rate:.6g} S/s, not a whole number (not coherent)")
    return round(cycles), tone


def read_waveform(folder):
    """Time, the two outputs and the clock of sfdr.txt in a run folder."""
    path = folder / "sfdr.txt"
    table = read_table(path)
    time = table["time"]
    signals = {name: column(table, name, path) for name in ("outp", "outn")}
    clock = column(table, "clk", path)
    command.progress(PROGRAM, f"read {len(time)} points from {path}")
    return time, signals, clock


def measure(options):
    folder = command.run_folder(options)
    vdd = command.supply(options)

    # Analyze the differential output
    cycles, tone = tone_bin(options)
    command.progress(PROGRAM, f"tone of {tone / 1e6:.9g} MHz in bin {cycles} of {options.samples}")
    time, signals, clock = read_waveform(folder)
    output = held_output(time, clock, signals, vdd, options.rate, options.samples, options.start, options.margin)
    result = spectrum.analyze(output, cycles)
    command.progress(PROGRAM, f"largest spur in bin {result.spur_bin} of {options.samples}")
    figures = {
        "tone_mhz": tone / 1e6,
        "sfdr_db": result.sfdr_db,
        "thd_db": result.thd_db,
        "hd2_db": result.hd2_db,
        "hd3_db": result.hd3_db,
        "fund_dbv": 20 * math.log10(result.fundamental),
    }
    command.report(figures)


def record_options(arguments):
    """Options of the held record, shared with the split of the held samples."""
    arguments.add_argument("--rate", type=float, required=True, help="sample rate in Hz")
    arguments.add_argument("--samples", type=int, required=True, help="held samples in the record")
    arguments.add_argument("--cycles", type=int, required=True, help="input cycles in the record (fundamental bin)")
    arguments.add_argument("--start", type=float, required=True, help="use falling edges after this time, in s")
    arguments.add_argument("--margin", type=float, default=0.1e-9, help="read the held value this long before the track edge, in s")
    arguments.add_argument("--tone-parameter", help="deck parameter of the tone; where a run sets it, its value replaces the tone of --cycles")
    return arguments


def parser():
    return record_options(command.parser(PROGRAM, "Coherent spectrum of the held differential output in sfdr.txt."))


def main(argv=None):
    options = parser().parse_args(argv)
    command.run(PROGRAM, lambda: measure(options))


if __name__ == "__main__":
    main()
