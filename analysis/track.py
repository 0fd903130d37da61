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


def tone(options):
    """Input tone in Hz: --frequency, or the tone that the run set through the deck parameter."""
    frequency = command.run_parameter(options.tone_parameter) if options.tone_parameter else None
    source = f"SIGNOFF_{options.tone_parameter.upper()}" if frequency is not None else "--frequency"
    frequency = options.frequency if frequency is None else frequency
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"{source} must be a positive tone in Hz, not {frequency}")
    return frequency


def check_window(options, frequency):
    """Whole periods of the window: --periods, or as many as fit in --length."""
    if not math.isfinite(options.start):
        raise MeasurementError(f"--start must be a time in s, not {options.start}")
    if options.length is not None:
        if not (math.isfinite(options.length) and options.length > 0):
            raise MeasurementError(f"--length must be a positive time in s, not {options.length}")
        periods = math.floor(options.length * frequency * (1 + 1e-9))
        if periods < 1:
            raise MeasurementError(
                f"--length of {options.length:.4g} s holds no whole period at {frequency:.6g} Hz")
        return periods
    if options.periods < 1:
        raise MeasurementError(f"--periods must be at least 1, not {options.periods}")
    return options.periods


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
    """Amplitude in V and phase of the fundamental, one harmonic in dB against it, and that
    harmonic's phase against order times the fundamental's, in degrees within +-180."""
    fundamental, phase = dft.tone(time, values, frequency, start, periods)
    if fundamental < SMALLEST_SWING:
        raise MeasurementError(
            f"fundamental of {fundamental * 1e3:.3g} mV is too small to judge its harmonics")
    harmonic, harmonic_phase = dft.tone(time, values, order * frequency, start, order * periods)
    if not harmonic > 0:
        raise MeasurementError(f"harmonic {order} is exactly zero, undecided")
    relative = math.degrees(math.remainder(harmonic_phase - order * phase, 2 * math.pi))
    return fundamental, phase, 20 * math.log10(harmonic / fundamental), relative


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
    names = ("vin", "loadp", "loadn", "drainp", "drainn", "held", "out", "supply")
    signals = {name: column(table, name, path) for name in names}
    command.progress(PROGRAM, f"read {len(time)} points from {path}")
    frequency = tone(options)
    periods = check_window(options, frequency)
    period = 1 / frequency
    stop = options.start + periods * period
    command.progress(PROGRAM, f"{periods} periods at {frequency:.6g} Hz from {options.start:.3g} s")

    # Check the window and its time steps
    if options.start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {options.start:.6g} to {stop:.6g} s is outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")
    check_steps(time, options.start, stop, period)

    # Harmonics of the input, the load nodes, the pair drains, the held nodes and the output
    window = (frequency, options.start, periods)
    load = signals["loadp"] - signals["loadn"]
    drain = signals["drainp"] - signals["drainn"]
    input_swing, input_phase, input_hd3, _ = harmonic_db(time, signals["vin"], *window, 3)
    load_swing, load_phase, load_hd3, load_hd3_phase = harmonic_db(time, load, *window, 3)
    _, _, load_hd2, _ = harmonic_db(time, load, *window, 2)
    drain_swing, _, drain_hd3, _ = harmonic_db(time, drain, *window, 3)
    _, _, held_hd3, held_hd3_phase = harmonic_db(time, signals["held"], *window, 3)
    _, _, output_hd3, output_hd3_phase = harmonic_db(time, signals["out"], *window, 3)

    # Load drop of each side, whose trough sets the lowest cascode current
    # The mean is weighted by time, because the simulator's steps crowd where the signal bends.
    drops = [drop_figures(time, signals["supply"] - signals[name], options.start, stop)
             for name in ("loadp", "loadn")]
    drop_mean = float(np.mean([mean for mean, _ in drops]))
    drop_min = min(lowest for _, lowest in drops)
    if not drop_mean > 0:
        raise MeasurementError(f"mean load drop {drop_mean:.3g} V is not positive")

    figures = {
        "tone_mhz": frequency / 1e6,
        "input_hd3_db": input_hd3,
        "load_swing_mv": load_swing * 1e3,
        "load_hd2_db": load_hd2,
        "load_hd3_db": load_hd3,
        "load_hd3_deg": load_hd3_phase,
        "drain_swing_mv": drain_swing * 1e3,
        "drain_hd3_db": drain_hd3,
        "held_hd3_db": held_hd3,
        "held_hd3_deg": held_hd3_phase,
        "output_hd3_db": output_hd3,
        "output_hd3_deg": output_hd3_phase,
        "load_gain": signed_gain(load_swing, load_phase, input_swing, input_phase),
        "drop_mean_v": drop_mean,
        "drop_min_v": drop_min,
        "drop_trough_pct": 100 * drop_min / drop_mean,
    }
    command.report(figures)


def parser():
    arguments = command.parser(PROGRAM, "Track-mode harmonics of track.txt.")
    arguments.add_argument("--frequency", type=float, required=True, help="input tone in Hz")
    arguments.add_argument("--tone-parameter", help="deck parameter of the tone; where a run sets it, its value replaces --frequency")
    window = arguments.add_mutually_exclusive_group(required=True)
    window.add_argument("--periods", type=int, help="whole periods in the window")
    window.add_argument("--length", type=float, help="window length in s, of which the whole periods of the tone are used")
    arguments.add_argument("--start", type=float, required=True, help="window start in s")
    return arguments


def main(argv=None):
    options = parser().parse_args(argv)
    command.run(PROGRAM, lambda: measure(options))


if __name__ == "__main__":
    main()
