# Step acquisition after the track edge

import numpy as np

from analysis import command
from analysis.waveform import MeasurementError, column, crossings, interpolate, mean_over, read_table

PROGRAM = "analysis.acquisition"
SHORTEST_TRACK = 5e-9
SMALLEST_STEP = 0.75


def measure(options):
    folder = command.run_folder(options)
    vdd = command.supply(options)
    if not options.step > 0:
        raise MeasurementError(f"--step must be positive, not {options.step}")

    # Read the waveform
    path = folder / "acquisition.txt"
    table = read_table(path)
    time = table["time"]
    output = column(table, "outp", path) - column(table, "outn", path)
    clock = column(table, "clk", path)
    command.progress(PROGRAM, f"read {len(time)} points from {path}")

    # Find track phases long enough to settle
    rising = crossings(time, clock, vdd / 2, "rising")
    falling = crossings(time, clock, vdd / 2, "falling")
    following = np.searchsorted(falling, rising, side="right")
    ends = np.append(falling, time[-1])[following]
    long_track = ends - rising >= SHORTEST_TRACK
    command.progress(
        PROGRAM, f"{len(rising)} rising edges, {int(long_track.sum())} with a track phase of "
                 f"{SHORTEST_TRACK * 1e9:.3g} ns or more")
    if not long_track.any():
        raise MeasurementError(
            f"no rising clock edge is followed by a track phase of {SHORTEST_TRACK * 1e9:.3g} ns or more")

    # Measure each step against its settled value
    errors = {"rise": [], "fall": []}
    steps = []
    for edge, end in zip(rising[long_track], ends[long_track]):
        if edge - options.margin < time[0]:
            raise MeasurementError(f"no held value before the track edge at {edge:.6g} s")
        if end - options.settle < edge + options.after:
            raise MeasurementError(
                f"settling window before {end:.6g} s overlaps the error time after the edge at {edge:.6g} s")
        settled = mean_over(time, output, end - options.settle, end)
        before = float(interpolate(time, output, [edge - options.margin])[0])
        step = settled - before
        if abs(step) < SMALLEST_STEP * options.step:
            raise MeasurementError(
                f"step of {step:.4g} V at the edge at {edge:.6g} s is less than "
                f"{SMALLEST_STEP:.0%} of {options.step:.4g} V (stimulus garbled)")
        value = float(interpolate(time, output, [edge + options.after])[0])
        error = abs(value - settled) / options.step * 100
        direction = "rise" if step > 0 else "fall"
        command.progress(PROGRAM, f"{direction} of {step:+.4f} V at {edge:.6g} s, error {error:.4g}%")
        errors[direction].append(error)
        steps.append(abs(step))

    # Check both directions were seen
    for direction, found in errors.items():
        if not found:
            raise MeasurementError(f"no {direction} step after a track edge, both directions are needed")

    figures = {
        "error_pct": max(max(errors["rise"]), max(errors["fall"])),
        "error_rise_pct": max(errors["rise"]),
        "error_fall_pct": max(errors["fall"]),
        "step_v": min(steps),
    }
    command.report(figures)


def main(argv=None):
    arguments = command.parser(PROGRAM, "Step acquisition of the differential output in acquisition.txt.")
    arguments.add_argument("--after", type=float, required=True, help="error time after the track edge, in s")
    arguments.add_argument("--step", type=float, required=True, help="differential step in V")
    arguments.add_argument("--settle", type=float, default=0.5e-9, help="averaging window before the hold edge, in s")
    arguments.add_argument("--margin", type=float, default=0.1e-9, help="read the held value this long before the track edge, in s")
    options = arguments.parse_args(argv)
    command.run(PROGRAM, lambda: measure(options))


if __name__ == "__main__":
    main()
