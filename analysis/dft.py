# Single-frequency DFT

import math

import numpy as np

from analysis.waveform import MeasurementError


def tone(time, values, frequency, start, periods, points_per_period=64, coarsest_step=1 / 16):
    """Amplitude and phase of values at one frequency over whole periods from start.

    The waveform is resampled by linear interpolation onto a uniform grid. The phase is that of
    amplitude * cos(2 pi frequency t + phase) with t from zero. The data must hold a point at
    least every coarsest_step of a period inside the window, because linear interpolation of
    sparser data loses amplitude.
    """
    if not frequency > 0:
        raise MeasurementError(f"frequency must be positive, not {frequency}")
    if periods < 1 or int(periods) != periods:
        raise MeasurementError(f"periods must be a whole number of at least 1, not {periods}")
    if points_per_period < 64:
        raise MeasurementError(f"{points_per_period} points per period, at least 64 needed")
    period = 1 / frequency
    stop = start + periods * period
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s is outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")

    # Check the data resolves the tone
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), len(time) - 1)
    widest = float(np.max(np.diff(time[first:last + 1])))
    if widest > coarsest_step * period:
        raise MeasurementError(
            f"too few samples: a time step of {widest:.3g} s inside the window is coarser than "
            f"{coarsest_step:.3g} of the {period:.3g} s period")

    # Resample and correlate
    count = int(periods) * points_per_period
    grid = start + np.arange(count) * (period / points_per_period)
    resampled = np.interp(grid, time, values)
    product = np.sum(resampled * np.exp(-2j * math.pi * frequency * grid)) * 2 / count
    return float(abs(product)), float(np.angle(product))
