# Held-sample extraction tests

import numpy as np
import pytest

import make_cases
from analysis import held
from analysis.waveform import MeasurementError

VDD = make_cases.VDD


def staircase():
    """Clock high from 0 to 1 ns and 2 to 3 ns, low from 1 to 2 ns and after 3 ns; output ramps in track."""
    time = np.array([0.0, 0.99, 1.01, 1.99, 2.01, 2.99, 3.01, 4.5])
    clock = np.array([VDD, VDD, 0, 0, VDD, VDD, 0, 0])
    output = np.array([0.0, 0.99, 1.0, 1.0, 2.01, 2.99, 3.0, 3.0])
    return time, clock, output


def test_samples_at_the_falling_edge_and_reads_before_the_rising_edge():
    time, clock, output = staircase()
    samples = held.extract(time, clock, {"out": output}, VDD, margin=0.1)
    np.testing.assert_allclose(samples.edges, [1.0, 3.0])
    np.testing.assert_allclose(samples.held_times, [1.9, 3.0 + 1.0 - 0.1])
    np.testing.assert_allclose(samples.at_edge["out"], [0.995, 2.995])
    np.testing.assert_allclose(samples.held["out"], [1.0, 3.0])
    assert samples.dropped == 0


def test_last_hold_past_the_data_is_dropped():
    time, clock, output = staircase()
    time[-1] = 3.5
    samples = held.extract(time, clock, {"out": output}, VDD, margin=0.1)
    np.testing.assert_allclose(samples.edges, [1.0])
    assert samples.dropped == 1


def test_known_gain_and_offset():
    columns = make_cases.sample_case(gain=0.97, offset=3e-3)
    signals = {name: columns[name] for name in ("vin", "outp", "outn")}
    samples = held.extract(columns["time"], columns["clk"], signals, VDD)
    assert len(samples) == 34
    np.testing.assert_allclose(np.diff(samples.edges), make_cases.PERIOD, rtol=1e-6)
    np.testing.assert_allclose(samples.edges[0], make_cases.PERIOD / 2, rtol=1e-6)
    output = samples.held["outp"] - samples.held["outn"]
    np.testing.assert_allclose(output, 0.97 * samples.at_edge["vin"] + 3e-3, atol=1e-7)


def test_constant_clock_fails():
    time = np.linspace(0, 1e-8, 50)
    with pytest.raises(MeasurementError, match="no falling clock edge"):
        held.extract(time, np.full(50, VDD), {"out": time}, VDD)


def test_clock_below_half_supply_fails():
    columns = make_cases.sample_case()
    with pytest.raises(MeasurementError, match="no falling clock edge"):
        held.extract(columns["time"], columns["clk"] * 0.4, {}, VDD)


def test_margin_longer_than_hold_fails():
    time, clock, output = staircase()
    with pytest.raises(MeasurementError, match="shorter than the margin"):
        held.extract(time, clock, {"out": output}, VDD, margin=1.5)


def test_single_edge_without_period_fails():
    time = np.array([0.0, 1.0, 1.1, 5.0])
    clock = np.array([VDD, VDD, 0, 0])
    with pytest.raises(MeasurementError, match="too few clock edges"):
        held.extract(time, clock, {"out": time}, VDD)
