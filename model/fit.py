# Model parameter fits

import math

import numpy as np

from analysis.held import extract
from analysis.waveform import MeasurementError

# Buffer terms, in the model's units: V, V/ns and V/ns^2
BUFFER_TERMS = ("a1", "a3", "a5", "b0", "b2", "b4", "c0", "c2")
WINDOW_POINTS = 2048
NANOSECOND = 1e-9


def finite(name, *arrays):
    """Fail unless every array is a non-empty run of finite numbers of one length."""
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1:
        raise MeasurementError(f"{name}: columns of unequal length {sorted(lengths)}")
    if not lengths.pop():
        raise MeasurementError(f"{name}: no data")
    for array in arrays:
        if not np.isfinite(array).all():
            raise MeasurementError(f"{name}: data not all finite")


def odd_polynomial(x, y, name):
    """Offset and odd coefficients (c0, c1, c3, c5) of y against x by least squares."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    finite(name, x, y)
    if len(x) < 8:
        raise MeasurementError(f"{name}: {len(x)} points, at least 8 needed for a fifth-order fit")
    if not np.ptp(x) > 0:
        raise MeasurementError(f"{name}: the input does not move")
    basis = np.column_stack([np.ones_like(x), x, x ** 3, x ** 5])
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return tuple(float(value) for value in coefficients)


def window(time, columns, frequency, start, periods, name):
    """Columns resampled on a uniform grid of whole input periods from start."""
    time = np.asarray(time, float)
    finite(name, time, *columns)
    length = periods / frequency
    if time[0] > start or time[-1] < start + length:
        raise MeasurementError(
            f"{name}: data from {time[0]:.4g} to {time[-1]:.4g} s does not cover "
            f"{periods} periods from {start:.4g} s")
    if (np.diff(time) <= 0).any():
        raise MeasurementError(f"{name}: time does not rise at every point")
    grid = start + np.arange(WINDOW_POINTS) * length / WINDOW_POINTS
    return [np.interp(grid, time, column) for column in columns], length


def derivatives(values, length):
    """First and second derivatives in V/ns and V/ns^2 of one periodic window, by FFT."""
    spectrum = np.fft.rfft(values)
    omega = 2 * math.pi * np.fft.rfftfreq(len(values), length / len(values)) * NANOSECOND
    rate = np.fft.irfft(1j * omega * spectrum, len(values))
    curvature = np.fft.irfft(-(omega ** 2) * spectrum, len(values))
    return rate, curvature


def buffer_basis(x, rate, curvature):
    return np.column_stack([x, x ** 3, x ** 5, rate, x ** 2 * rate, x ** 4 * rate, curvature, x ** 2 * curvature])


def buffer_terms(records):
    """Buffer terms fitted jointly to track-mode records.

    Each record is (time, vin, load, frequency, start, periods). The load is fitted as an odd
    polynomial of the input plus rate and curvature terms whose weights grow with the level.
    Returns the terms by name and the rms residual in V.
    """
    # Count frequencies, because at one tone the curvature is a multiple of the input
    frequencies = {record[3] for record in records}
    if len(frequencies) < 2:
        raise MeasurementError(f"{len(records)} track records at {len(frequencies)} frequency, two input frequencies needed")
    rows, loads = [], []
    for time, vin, load, frequency, start, periods in records:
        (x, y), length = window(time, (vin, load), frequency, start, periods, f"track record at {frequency:.4g} Hz")
        rate, curvature = derivatives(x, length)
        rows.append(buffer_basis(x, rate, curvature))
        loads.append(y)
    basis, target = np.vstack(rows), np.concatenate(loads)
    coefficients, *_ = np.linalg.lstsq(basis, target, rcond=None)
    residual = float(np.sqrt(np.mean((basis @ coefficients - target) ** 2)))
    return dict(zip(BUFFER_TERMS, (float(value) for value in coefficients))), residual


def pole(frequency, stage_in, stage_out, highest):
    """Gain and pole frequency of a one-pole fit of stage_out / stage_in up to highest Hz.

    The inverse response 1/H = (1 + j f/fp) / G is linear in f, so G and fp come from a
    straight-line fit of its real and imaginary parts.
    """
    frequency = np.asarray(frequency, float)
    finite("AC response", frequency, np.abs(stage_in), np.abs(stage_out))
    chosen = frequency <= highest
    if chosen.sum() < 4:
        raise MeasurementError(f"AC response: {chosen.sum()} points up to {highest:.4g} Hz, at least 4 needed")
    if (np.abs(stage_out[chosen]) == 0).any():
        raise MeasurementError("AC response: the stage output is zero")
    inverse = stage_in[chosen] / stage_out[chosen]
    real = float(np.mean(inverse.real))
    slope = float(np.sum(frequency[chosen] * inverse.imag) / np.sum(frequency[chosen] ** 2))
    if not (real > 0 and slope > 0):
        raise MeasurementError(f"AC response is not a low-pass pole (1/G {real:.4g}, slope {slope:.4g})")
    return 1 / real, real / slope


def pedestal_points(time, clock, vin, held, vdd, period, before, margin):
    """Held value in track and its pedestal for each sampling edge at a steady input.

    The track value is read `before` ahead of the clock edge and the held value `margin` ahead
    of the next track edge. An edge counts only when the input moved by under 1 mV over the
    period before it, so that the follower had settled.
    """
    time = np.asarray(time, float)
    finite("pedestal record", time, clock, vin, held)
    samples = extract(time, np.asarray(clock, float), {"vin": np.asarray(vin, float), "held": np.asarray(held, float)}, vdd, margin)
    earlier = samples.edges - period
    steady = (earlier > time[0]) & (np.abs(samples.at_edge["vin"] - np.interp(earlier, time, vin)) < 1e-3)
    if steady.sum() < 6:
        raise MeasurementError(f"pedestal record: {steady.sum()} sampling edges at a steady input, at least 6 needed")
    tracked = np.interp(samples.edges[steady] - before, time, held)
    return tracked, samples.held["held"][steady] - tracked


def pedestal(levels, steps):
    """Offset, linear and cubic terms of the pedestal against the held value."""
    levels, steps = np.asarray(levels, float), np.asarray(steps, float)
    finite("pedestal", levels, steps)

    # Count levels over 1 mV apart, as edges on one stair differ by microvolts
    distinct = 1 + int(np.sum(np.diff(np.sort(levels)) > 1e-3))
    if distinct < 4:
        raise MeasurementError(f"pedestal: {distinct} distinct levels in {len(levels)} points, at least 4 needed")
    basis = np.column_stack([np.ones_like(levels), levels, levels ** 3])
    coefficients, *_ = np.linalg.lstsq(basis, steps, rcond=None)
    return tuple(float(value) for value in coefficients)


def value_at(x, y, point, name):
    """y at point by linear interpolation, failing outside the data."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    finite(name, x, y)
    order = np.argsort(x)
    if not x[order[0]] <= point <= x[order[-1]]:
        raise MeasurementError(f"{name}: {point} is outside {x.min():.4g} to {x.max():.4g}")
    return float(np.interp(point, x[order], y[order]))
