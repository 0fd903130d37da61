# Held-sample accuracy

import numpy as np

from analysis import command, held, spectrum
from analysis.waveform import MeasurementError, column, interpolate, read_table

PROGRAM = "analysis.sample"
MINIMUM_SAMPLES = 8


def measure(options):
    folder = command.run_folder(options)
    vdd = command.supply(options)
    if options.skip < 0:
        raise MeasurementError(f"--skip must not be negative, not {options.skip}")
    if not options.fullscale > 0:
        raise MeasurementError(f"--fullscale must be positive, not {options.fullscale}")

    # Read the waveform
    path = folder / "sample.txt"
    table = read_table(path)
    time = table["time"]
    signals = {name: column(table, name, path) for name in ("vin", "outp", "outn")}
    clock = column(table, "clk", path)
    command.progress(PROGRAM, f"read {len(time)} points from {path}")

    # Extract held samples after settling
    samples = held.extract(time, clock, signals, vdd, options.margin)
    if samples.dropped:
        command.progress(PROGRAM, "dropped the last falling edge, whose hold runs past the data")
    count = len(samples) - options.skip
    command.progress(PROGRAM, f"{len(samples)} falling edges, {options.skip} skipped")
    if count < MINIMUM_SAMPLES:
        raise MeasurementError(
            f"{max(count, 0)} held samples after skipping {options.skip}, "
            f"at least {MINIMUM_SAMPLES} needed")
    keep = slice(options.skip, None)
    vin = samples.at_edge["vin"][keep]
    output = (samples.held["outp"] - samples.held["outn"])[keep]
    common_held = (samples.held["outp"] + samples.held["outn"])[keep] / 2
    common_edge = (samples.at_edge["outp"] + samples.at_edge["outn"])[keep] / 2

    # Fit the held output against the input
    spread = float(np.ptp(vin))
    if spread < 0.1 * options.fullscale:
        raise MeasurementError(
            f"input at the edges spans {spread * 1e3:.3g} mV, too little for a gain fit "
            f"against a full scale of {options.fullscale:.3g} V")
    gain, offset = np.polyfit(vin, output, 1)

    # Measure the droop over the end of each hold
    if not options.window > 0:
        raise MeasurementError(f"--window must be positive, not {options.window}")
    early_times = samples.held_times[keep] - options.window
    if np.any(early_times <= samples.edges[keep]):
        raise MeasurementError(
            f"a hold phase is shorter than the droop window of {options.window:.3g} s")
    early = interpolate(time, signals["outp"] - signals["outn"], early_times)
    droop = float(np.max(np.abs(output - early)))

    # Take the spectrum of the last coherent record
    if count < options.points:
        raise MeasurementError(
            f"{count} held samples, {options.points} needed for the held-sample spectrum")
    record = output[-options.points:]
    command.progress(PROGRAM, f"spectrum of the last {options.points} samples, {options.cycles} cycles")
    held_spectrum = spectrum.analyze(record, options.cycles)

    figures = {
        "error_pct": float(np.max(np.abs(output - vin))) / options.fullscale * 100,
        "gain": float(gain),
        "offset_mv": float(offset) * 1e3,
        "samples": count,
        "pedestal_mv": float(np.mean(common_held - common_edge)) * 1e3,
        "held_hd3_db": held_spectrum.hd3_db,
        "droop_mv": droop * 1e3,
    }
    command.report(figures)


def main(argv=None):
    arguments = command.parser(PROGRAM, "Held samples of sample.txt against the input at the hold edge.")
    arguments.add_argument("--fullscale", type=float, default=0.8, help="differential full scale in Vpp")
    arguments.add_argument("--margin", type=float, default=0.1e-9, help="read the held value this long before the track edge, in s")
    arguments.add_argument("--skip", type=int, default=2, help="falling edges to skip while settling")
    arguments.add_argument("--window", type=float, default=0.6e-9, help="droop window that ends at each held time, in s")
    arguments.add_argument("--points", type=int, default=32, help="held samples in the coherent record")
    arguments.add_argument("--cycles", type=int, default=3, help="input cycles in the coherent record")
    options = arguments.parse_args(argv)
    command.run(PROGRAM, lambda: measure(options))


if __name__ == "__main__":
    main()
