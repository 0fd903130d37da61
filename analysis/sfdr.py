# Spurious-free dynamic range of held samples

import math

import numpy as np

from analysis import command, held, spectrum
from analysis.waveform import MeasurementError, column, read_table

PROGRAM = "analysis.sfdr"
SPACING_TOLERANCE = 0.01


def held_output(time, clock, signals, vdd, rate, count, start, margin):
    """Differential held samples of the first count falling edges after start, spaced at the rate."""
    if not rate > 0:
        raise MeasurementError(f"--rate must be positive, not {rate}")

    # Take the first held samples after the start
    samples = held.extract(time, clock, signals, vdd, margin)
    chosen = np.nonzero(samples.edges > start)[0][:count]
    command.progress(PROGRAM, f"{len(samples)} falling edges, {len(chosen)} used after {start:.3g} s")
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

    return samples.held["outp"][chosen] - samples.held["outn"][chosen]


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
    time, signals, clock = read_waveform(folder)
    output = held_output(time, clock, signals, vdd, options.rate, options.samples, options.start, options.margin)
    result = spectrum.analyze(output, options.cycles)
    command.progress(PROGRAM, f"largest spur in bin {result.spur_bin} of {options.samples}")
    figures = {
        "sfdr_db": result.sfdr_db,
        "thd_db": result.thd_db,
        "hd2_db": result.hd2_db,
        "hd3_db": result.hd3_db,
        "fund_dbv": 20 * math.log10(result.fundamental),
    }
    command.report(figures)


def parser():
    arguments = command.parser(PROGRAM, "Coherent spectrum of the held differential output in sfdr.txt.")
    arguments.add_argument("--rate", type=float, required=True, help="sample rate in Hz")
    arguments.add_argument("--samples", type=int, required=True, help="held samples in the record")
    arguments.add_argument("--cycles", type=int, required=True, help="input cycles in the record (fundamental bin)")
    arguments.add_argument("--start", type=float, required=True, help="use falling edges after this time, in s")
    arguments.add_argument("--margin", type=float, default=0.1e-9, help="read the held value this long before the track edge, in s")
    return arguments


def main(argv=None):
    options = parser().parse_args(argv)
    command.run(PROGRAM, lambda: measure(options))


if __name__ == "__main__":
    main()
