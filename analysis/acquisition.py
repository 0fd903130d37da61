# Step acquisition after the track edge

from dataclasses import dataclass

import numpy as np

from analysis import command
from analysis.waveform import MeasurementError, column, crossings, interpolate, mean_over, read_table

PROGRAM = "analysis.acquisition"
SHORTEST_TRACK = 5e-9
SMALLEST_STEP = 0.75


@dataclass
class Step:
    edge: float
    end: float
    before: float
    settled: float
    value: float
    error_pct: float
    direction: str


def read_waveform(folder):
    """Time, differential output and clock of acquisition.txt in a run folder."""
    path = folder / "acquisition.txt"
    table = read_table(path)
    time = table["time"]
    output = column(table, "outp", path) - column(table, "outn", path)
    clock = column(table, "clk", path)
    command.progress(PROGRAM, f"read {len(time)} points from {path}")
    return time, output, clock


def steps(time, output, clock, vdd, after, step, settle, margin):
    """Each step after a long track edge, with its error at after the edge against its settled value."""
    if not step > 0:
        raise MeasurementError(f"--step must be positive, not {step}")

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
    found = []
    for edge, end in zip(rising[long_track], ends[long_track]):
        if edge - margin < time[0]:
            raise MeasurementError(f"no held value before the track edge at {edge:.6g} s")
        if end - settle < edge + after:
            raise MeasurementError(
                f"settling window before {end:.6g} s overlaps the error time after the edge at {edge:.6g} s")
        settled = mean_over(time, output, end - settle, end)
        before = float(interpolate(time, output, [edge - margin])[0])
        change = settled - before
        if abs(change) < SMALLEST_STEP * step:
            raise MeasurementError(
                f"step of {change:.4g} V at the edge at {edge:.6g} s is less than "
                f"{SMALLEST_STEP:.0%} of {step:.4g} V (stimulus garbled)")
        value = float(interpolate(time, output, [edge + after])[0])
        error = abs(value - settled) / step * 100
        direction = "rise" if change > 0 else "fall"
        command.progress(PROGRAM, f"{direction} of {change:+.4f} V at {edge:.6g} s, error {error:.4g}%")
        found.append(Step(float(edge), float(end), before, settled, value, error, direction))

    # Check both directions were seen
    for direction in ("rise", "fall"):
        if not any(item.direction == direction for item in found):
            raise MeasurementError(f"no {direction} step after a track edge, both directions are needed")
    return found


def measure(options):
    folder = command.run_folder(options)
    vdd = command.supply(options)

    # Measure every step
    time, output, clock = read_waveform(folder)
    found = steps(time, output, clock, vdd, options.after, options.step, options.settle, options.margin)
    rise = [item.error_pct for item in found if item.direction == "rise"]
    fall = [item.error_pct for item in found if item.direction == "fall"]
    figures = {
        "error_pct": max(max(rise), max(fall)),
        "error_rise_pct": max(rise),
        "error_fall_pct": max(fall),
        "step_v": min(abs(item.settled - item.before) for item in found),
    }
    command.report(figures)


def parser():
    arguments = command.parser(PROGRAM, "Step acquisition of the differential output in acquisition.txt.")
    arguments.add_argument("--after", type=float, required=True, help="error time after the track edge, in s")
    arguments.add_argument("--step", type=float, required=True, help="differential step in V")
    arguments.add_argument("--settle", type=float, default=0.5e-9, help="averaging window before the hold edge, in s")
    arguments.add_argument("--margin", type=float, default=0.1e-9, help="read the held value this long before the track edge, in s")
    return arguments


def main(argv=None):
    options = parser().parse_args(argv)
    command.run(PROGRAM, lambda: measure(options))


if __name__ == "__main__":
    main()
