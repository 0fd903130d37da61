# Single-frequency DFT tests

import math

import numpy as np
import pytest

from analysis import dft
from analysis.waveform import MeasurementError

FREQUENCY = 120e6


def uneven_time(stop=130e-9, smallest=0.02e-9, largest=0.2e-9, seed=3):
    steps = np.random.default_rng(seed).uniform(smallest, largest, int(stop / smallest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def test_amplitude_and_phase_on_uneven_steps():
    time = uneven_time()
    values = 0.25 + 0.4 * np.cos(2 * math.pi * FREQUENCY * time + 0.7) + 0.05 * np.cos(2 * math.pi * 2 * FREQUENCY * time)
    amplitude, phase = dft.tone(time, values, FREQUENCY, 20e-9, 12)
    assert amplitude == pytest.approx(0.4, rel=2e-3)
    assert phase == pytest.approx(0.7, abs=2e-3)


def test_sine_phase_sign():
    time = uneven_time()
    _, phase = dft.tone(time, np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY, 20e-9, 12)
    assert phase == pytest.approx(-math.pi / 2, abs=2e-3)


def test_ratio_of_two_tones():
    time = uneven_time()
    vin = 0.4 * np.sin(2 * math.pi * FREQUENCY * time)
    output = 0.4 / 316 * np.sin(2 * math.pi * FREQUENCY * time + 1.0)
    ratio = dft.tone(time, output, FREQUENCY, 20e-9, 12)[0] / dft.tone(time, vin, FREQUENCY, 20e-9, 12)[0]
    assert 20 * math.log10(ratio) == pytest.approx(20 * math.log10(1 / 316), abs=0.01)


def test_other_frequencies_are_rejected():
    time = uneven_time()
    values = np.sin(2 * math.pi * 1.5 * FREQUENCY * time) + np.sin(2 * math.pi * 3 * FREQUENCY * time)
    amplitude, _ = dft.tone(time, values, FREQUENCY, 20e-9, 12)
    assert amplitude < 1e-3


@pytest.mark.parametrize("start, periods, message", [
    (20e-9, 14, "outside"),
    (-1e-9, 2, "outside"),
    (20e-9, 0, "whole number"),
    (20e-9, 2.5, "whole number"),
])
def test_bad_windows_fail(start, periods, message):
    time = uneven_time()
    with pytest.raises(MeasurementError, match=message):
        dft.tone(time, np.sin(time), FREQUENCY, start, periods)


def test_sparse_data_fails():
    time = uneven_time(smallest=0.4e-9, largest=0.8e-9)
    with pytest.raises(MeasurementError, match="too few samples"):
        dft.tone(time, np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY, 20e-9, 12)


def test_coarse_resampling_is_refused():
    time = uneven_time()
    with pytest.raises(MeasurementError, match="at least 64"):
        dft.tone(time, np.sin(time), FREQUENCY, 20e-9, 12, points_per_period=32)
