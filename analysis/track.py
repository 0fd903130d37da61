# Track-mode distortion

import math

import numpy as np

from analysis import command, dft
from analysis.waveform import MeasurementError, column, interpolate, mean_over, read_table

PROGRAM = "analysis.track"
SMALLEST_SWING = 1e-3

# Linear interpolation between points errs by up to (pi step / period)^2 / 2 of the fundamental,
# and on steps that follow the signal that error lands on its harmonics. Steps of at most 1/700
# of a period keep it 100 dB under the fundamental.
COARSEST_STEP = 1 / 700

# The sign of the gain is decided only when the load is within this many degrees of in phase
# or of inverted against the input.
SIGN_MARGIN_DEG = 45


def check_window(options):
    if not (math.isfinite(options.frequency) and options.frequency > 0):
        raise MeasurementError(f"--frequency must be a positive tone in Hz, not {options.frequency}")
    if options.periods < 1:
        raise MeasurementError(f"--periods must be at least 1, not {options.periods}")
    if not math.isfinite(options.start):
        raise MeasurementError(f"--start must be a time in s, not {options.start}")


def check_steps(time, start, stop, period):
    """Fail where the window's widest time step is too coarse for harmonics."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    widest = float(np.max(np.diff(points)))
    if widest > COARSEST_STEP * period:
        raise MeasurementError(
            f"too few samples: a time step of {widest:.3g} s inside the window is coarser than "
            f"1/{1 / COARSEST_STEP:.0f} of the {period:.3g} s period, too coarse for harmonics")


def harmonic_db(time, values, frequency, start, periods, order):
    """Amplitude in V and phase of the fundamental, and one harmonic in dB against it."""
    fundamental, phase = dft.tone(time, values, frequency, start, periods)
    if fundamental < SMALLEST_SWING:
        raise MeasurementError(
            f"fundamental of {fundamental * 1e3:.3g} mV is too small to judge its harmonics")
    harmonic, _ = dft.tone(time, values, order * frequency, start, order * periods)
    if not harmonic > 0:
        raise MeasurementError(f"harmonic {order} is exactly zero, undecided")
    return fundamental, phase, 20 * math.log10(harmonic / fundamental)


def signed_gain(swing, phase, input_swing, input_phase):
    """Gain of one tone against the input, negative where it is inverted."""
    lag = math.degrees(math.remainder(input_phase - phase, 2 * math.pi))
    if SIGN_MARGIN_DEG < abs(lag) < 180 - SIGN_MARGIN_DEG:
        raise MeasurementError(
            f"load lags the input by {lag:.3g} degrees, so the sign of its gain is undecided")
    gain = swing / input_swing
    return gain if abs(lag) <= SIGN_MARGIN_DEG else -gain


def drop_figures(time, drop, start, stop):
    """Time-weighted mean and lowest value of one side's load drop over the window."""
    inside = (time > start) & (time < stop)
    ends = interpolate(time, drop, [start, stop])
    lowest = float(min(np.min(ends), np.min(drop[inside], initial=np.inf)))
    return mean_over(time, drop, start, stop), lowest


def measure(options):
    folder = command.run_folder(options)
    path = folder / "track.txt"
    table = read_table(path)
    time = table["time"]
    names = ("vin", "loadp", "loadn", "drainp", "drainn", "held", "supply")
    signals = {name: column(table, name, path) for name in names}
    command.progress(PROGRAM, f"read {len(time)} points from {path}")
    check_window(options)
    period = 1 / options.frequency
    stop = options.start + options.periods * period
    command.progress(PROGRAM, f"{options.periods} periods at {options.frequency:.6g} Hz from {options.start:.3g} s")

    # Check the window and its time steps
    if options.start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {options.start:.6g} to {stop:.6g} s is outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")
    check_steps(time, options.start, stop, period)

    # Harmonics of the input, the load nodes, the pair drains and the held nodes
    window = (options.frequency, options.start, options.periods)
    load = signals["loadp"] - signals["loadn"]
    drain = signals["drainp"] - signals["drainn"]
    input_swing, input_phase, input_hd3 = harmonic_db(time, signals["vin"], *window, 3)
    load_swing, load_phase, load_hd3 = harmonic_db(time, load, *window, 3)
    _, _, load_hd2 = harmonic_db(time, load, *window, 2)
    drain_swing, _, drain_hd3 = harmonic_db(time, drain, *window, 3)
    _, _, held_hd3 = harmonic_db(time, signals["held"], *window, 3)

    # Load drop of each side, whose trough sets the lowest cascode current
    # The mean is weighted by time, because the simulator's steps crowd where the signal bends.
    drops = [drop_figures(time, signals["supply"] - signals[name], options.start, stop)
             for name in ("loadp", "loadn")]
    drop_mean = float(np.mean([mean for mean, _ in drops]))
    drop_min = min(lowest for _, lowest in drops)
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
        "load_gain": signed_gain(load_swing, load_phase, input_swing, input_phase),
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
