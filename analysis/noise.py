# Noise integration and kT/C

import math

import numpy as np

from analysis.waveform import MeasurementError

BOLTZMANN = 1.380649e-23


def integrate_density(frequency, density, low, high):
    """RMS voltage of a V/sqrt(Hz) density table from low to high.

    The power density is integrated by trapezoids over the table's own frequencies, so
    log-spaced points carry their real widths. The ends are placed by linear interpolation
    of the power density.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise MeasurementError("frequency and density must be equal tables of at least two points")
    if not (np.isfinite(frequency).all() and np.isfinite(density).all()):
        raise MeasurementError("noise table holds values that are not finite")
    if (np.diff(frequency) <= 0).any():
        raise MeasurementError("noise table frequencies must increase")
    if (density < 0).any():
        raise MeasurementError("noise density is negative")
    if not low < high:
        raise MeasurementError(f"empty band {low:.6g} to {high:.6g} Hz")
    if low < frequency[0] or high > frequency[-1]:
        raise MeasurementError(
            f"band {low:.6g} to {high:.6g} Hz is outside the table "
            f"({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")

    # Cut the table to the band
    power = density ** 2
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    levels = np.concatenate(([np.interp(low, frequency, power)], power[inside],
                             [np.interp(high, frequency, power)]))

    # Integrate by trapezoids
    area = np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(points))
    return math.sqrt(area)


def kelvin(celsius):
    return celsius + 273.15


def ktc_rms(capacitance, temperature):
    """RMS kT/C noise of one capacitor, temperature in kelvin."""
    if not (capacitance > 0 and temperature > 0):
        raise MeasurementError(f"kT/C needs a positive capacitance and temperature "
                               f"({capacitance}, {temperature})")
    return math.sqrt(BOLTZMANN * temperature / capacitance)


def differential_sampled_rms(capacitance, temperature):
    """Differential sampled noise of two hold capacitors, sqrt(2kT/C), temperature in kelvin."""
    return math.sqrt(2) * ktc_rms(capacitance, temperature)


def combine(*values):
    """Root-sum-square of uncorrelated RMS values."""
    return math.sqrt(sum(value ** 2 for value in values))
