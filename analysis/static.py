# Static transfer of each stage

import math

import numpy as np
from numpy.polynomial import Chebyshev

from analysis import command
from analysis.waveform import MeasurementError, column, read_table

PROGRAM = "analysis.static"
SWEEP = "v-sweep"
MINIMUM_POINTS = 41
SINE_POINTS = 64
COVERAGE = 0.005
FIT_FLOOR_DB = -120.0
FIT_MARGIN_DB = 20.0

# Each stage's name, its input column and its output column
STAGES = [
    ("buffer", "vin", "load"),
    ("follower", "load", "held"),
    ("shifter", "held", "out"),
    ("held", "vin", "held"),
    ("path", "vin", "out"),
]


def monotonic(values, name):
    """Fail unless values rise or fall at every step, so that a stage output is a function of them."""
    steps = np.diff(values)
    if not ((steps > 0).all() or (steps < 0).all()):
        raise MeasurementError(f"{name} does not rise or fall monotonically over the sweep")


def fit(stage_in, stage_out, degree, name):
    """Chebyshev fit of stage_out against stage_in and its residual in dB of the half swing."""
    monotonic(stage_in, f"input of {name}")
    transfer = Chebyshev.fit(stage_in, stage_out, degree)
    residual = float(np.sqrt(np.mean((transfer(stage_in) - stage_out) ** 2)))
    swing = float(np.ptp(stage_out)) / 2
    if not swing > 0:
        raise MeasurementError(f"output of {name} does not move over the sweep")
    return transfer, 20 * math.log10(max(residual / swing, 1e-15))


def harmonics(transfer, low, high):
    """Fundamental and third harmonic amplitudes of transfer driven by a sine from low to high."""
    phase = 2 * math.pi * np.arange(SINE_POINTS) / SINE_POINTS
    centre, amplitude = (high + low) / 2, (high - low) / 2
    spectrum = np.abs(np.fft.rfft(transfer(centre + amplitude * np.sin(phase)))) * 2 / SINE_POINTS
    return float(spectrum[1]), float(spectrum[3])


def stage_figures(name, stage_in, stage_out, middle, degree):
    """Small-signal gain at middle and HD3 in dBc for a sine over the whole input range."""
    transfer, residual_db = fit(stage_in, stage_out, degree, name)
    fundamental, third = harmonics(transfer, float(stage_in.min()), float(stage_in.max()))
    if not fundamental > 0:
        raise MeasurementError(f"{name} has no fundamental at its output")
    hd3_db = 20 * math.log10(max(third / fundamental, 1e-15))

    # Check the fit resolves the harmonic it reports
    if residual_db > max(hd3_db - FIT_MARGIN_DB, FIT_FLOOR_DB):
        raise MeasurementError(
            f"{name}: fit residual {residual_db:.1f} dB is within {FIT_MARGIN_DB:.0f} dB of its "
            f"HD3 of {hd3_db:.1f} dBc, so the fit of degree {degree} cannot resolve it")
    gain = float(transfer.deriv()(middle))
    return gain, hd3_db, residual_db


def side_gains(held_side, out_side, middle, degree, name):
    """Incremental gain of one output follower at mid-swing, at its highest output, and over the swing."""
    transfer, _ = fit(held_side, out_side, degree, name)
    slope = transfer.deriv()
    mid = float(slope(middle))
    if not mid > 0:
        raise MeasurementError(f"{name} has a gain of {mid:.4g} at mid-swing, not a follower")
    top = float(slope(held_side[np.argmax(out_side)]))
    deviation = float(np.max(np.abs(slope(held_side) / mid - 1)))
    return mid, top, deviation


def measure(options):
    folder = command.run_folder(options)
    if not options.fullscale > 0:
        raise MeasurementError(f"--fullscale must be positive, not {options.fullscale}")
    if options.degree < 3:
        raise MeasurementError(f"--degree must be 3 or more to hold a cubic term, not {options.degree}")

    # Read the sweep
    path = folder / "static.txt"
    table = read_table(path, scale=SWEEP)
    names = ("vin", "load", "held", "out", "held_p", "held_n", "out_p", "out_n")
    signals = {name: column(table, name, path) for name in names}
    command.progress(PROGRAM, f"read {len(signals['vin'])} sweep points from {path}")

    # Keep the full-scale part of the sweep
    vin = signals["vin"]
    monotonic(vin, "vin")
    if vin[0] > vin[-1]:
        signals = {name: values[::-1] for name, values in signals.items()}
        vin = signals["vin"]
    half = options.fullscale / 2
    if vin[0] > -half * (1 - COVERAGE) or vin[-1] < half * (1 - COVERAGE):
        raise MeasurementError(
            f"input sweeps {vin[0]:.4g} to {vin[-1]:.4g} V, short of the full scale of "
            f"+-{half:.4g} V")
    inside = np.abs(vin) <= half * (1 + COVERAGE)
    signals = {name: values[inside] for name, values in signals.items()}
    count = int(inside.sum())
    if count < MINIMUM_POINTS:
        raise MeasurementError(f"{count} sweep points inside full scale, at least {MINIMUM_POINTS} needed")
    command.progress(PROGRAM, f"{count} points inside +-{half:.4g} V, fits of degree {options.degree}")

    # Fit each stage against the one before it
    figures = {}
    worst_residual = -math.inf
    for name, source, target in STAGES:
        middle = float(np.interp(0.0, signals["vin"], signals[source]))
        gain, hd3_db, residual_db = stage_figures(
            name, signals[source], signals[target], middle, options.degree)
        figures[f"{name}_gain"] = gain
        figures[f"{name}_hd3_db"] = hd3_db
        worst_residual = max(worst_residual, residual_db)
        command.progress(PROGRAM, f"{name}: {target} against {source}, fit residual {residual_db:.1f} dB")

    # Compare each output follower's gain over its swing
    sides = []
    for side in ("p", "n"):
        held_side, out_side = signals[f"held_{side}"], signals[f"out_{side}"]
        middle = float(np.interp(0.0, signals["vin"], held_side))
        sides.append(side_gains(held_side, out_side, middle, options.degree, f"output follower {side}"))
    figures["shifter_gain_mid"] = min(mid for mid, _, _ in sides)
    figures["shifter_gain_top"] = min(top for _, top, _ in sides)
    figures["shifter_flatness_pct"] = max(deviation for _, _, deviation in sides) * 100

    # Report the levels the sweep reached
    figures["held_min_v"] = float(min(signals["held_p"].min(), signals["held_n"].min()))
    figures["held_max_v"] = float(max(signals["held_p"].max(), signals["held_n"].max()))
    figures["out_max_v"] = float(max(signals["out_p"].max(), signals["out_n"].max()))
    figures["fit_residual_db"] = worst_residual
    command.report(figures)


def main(argv=None):
    arguments = command.parser(PROGRAM, "Gain and static HD3 of each stage from the DC sweep in static.txt.")
    arguments.add_argument("--fullscale", type=float, default=0.8, help="differential full scale in Vpp")
    arguments.add_argument("--degree", type=int, default=9, help="degree of the polynomial fits")
    options = arguments.parse_args(argv)
    command.run(PROGRAM, lambda: measure(options))


if __name__ == "__main__":
    main()
