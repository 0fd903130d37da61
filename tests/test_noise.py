# Noise integration tests

import math

import numpy as np
import pytest

from analysis import noise
from analysis.waveform import MeasurementError


def log_frequencies(low=1e4, high=1e10, per_decade=20):
    return np.logspace(math.log10(low), math.log10(high), int(round(per_decade * math.log10(high / low))) + 1)


def test_white_noise_over_a_band():
    frequency = log_frequencies()
    rms = noise.integrate_density(frequency, np.full_like(frequency, 10e-9), 1e4, 1e10)
    assert rms == pytest.approx(10e-9 * math.sqrt(1e10 - 1e4), rel=1e-9)


def test_band_edges_between_points():
    frequency = log_frequencies(per_decade=3)
    rms = noise.integrate_density(frequency, np.full_like(frequency, 4e-9), 2e5, 3e8)
    assert rms == pytest.approx(4e-9 * math.sqrt(3e8 - 2e5), rel=1e-9)


def test_single_pole_on_log_points():
    frequency = log_frequencies(per_decade=50)
    corner = 1.5e9
    density = 9e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    rms = noise.integrate_density(frequency, density, 1e4, 1e10)
    exact = 9e-9 * math.sqrt(corner * (math.atan(1e10 / corner) - math.atan(1e4 / corner)))
    assert rms == pytest.approx(exact, rel=2e-3)


def test_flicker_on_log_points():
    frequency = log_frequencies(per_decade=20)
    density = 1e-6 / np.sqrt(frequency)
    rms = noise.integrate_density(frequency, density, 1e4, 1e8)
    assert rms == pytest.approx(1e-6 * math.sqrt(math.log(1e4)), rel=2e-3)


@pytest.mark.parametrize("low, high, message", [
    (1e3, 1e6, "outside"),
    (1e4, 1e11, "outside"),
    (1e6, 1e6, "empty band"),
])
def test_band_outside_the_table_fails(low, high, message):
    frequency = log_frequencies()
    with pytest.raises(MeasurementError, match=message):
        noise.integrate_density(frequency, np.ones_like(frequency), low, high)


@pytest.mark.parametrize("edit, message", [
    (lambda f, d: (f, np.where(f > 1e6, np.nan, d)), "not finite"),
    (lambda f, d: (f[::-1], d), "increase"),
    (lambda f, d: (f, -d), "negative"),
    (lambda f, d: (f, d[:-1]), "equal tables"),
])
def test_garbled_tables_fail(edit, message):
    frequency = log_frequencies()
    with pytest.raises(MeasurementError, match=message):
        noise.integrate_density(*edit(frequency, np.full_like(frequency, 1e-9)), 1e4, 1e10)


def test_sampled_noise_of_two_capacitors():
    # 2kT/C for 1 pF at 300 K is 91.0 uV rms
    assert noise.differential_sampled_rms(1e-12, 300) == pytest.approx(91.02e-6, rel=1e-3)
    assert noise.ktc_rms(1e-12, 300) == pytest.approx(64.36e-6, rel=1e-3)
    assert noise.differential_sampled_rms(1e-12, noise.kelvin(27)) == pytest.approx(91.0e-6, rel=2e-3)
    with pytest.raises(MeasurementError):
        noise.ktc_rms(0, 300)


def test_combine_adds_powers():
    assert noise.combine(3e-6, 4e-6) == pytest.approx(5e-6)
