# Model fit and run tests

import math
import os
import subprocess
import sys

import numpy as np
import pytest

import make_cases
from analysis.waveform import MeasurementError, crossings
from conftest import ROOT
from model import fit, run

VDD = 1.8
PERIOD = 4e-9
EDGE = 125e-12
BUFFER = {"a1": 1.09, "a3": -0.02, "a5": 0.014, "b0": 0.24, "b2": 0.011, "b4": -0.33, "c0": -0.031, "c2": -0.16}
PEDESTAL = (-3e-3, 0.02, -0.05)
HELD_GAIN = 0.97


# Odd polynomial

@pytest.mark.parametrize("terms", [(2e-3, 0.97, -0.08, 0.3), (-1e-3, 1.05, 0.12, -0.2)])
def test_odd_polynomial_recovers_known_terms(terms):
    offset, linear, cubic, fifth = terms
    x = np.linspace(-0.42, 0.42, 85)
    y = offset + linear * x + cubic * x ** 3 + fifth * x ** 5
    assert fit.odd_polynomial(x, y, "transfer") == pytest.approx(terms, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("x, y, message", [
    (np.linspace(-0.4, 0.4, 7), np.linspace(-0.4, 0.4, 7), "7 points"),
    (np.full(20, 0.1), np.linspace(-0.4, 0.4, 20), "does not move"),
    (np.linspace(-0.4, 0.4, 20), np.append(np.linspace(-0.4, 0.4, 19), np.nan), "not all finite"),
    (np.linspace(-0.4, 0.4, 20), np.linspace(-0.4, 0.4, 19), "unequal length"),
])
def test_odd_polynomial_bad_input_fails(x, y, message):
    with pytest.raises(MeasurementError, match=message):
        fit.odd_polynomial(x, y, "transfer")


# Buffer terms

def track_record(frequency, end=104e-9, step=5e-12, amplitude=0.4, phase=0.3):
    """Track record as model/track.sp writes it, with a load made of the buffer basis."""
    time = np.linspace(0, end, round(end / step) + 1)
    angle = 2 * math.pi * frequency * time + phase
    omega = 2 * math.pi * frequency * fit.NANOSECOND
    vin = amplitude * np.sin(angle)
    rate = amplitude * omega * np.cos(angle)
    curvature = -amplitude * omega ** 2 * np.sin(angle)
    load = fit.buffer_basis(vin, rate, curvature) @ np.array([BUFFER[name] for name in fit.BUFFER_TERMS])
    return time, vin, load, frequency, 40e-9, round(64e-9 * frequency)


@pytest.mark.parametrize("frequencies", [(31.25e6, 62.5e6), (62.5e6, 31.25e6)])
def test_buffer_terms_recover_known_terms(frequencies):
    terms, residual = fit.buffer_terms([track_record(frequency) for frequency in frequencies])
    assert list(terms) == list(fit.BUFFER_TERMS)
    for name, value in BUFFER.items():
        assert terms[name] == pytest.approx(value, rel=1e-3), name
    assert residual < 1e-5


def test_buffer_terms_fail_on_bad_records():
    good = track_record(31.25e6)
    short = track_record(62.5e6, end=90e-9)
    time, vin, load, *rest = track_record(62.5e6)
    load = load.copy()
    load[len(load) // 2] = np.inf
    with pytest.raises(MeasurementError, match="two input frequencies"):
        fit.buffer_terms([good])
    with pytest.raises(MeasurementError, match="does not cover 4 periods"):
        fit.buffer_terms([good, short])
    with pytest.raises(MeasurementError, match="not all finite"):
        fit.buffer_terms([good, (time, vin, load, *rest)])


def test_buffer_terms_fail_on_one_frequency_twice():
    # A single tone makes curvature a multiple of the input, so two records of it cannot separate the terms.
    with pytest.raises(MeasurementError, match="two input frequencies"):
        fit.buffer_terms([track_record(62.5e6), track_record(62.5e6, phase=1.1)])


# Track pole

def ac_response(gain, corner, rising=False):
    frequency = np.logspace(6, math.log10(20e9), 175)
    stage_in = 0.9 * np.exp(0.1j) * np.ones_like(frequency)
    shape = (1 + 1j * frequency / corner) if rising else 1 / (1 + 1j * frequency / corner)
    return frequency, stage_in, stage_in * gain * shape


@pytest.mark.parametrize("gain, corner", [(0.95, 1.8e9), (1.07, 0.9e9)])
def test_pole_recovers_known_response(gain, corner):
    frequency, stage_in, stage_out = ac_response(gain, corner)
    assert fit.pole(frequency, stage_in, stage_out, 500e6) == pytest.approx((gain, corner), rel=1e-9)


def test_pole_rejects_a_rising_response():
    frequency, stage_in, stage_out = ac_response(0.95, 1.8e9, rising=True)
    with pytest.raises(MeasurementError, match="not a low-pass pole"):
        fit.pole(frequency, stage_in, stage_out, 500e6)


def test_pole_rejects_swapped_stages():
    frequency, stage_in, stage_out = ac_response(0.95, 1.8e9)
    with pytest.raises(MeasurementError, match="not a low-pass pole"):
        fit.pole(frequency, stage_out, stage_in, 500e6)


def test_pole_needs_four_points():
    frequency, stage_in, stage_out = ac_response(0.95, 1.8e9)
    with pytest.raises(MeasurementError, match="3 points"):
        fit.pole(frequency, stage_in, stage_out, 1.15e6)


# Pedestal

def clock_at(time, first_fall=PERIOD / 2 + 1e-9):
    """Clock of model/pedestal.sp: high, then falling at first_fall and every period after."""
    position = np.mod(time - first_fall, PERIOD)
    clock = np.select(
        [position < EDGE, position < PERIOD / 2, position < PERIOD / 2 + EDGE],
        [VDD * (1 - position / EDGE), 0.0, VDD * (position - PERIOD / 2) / EDGE], VDD)
    return np.where(time < first_fall, VDD, clock)


def staircase(end=110e-9, first_step=14.4e-9, settling=0.2e-9):
    """Clocked staircase whose held value settles after each step and drops by the pedestal at each sampling edge.

    Steps of 0.1 V from -0.4 V every 12 ns end 0.56 ns before a sampling edge, so that edge sees
    a held value still 6 mV from its level.
    """
    time = np.linspace(0, end, round(end / 10e-12) + 1)
    clock = clock_at(time)
    starts = first_step + 12e-9 * np.arange(8)
    after = np.clip(time[:, None] - starts - 0.1e-9, 0, None)
    vin = -0.4 + 0.1 * np.clip((time[:, None] - starts) / 0.1e-9, 0, 1).sum(axis=1)
    track = HELD_GAIN * vin - HELD_GAIN * 0.1 * np.where(after > 0, np.exp(-after / settling), 0).sum(axis=1)

    # Hold each sampled value, shifted by its pedestal, until the clock rises
    held = track.copy()
    for edge in PERIOD / 2 + 1e-9 + EDGE / 2 + PERIOD * np.arange(round(end / PERIOD)):
        holding = (time > edge) & (time < edge + PERIOD / 2)
        level = np.interp(edge, time, track)
        held[holding] = level + PEDESTAL[0] + level * (PEDESTAL[1] + level ** 2 * PEDESTAL[2])
    return time, clock, vin, held


def test_sampling_edges_of_the_staircase_clock_at_half_supply():
    time = np.linspace(0, 20e-9, 2001)
    edges = crossings(time, clock_at(time), VDD / 2, "falling")
    assert edges == pytest.approx(3e-9 + EDGE / 2 + PERIOD * np.arange(5), abs=1e-15)
    assert crossings(time, VDD - clock_at(time), VDD / 2, "falling") == pytest.approx(5e-9 + EDGE / 2 + PERIOD * np.arange(4), abs=1e-15)


def test_pedestal_recovers_known_terms():
    levels, steps = fit.pedestal_points(*staircase(), VDD, PERIOD, 50e-12, 0.1e-9)

    # Keep two steady edges a level and drop the one right after each step
    assert len(levels) == 18
    assert levels == pytest.approx(HELD_GAIN * np.repeat(np.arange(-4, 5) / 10, 2), abs=1e-9)
    assert fit.pedestal(levels, steps) == pytest.approx(PEDESTAL, rel=1e-6)


def test_pedestal_needs_six_steady_edges():
    with pytest.raises(MeasurementError, match="4 sampling edges"):
        fit.pedestal_points(*staircase(end=30e-9), VDD, PERIOD, 50e-12, 0.1e-9)


def test_pedestal_needs_edges_that_fall():
    time, clock, vin, held = staircase()
    with pytest.raises(MeasurementError, match="no falling clock edge"):
        fit.pedestal_points(time, np.full_like(clock, VDD), vin, held, VDD, PERIOD, 50e-12, 0.1e-9)


@pytest.mark.parametrize("levels, steps, message", [
    ([0.1, 0.1, 0.3, 0.3, 0.3], [1e-3, 1e-3, 2e-3, 2e-3, 2e-3], "2 distinct levels"),
    ([-0.2, 0.0, 0.2], [1e-3, 1e-3, 1e-3], "3 distinct levels"),
    ([-0.2, 0.0, 0.2, 0.4], [1e-3, np.nan, 1e-3, 1e-3], "not all finite"),
])
def test_pedestal_bad_points_fail(levels, steps, message):
    with pytest.raises(MeasurementError, match=message):
        fit.pedestal(levels, steps)


def test_pedestal_record_with_a_gap_fails():
    time, clock, vin, held = staircase()
    held = held.copy()
    held[500] = np.nan
    with pytest.raises(MeasurementError, match="not all finite"):
        fit.pedestal_points(time, clock, vin, held, VDD, PERIOD, 50e-12, 0.1e-9)


# Value at a point

def test_value_at_in_either_order():
    x = np.linspace(-0.44, 0.44, 89)
    y = 1.1 + 0.2 * x
    assert fit.value_at(x, y, 0.0, "output") == pytest.approx(1.1, abs=1e-12)
    assert fit.value_at(x[::-1], y[::-1], 0.1, "output") == pytest.approx(1.12, abs=1e-12)
    with pytest.raises(MeasurementError, match="outside"):
        fit.value_at(x, y, 0.5, "output")


# Simulator tables

def write_complex(path, names, data, header=None):
    """AC table in the layout of wrdata, with each complex vector named over its two columns."""
    header = header or ["frequency"] + [name for name in names for _ in (0, 1)]
    lines = ["".join(f" {name:<17}" for name in header)]
    lines += ["".join(f" {value:16.10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def complex_data():
    frequency = np.logspace(6, 9, 13)
    response = 0.97 / (1 + 1j * frequency / 2e9)
    return np.column_stack([frequency, np.ones_like(frequency), np.zeros_like(frequency), response.real, response.imag])


def test_complex_table_reads_real_and_imaginary_parts(tmp_path):
    data = complex_data()
    frequency, vin, held = run.complex_table(write_complex(tmp_path / "response.txt", ["vin", "held"], data), ["vin", "held"])
    assert frequency == pytest.approx(data[:, 0], rel=1e-9)
    assert vin == pytest.approx(np.ones(13))
    assert held == pytest.approx(0.97 / (1 + 1j * data[:, 0] / 2e9), rel=1e-9)


def test_complex_table_bad_files_fail(tmp_path):
    names = ["vin", "held"]
    data = complex_data()
    with pytest.raises(MeasurementError, match="no such file"):
        run.complex_table(tmp_path / "response.txt", names)
    path = write_complex(tmp_path / "header.txt", names, data, header=["frequency", "vin", "held", "vin", "held"])
    with pytest.raises(MeasurementError, match="columns"):
        run.complex_table(path, names)
    path = write_complex(tmp_path / "nan.txt", names, np.where(np.arange(5) == 3, np.nan, data))
    with pytest.raises(MeasurementError, match="not all finite"):
        run.complex_table(path, names)
    path = write_complex(tmp_path / "garbled.txt", names, data)
    lines = path.read_text().splitlines()
    lines[6] = lines[6].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="garbled row"):
        run.complex_table(path, names)
    path = write_complex(tmp_path / "short.txt", names, data)
    lines = path.read_text().splitlines()
    lines[6] = lines[6].rsplit(None, 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="garbled row"):
        run.complex_table(path, names)


def test_table_reads_named_columns(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    make_cases.write_table(tmp_path / "pedestal.txt", {"time": time, "clk": np.full(11, VDD), "vin": time * 1e8})
    read_time, vin, clock = run.table(tmp_path / "pedestal.txt", ["vin", "clk"])
    assert read_time == pytest.approx(time)
    assert vin == pytest.approx(time * 1e8)
    assert clock == pytest.approx(np.full(11, VDD))


def test_table_bad_files_fail(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError, match="no such file"):
        run.table(tmp_path / "pedestal.txt", ["vin"])
    make_cases.write_table(tmp_path / "sweep.txt", {"v-sweep": time, "vin": time})
    with pytest.raises(MeasurementError, match="starting with 'time'"):
        run.table(tmp_path / "sweep.txt", ["vin"])
    make_cases.write_table(tmp_path / "other.txt", {"time": time, "vout": time})
    with pytest.raises(MeasurementError, match="no column 'vin'"):
        run.table(tmp_path / "other.txt", ["vin"])
    make_cases.write_table(tmp_path / "nan.txt", {"time": time, "vin": np.where(np.arange(11) == 4, np.nan, time)})
    with pytest.raises(MeasurementError, match="not finite"):
        run.table(tmp_path / "nan.txt", ["vin"])
    make_cases.write_table(tmp_path / "garbled.txt", {"time": time, "vin": time})
    lines = (tmp_path / "garbled.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="is not a number"):
        run.table(tmp_path / "garbled.txt", ["vin"])


# Model runs in Icarus

def neutral():
    """Parameters of a path with unit gains, no other terms, poles far above the tone and no noise."""
    parameters = {name: 0.0 for name, _, _ in run.PARAMETERS}
    parameters.update({"BUFFER_A1": 1.0, "FOLLOWER_F1": 1.0, "SHIFTER_O1": 1.0, "OUTPUT_COMMON": 1.0,
                       "TRACK_POLE_HZ": 1e12, "OUTPUT_POLE_HZ": 1e12})
    return parameters


def test_neutral_model_passes_the_tone(tmp_path):
    held = run.icarus(tmp_path, neutral(), 31 / 64 * 250e6, 0.4, VDD)
    figures = run.tone_figures(held, 31)
    assert figures["fundamental_v"] == pytest.approx(0.4, rel=1e-4)
    assert figures["sfdr_db"] > 100


def test_shifter_cubic_gives_its_hd3(tmp_path):
    amplitude, cubic = 0.4, -0.3
    parameters = neutral()
    parameters["SHIFTER_O3"] = cubic
    figures = run.tone_figures(run.icarus(tmp_path, parameters, 31 / 64 * 250e6, amplitude, VDD), 31)
    fundamental = amplitude + 3 * cubic * amplitude ** 3 / 4
    third = abs(cubic) * amplitude ** 3 / 4
    assert figures["hd3_db"] == pytest.approx(20 * math.log10(third / fundamental), abs=0.5)
    assert figures["fundamental_v"] == pytest.approx(fundamental, rel=1e-4)


def test_parameters_are_written_in_module_order(tmp_path):
    run.write_parameters(tmp_path / "fitted.svh", {**neutral(), "NOISE_RMS": 2e-4})
    lines = (tmp_path / "fitted.svh").read_text().splitlines()
    assert [line.split("(")[0].strip(" .") for line in lines[1:]] == [name for name, _, _ in run.PARAMETERS] + ["SEED"]
    assert "NOISE_RMS(2.000000000000e-04)" in lines[-2]
    run.write_parameters(tmp_path / "quiet.svh", {**neutral(), "NOISE_RMS": 2e-4}, noise=False)
    assert "NOISE_RMS(0.000000000000e+00)" in (tmp_path / "quiet.svh").read_text()


@pytest.mark.parametrize("name, value, message", [
    ("TRACK_POLE_HZ", math.nan, "TRACK_POLE_HZ is undecided"),
    ("SHIFTER_O3", math.inf, "SHIFTER_O3 is undecided"),
    ("PEDESTAL_P3", None, "PEDESTAL_P3 is missing"),
])
def test_undecided_parameter_fails(tmp_path, name, value, message):
    parameters = neutral()
    parameters[name] = value
    if value is None:
        del parameters[name]
    with pytest.raises(MeasurementError, match=message):
        run.icarus(tmp_path, parameters, 31 / 64 * 250e6, 0.4, VDD)
    assert not (tmp_path / "held.vvp").exists()


def test_compiler_failure_fails(tmp_path, monkeypatch):
    def garbled(path, parameters, noise=True):
        path.write_text("    .BUFFER_A1(,\n")

    monkeypatch.setattr(run, "write_parameters", garbled)
    with pytest.raises(MeasurementError, match="iverilog failed"):
        run.icarus(tmp_path, neutral(), 31 / 64 * 250e6, 0.4, VDD)


# Command bench

@pytest.mark.parametrize("present, missing", [({}, "SIGNOFF_HEADER"), ({"SIGNOFF_HEADER": "header.spice"}, "SIGNOFF_NETLIST")])
def test_bench_outside_signoff_fails(tmp_path, present, missing):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(present)
    result = subprocess.run([sys.executable, "-m", "model.bench", "--dir", str(tmp_path), "--vdd", "1.8"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{missing} is not set" in result.stderr


# Long-record spectrum
def test_spectrum_figures_give_the_snr_of_a_known_noise():
    from model import records
    count, bin, amplitude, sigma = 4096, 1983, 0.4, 0.4e-3
    phase = 2 * np.pi * bin * np.arange(count) / count
    noise = np.random.default_rng(3).normal(0, sigma, count)
    rows, figures = records.spectrum_figures(amplitude * np.sin(phase) + 0.004 * np.sin(3 * phase) + noise, bin)
    assert figures["snr_db"] == pytest.approx(10 * np.log10(amplitude ** 2 / 2 / sigma ** 2), abs=0.3)
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.2)
    assert rows[bin][2] == pytest.approx(0.0, abs=0.01)
    assert len(rows) == count // 2 + 1


def test_spectrum_figures_fail_on_a_garbled_record():
    from model import records
    count, bin = 64, 31
    samples = 0.4 * np.sin(2 * np.pi * bin * np.arange(count) / count)
    samples[7] = np.nan
    with pytest.raises(MeasurementError):
        records.spectrum_figures(samples, bin)
