# Track-mode distortion

import math

import numpy as np

from analysis import command, dft
from analysis.waveform import MeasurementError, column, read_table

PROGRAM = "analysis.track"
SMALLEST_SWING = 1e-3


def harmonic_db(time, values, frequency, start, periods, order):
    """Amplitude of the fundamental in V and of one harmonic in dB against it."""
    fundamental, _ = dft.tone(time, values, frequency, start, periods)
    if fundamental < SMALLEST_SWING:
        raise MeasurementError(
            f"fundamental of {fundamental * 1e3:.3g} mV is too small to judge its harmonics")
    harmonic, _ = dft.tone(time, values, order * frequency, start, order * periods)
    if not harmonic > 0:
        raise MeasurementError(f"harmonic {order} is exactly zero, undecided")
    return fundamental, 20 * math.log10(harmonic / fundamental)


def window_values(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no data between {start:.3g} and {stop:.3g} s")
    return values[inside]


def measure(options):
    folder = command.run_folder(options)
    path = folder / "track.txt"
    table = read_table(path)
    time = table["time"]
    names = ("vin", "loadp", "loadn", "drainp", "drainn", "held", "supply")
    signals = {name: column(table, name, path) for name in names}
    command.progress(PROGRAM, f"read {len(time)} points from {path}")
    stop = options.start + options.periods / options.frequency
    command.progress(PROGRAM, f"{options.periods} periods at {options.frequency:.6g} Hz from {options.start:.3g} s")

    # Harmonics of the input, the load nodes, the pair drains and the held nodes
    window = (options.frequency, options.start, options.periods)
    load = signals["loadp"] - signals["loadn"]
    drain = signals["drainp"] - signals["drainn"]
    input_swing, input_hd3 = harmonic_db(time, signals["vin"], *window, 3)
    load_swing, load_hd3 = harmonic_db(time, load, *window, 3)
    _, load_hd2 = harmonic_db(time, load, *window, 2)
    drain_swing, drain_hd3 = harmonic_db(time, drain, *window, 3)
    held_swing, held_hd3 = harmonic_db(time, signals["held"], *window, 3)

    # Load drop of each side, whose trough sets the lowest cascode current
    drops = [window_values(time, signals["supply"] - signals[name], options.start, stop)
             for name in ("loadp", "loadn")]
    drop_mean = float(np.mean([np.mean(drop) for drop in drops]))
    drop_min = float(min(np.min(drop) for drop in drops))
    if not drop_mean > 0:
        raise MeasurementError(f"mean load drop {drop_mean:.3g} V is not positive")

    figures = {
        "input_hd3_db": input_hd3,
        "load_swing_mv": load_swing * 1e3,
        "load_hd2_db": load_hd2,
        "load_hd3_db": load_hd3,
        "drain_swing_mv": drain_swing * 1e3,
        "drain_hd3_db": drain_hd3,
        "held_hd3_db": held_hd3,
        "load_gain": load_swing / input_swing,
        "drop_mean_v": drop_mean,
        "drop_min_v": drop_min,
        "drop_trough_pct": 100 * drop_min / drop_mean,
    }
    command.report(figures)


def parser():
    arguments = command.parser(PROGRAM, "Track-mode harmonics of track.txt.")
    arguments.add_argument("--frequency", type=float, required=True, help="input tone in Hz")
    arguments.add_argument("--periods", type=int, required=True, help="whole periods in the window")
    arguments.add_argument("--start", type=float, required=True, help="window start in s")
    return arguments


def main(argv=None):
    options = parser().parse_args(argv)
    command.run(PROGRAM, lambda: measure(options))


if __name__ == "__main__":
    main()
