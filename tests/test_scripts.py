# Post-script tests

import filecmp
import math

import numpy as np
import pytest

import make_cases
from conftest import CASES, parse_figures, with_nan, without

SAMPLE = ("sample", "--vdd", 1.8)
SFDR = ("sfdr", "--vdd", 1.8, "--rate", 250e6, "--samples", 64, "--cycles", 31, "--start", 20e-9)
FEEDTHROUGH = ("feedthrough", "--frequency", 120e6, "--periods", 12, "--start", 20e-9)
ACQUISITION = ("acquisition", "--vdd", 1.8, "--after", 1.6e-9, "--step", 0.8)


def expected_sample_error(gain, offset, skip=2, count=34):
    """Worst held error of make_cases.sample_case, from its input at the falling edges."""
    edges = make_cases.PERIOD / 2 + make_cases.PERIOD * np.arange(skip, count)
    vin = make_cases.AMPLITUDE * np.sin(2 * math.pi * 3 / 32 * 250e6 * edges + 0.2)
    return float(np.max(np.abs((gain - 1) * vin + offset))) / 0.8 * 100


# Committed cases

def test_cases_match_their_generator(tmp_path):
    make_cases.main(tmp_path)
    for name in make_cases.CASES:
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), f"{name} differs from make_cases.py"


def test_sample_case_by_subprocess(post):
    result = post("sample", "--dir", CASES, "--vdd", 1.8)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["error_pct", "gain", "offset_mv", "samples", "pedestal_mv", "held_hd3_db",
                             "droop_mv"]
    assert figures["held_hd3_db"] < -100
    assert figures["droop_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gain"] == pytest.approx(0.97, abs=1e-4)
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["samples"] == 32
    assert figures["pedestal_mv"] == pytest.approx(-5.0, abs=0.01)
    assert figures["error_pct"] == pytest.approx(expected_sample_error(0.97, 3e-3), rel=1e-3)
    assert "falling edges" in result.stderr


def test_sfdr_case_by_subprocess(post):
    result = post(*SFDR[:1], "--dir", CASES, *SFDR[1:])
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["tone_mhz", "sfdr_db", "thd_db", "hd2_db", "hd3_db", "fund_dbv"]
    assert figures["tone_mhz"] == pytest.approx(121.09375, abs=1e-3)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["hd2_db"] == pytest.approx(-60.0, abs=0.1)
    assert figures["hd3_db"] == pytest.approx(-70.0, abs=0.1)
    assert figures["thd_db"] == pytest.approx(10 * math.log10(1e-6 + 1e-7), abs=0.05)
    assert figures["fund_dbv"] == pytest.approx(20 * math.log10(0.4), abs=0.01)


def test_feedthrough_case_by_subprocess(post):
    result = post(*FEEDTHROUGH[:1], "--dir", CASES, *FEEDTHROUGH[1:])
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["feedthrough_db", "in_mv"]
    assert figures["feedthrough_db"] == pytest.approx(-50.0, abs=0.05)
    assert figures["in_mv"] == pytest.approx(400, rel=0.01)


def test_acquisition_case_by_subprocess(post):
    result = post(*ACQUISITION[:1], "--dir", CASES, *ACQUISITION[1:])
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["error_pct", "error_rise_pct", "error_fall_pct", "step_v"]
    assert figures["error_rise_pct"] == pytest.approx(100 * math.exp(-1.6 / 0.25), rel=0.01)
    assert figures["error_fall_pct"] == pytest.approx(100 * math.exp(-1.6 / 0.2), rel=0.01)
    assert figures["error_pct"] == figures["error_rise_pct"]
    assert figures["step_v"] == pytest.approx(0.8, rel=1e-3)


def test_environment_names_the_run_folder(post):
    result = post("sample", environment={"SIGNOFF_DIR": str(CASES), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["samples"] == 32


@pytest.mark.parametrize("module, arguments", [
    ("sample", ("--vdd", 1.8)),
    ("sample", ("--dir", CASES)),
    ("sfdr", SFDR[1:]),
    ("feedthrough", FEEDTHROUGH[1:]),
    ("acquisition", ACQUISITION[1:]),
])
def test_missing_folder_or_supply_fails_by_subprocess(post, module, arguments):
    result = post(module, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "give --dir" in result.stderr or "give --vdd" in result.stderr


def test_missing_file_fails_by_subprocess(post, tmp_path):
    for command in (SAMPLE, SFDR, FEEDTHROUGH, ACQUISITION):
        result = post(command[0], "--dir", tmp_path, *command[1:])
        assert result.returncode != 0
        assert result.stdout == ""
        assert "no such file" in result.stderr


def test_garbled_supply_fails_by_subprocess(post):
    result = post("sample", environment={"SIGNOFF_DIR": str(CASES), "SIGNOFF_VDD": "1.8V"})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_VDD" in result.stderr


# Sample

@pytest.mark.parametrize("gain, offset", [(0.97, 3e-3), (1.02, -4e-3)])
def test_sample_gain_offset_and_error(measure, case_folder, gain, offset):
    folder = case_folder("sample.txt", gain=gain, offset=offset)
    status, figures, _ = measure(SAMPLE[0], "--dir", folder, *SAMPLE[1:])
    assert status == 0
    assert figures["gain"] == pytest.approx(gain, abs=1e-4)
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=0.01)
    assert figures["error_pct"] == pytest.approx(expected_sample_error(gain, offset), rel=1e-3)


def test_sample_pedestal_sign(measure, case_folder):
    folder = case_folder("sample.txt", pedestal=7e-3)
    status, figures, _ = measure(SAMPLE[0], "--dir", folder, *SAMPLE[1:])
    assert status == 0
    assert figures["pedestal_mv"] == pytest.approx(7.0, abs=0.01)


@pytest.mark.parametrize("droop", [2e6, -3e6])
def test_sample_droop_over_the_end_of_hold(measure, case_folder, droop):
    folder = case_folder("sample.txt", droop=droop)
    status, figures, _ = measure(SAMPLE[0], "--dir", folder, *SAMPLE[1:])
    assert status == 0
    assert figures["droop_mv"] == pytest.approx(abs(droop) * 0.6e-9 * 1e3, rel=1e-3)
    status, figures, _ = measure(SAMPLE[0], "--dir", folder, *SAMPLE[1:], "--window", 1.2e-9)
    assert status == 0
    assert figures["droop_mv"] == pytest.approx(abs(droop) * 1.2e-9 * 1e3, rel=1e-3)


@pytest.mark.parametrize("window", [0, 2.5e-9])
def test_sample_droop_window_must_fit_the_hold(measure, case_folder, window):
    folder = case_folder("sample.txt")
    status, _, error = measure(SAMPLE[0], "--dir", folder, *SAMPLE[1:], "--window", window)
    assert status == 1
    assert "window" in error


def test_sample_skip_and_fullscale(measure, case_folder):
    folder = case_folder("sample.txt", edges=37)
    status, figures, _ = measure(SAMPLE[0], "--dir", folder, *SAMPLE[1:], "--skip", 5, "--fullscale", 1.6)
    assert status == 0
    assert figures["samples"] == 32
    assert figures["error_pct"] == pytest.approx(
        expected_sample_error(0.97, 3e-3, skip=5, count=37) / 2, rel=1e-3)


def test_inverted_clock_gives_a_wrong_answer(measure, case_folder):
    # Sampling on the rising edge reads the output during track, so the error must grow
    def invert(columns):
        columns["clk"] = make_cases.VDD - columns["clk"]

    folder = case_folder("sample.txt", edit=invert)
    status, figures, _ = measure(SAMPLE[0], "--dir", folder, *SAMPLE[1:], "--skip", 1)
    assert status == 0
    assert figures["error_pct"] > 5


def test_sample_refuses_too_few_samples(measure, case_folder):
    # One input cycle in eight samples keeps the short record coherent
    folder = case_folder("sample.txt", edges=11, frequency=250e6 / 8)
    record = ("--points", 8, "--cycles", 1)
    status, _, error = measure(SAMPLE[0], "--dir", folder, *SAMPLE[1:], *record, "--skip", 2)
    assert status == 0
    status, _, error = measure(SAMPLE[0], "--dir", folder, *SAMPLE[1:], *record, "--skip", 4)
    assert status == 1
    assert "at least 8" in error


def test_sample_refuses_a_still_input(measure, case_folder):
    def still(columns):
        columns["vin"] = np.full_like(columns["vin"], 0.01)

    folder = case_folder("sample.txt", edit=still)
    status, _, error = measure(SAMPLE[0], "--dir", folder, *SAMPLE[1:])
    assert status == 1
    assert "too little for a gain fit" in error


def flat_clock(columns):
    columns["clk"] = np.full_like(columns["clk"], make_cases.VDD)


@pytest.mark.parametrize("edit, message", [
    (without("outn"), "no column 'outn'"),
    (without("vin"), "no column 'vin'"),
    (without("clk"), "no column 'clk'"),
    (with_nan("outp"), "not finite"),
    (flat_clock, "no falling clock edge"),
])
def test_sample_garbled_inputs_fail(measure, case_folder, edit, message):
    folder = case_folder("sample.txt", edit=edit)
    status, _, error = measure(SAMPLE[0], "--dir", folder, *SAMPLE[1:])
    assert status == 1
    assert message in error


def test_truncated_file_fails(measure, tmp_path):
    text = (CASES / "sample.txt").read_text()
    (tmp_path / "sample.txt").write_text(text[: len(text) // 2 + 7])
    status, _, error = measure(SAMPLE[0], "--dir", tmp_path, *SAMPLE[1:])
    assert status == 1
    assert "truncated" in error


def test_empty_file_fails(measure, tmp_path):
    (tmp_path / "sample.txt").write_text("")
    status, _, error = measure(SAMPLE[0], "--dir", tmp_path, *SAMPLE[1:])
    assert status == 1
    assert "empty" in error


# SFDR

@pytest.mark.parametrize("hd2, hd3, sfdr", [(-60, -70, 60), (-72, -65, 65)])
def test_sfdr_known_harmonics(measure, case_folder, hd2, hd3, sfdr):
    folder = case_folder("sfdr.txt", hd2_db=hd2, hd3_db=hd3)
    status, figures, _ = measure(SFDR[0], "--dir", folder, *SFDR[1:])
    assert status == 0
    assert figures["sfdr_db"] == pytest.approx(sfdr, abs=0.1)
    assert figures["hd2_db"] == pytest.approx(hd2, abs=0.1)
    assert figures["hd3_db"] == pytest.approx(hd3, abs=0.1)
    assert figures["thd_db"] == pytest.approx(10 * math.log10(10 ** (hd2 / 10) + 10 ** (hd3 / 10)), abs=0.05)


def test_sfdr_too_few_samples_fails(measure, case_folder):
    folder = case_folder("sfdr.txt", samples=60)
    status, _, error = measure(SFDR[0], "--dir", folder, *SFDR[1:])
    assert status == 1
    assert "64 needed" in error


def test_sfdr_wrong_rate_fails(measure):
    arguments = list(SFDR[1:])
    arguments[arguments.index("--rate") + 1] = 240e6
    status, _, error = measure(SFDR[0], "--dir", CASES, *arguments)
    assert status == 1
    assert "spaced" in error


def test_sfdr_uneven_edges_fail(measure, case_folder):
    # Delay one clock edge by 0.2 ns inside the record
    def shift(columns):
        time = columns["time"]
        edge = make_cases.PERIOD / 2 + make_cases.PERIOD * 40
        near = np.abs(time - edge) < 0.5e-9
        columns["clk"][near] = np.interp(time[near] - 0.2e-9, time, columns["clk"])

    folder = case_folder("sfdr.txt", edit=shift)
    status, _, error = measure(SFDR[0], "--dir", folder, *SFDR[1:])
    assert status == 1
    assert "spaced" in error


def test_sfdr_non_coherent_tone_fails(measure, case_folder):
    folder = case_folder("sfdr.txt", cycles=31.6)
    status, _, error = measure(SFDR[0], "--dir", folder, *SFDR[1:])
    assert status == 1
    assert "not coherent" in error


# Tone set by the run

LOW_TONE = 5 / 64 * 250e6


def test_sfdr_tone_set_by_the_run(measure, case_folder, monkeypatch):
    folder = case_folder("sfdr.txt", cycles=5, hd2_db=-75, hd3_db=-55)
    monkeypatch.setenv("SIGNOFF_FIN", str(LOW_TONE))
    status, figures, error = measure(SFDR[0], "--dir", folder, *SFDR[1:], "--tone-parameter", "fin")
    assert status == 0, error
    assert figures["tone_mhz"] == pytest.approx(19.53125, abs=1e-3)
    assert figures["sfdr_db"] == pytest.approx(55, abs=0.1)
    assert figures["hd3_db"] == pytest.approx(-55, abs=0.1)
    assert "bin 5 of 64" in error


def test_sfdr_tone_of_the_deck_without_the_run(measure, case_folder):
    # The record holds 5 cycles, and without SIGNOFF_FIN the figure looks for 31
    folder = case_folder("sfdr.txt", cycles=5)
    status, _, error = measure(SFDR[0], "--dir", folder, *SFDR[1:], "--tone-parameter", "fin")
    assert status == 1
    assert "not in the fundamental bin 31" in error


def test_sfdr_parameter_ignored_unless_named(measure, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FIN", str(LOW_TONE))
    status, figures, error = measure(SFDR[0], "--dir", CASES, *SFDR[1:])
    assert status == 0, error
    assert figures["tone_mhz"] == pytest.approx(121.09375, abs=1e-3)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("text, message", [
    ("19.6e6", "not coherent"),
    ("fast", "not a number"),
    ("nan", "not finite"),
])
def test_sfdr_garbled_tone_of_the_run_fails(measure, monkeypatch, text, message):
    monkeypatch.setenv("SIGNOFF_FIN", text)
    status, _, error = measure(SFDR[0], "--dir", CASES, *SFDR[1:], "--tone-parameter", "fin")
    assert status == 1
    assert message in error


@pytest.mark.parametrize("edit, message", [
    (without("outp"), "no column 'outp'"),
    (with_nan("clk"), "not finite"),
    (flat_clock, "no falling clock edge"),
])
def test_sfdr_garbled_inputs_fail(measure, case_folder, edit, message):
    folder = case_folder("sfdr.txt", edit=edit)
    status, _, error = measure(SFDR[0], "--dir", folder, *SFDR[1:])
    assert status == 1
    assert message in error


# Feedthrough

@pytest.mark.parametrize("ratio", [1 / 316, 1 / 100])
def test_feedthrough_known_ratio(measure, case_folder, ratio):
    folder = case_folder("feedthrough.txt", ratio=ratio)
    status, figures, _ = measure(FEEDTHROUGH[0], "--dir", folder, *FEEDTHROUGH[1:])
    assert status == 0
    assert figures["feedthrough_db"] == pytest.approx(20 * math.log10(ratio), abs=0.02)


def test_feedthrough_window_past_the_data_fails(measure):
    arguments = list(FEEDTHROUGH[1:])
    arguments[arguments.index("--periods") + 1] = 14
    status, _, error = measure(FEEDTHROUGH[0], "--dir", CASES, *arguments)
    assert status == 1
    assert "outside the data" in error


def test_feedthrough_silent_input_fails(measure, case_folder):
    def silence(columns):
        columns["vin"] = np.zeros_like(columns["vin"])

    folder = case_folder("feedthrough.txt", edit=silence)
    status, _, error = measure(FEEDTHROUGH[0], "--dir", folder, *FEEDTHROUGH[1:])
    assert status == 1
    assert "too small" in error


@pytest.mark.parametrize("edit, message", [
    (without("vin"), "no column 'vin'"),
    (with_nan("outn"), "not finite"),
])
def test_feedthrough_garbled_inputs_fail(measure, case_folder, edit, message):
    folder = case_folder("feedthrough.txt", edit=edit)
    status, _, error = measure(FEEDTHROUGH[0], "--dir", folder, *FEEDTHROUGH[1:])
    assert status == 1
    assert message in error


# Acquisition

@pytest.mark.parametrize("rise_tau, fall_tau", [(0.25e-9, 0.2e-9), (0.2e-9, 0.25e-9)])
def test_acquisition_worse_edge_either_way(measure, case_folder, rise_tau, fall_tau):
    folder = case_folder("acquisition.txt", rise_tau=rise_tau, fall_tau=fall_tau)
    status, figures, _ = measure(ACQUISITION[0], "--dir", folder, *ACQUISITION[1:])
    assert status == 0
    rise, fall = 100 * math.exp(-1.6e-9 / rise_tau), 100 * math.exp(-1.6e-9 / fall_tau)
    assert figures["error_rise_pct"] == pytest.approx(rise, rel=0.01)
    assert figures["error_fall_pct"] == pytest.approx(fall, rel=0.01)
    assert figures["error_pct"] == pytest.approx(max(rise, fall), rel=0.01)


def test_acquisition_error_scales_with_step(measure, case_folder):
    folder = case_folder("acquisition.txt", step=0.4)
    status, figures, _ = measure(ACQUISITION[0], "--dir", folder, "--vdd", 1.8, "--after", 1.6e-9, "--step", 0.4)
    assert status == 0
    assert figures["step_v"] == pytest.approx(0.4, rel=1e-3)
    assert figures["error_rise_pct"] == pytest.approx(100 * math.exp(-6.4), rel=0.01)


def test_acquisition_small_step_fails(measure, case_folder):
    folder = case_folder("acquisition.txt", step=0.5)
    status, _, error = measure(ACQUISITION[0], "--dir", folder, *ACQUISITION[1:])
    assert status == 1
    assert "garbled" in error


def test_acquisition_needs_both_directions(measure, case_folder):
    # End the data in the hold after the positive step
    def cut(columns):
        keep = columns["time"] <= 19.5e-9
        for name in columns:
            columns[name] = columns[name][keep]

    folder = case_folder("acquisition.txt", edit=cut)
    status, _, error = measure(ACQUISITION[0], "--dir", folder, *ACQUISITION[1:])
    assert status == 1
    assert "no fall step" in error


def test_acquisition_clock_that_never_falls(measure, case_folder):
    # Rise once at 8 ns and end the data in that track phase
    def rise_once(columns):
        keep = columns["time"] <= 17.9e-9
        for name in columns:
            columns[name] = columns[name][keep]
        columns["clk"] = np.interp(columns["time"], [0, 7.975e-9, 8.025e-9, 1], [0, 0, make_cases.VDD, make_cases.VDD])

    folder = case_folder("acquisition.txt", edit=rise_once)
    status, _, error = measure(ACQUISITION[0], "--dir", folder, *ACQUISITION[1:])
    assert status == 1
    assert "no fall step" in error


def test_acquisition_short_track_phases_fail(measure, case_folder):
    folder = case_folder("sample.txt")
    (folder / "sample.txt").rename(folder / "acquisition.txt")
    status, _, error = measure(ACQUISITION[0], "--dir", folder, *ACQUISITION[1:])
    assert status == 1
    assert "no rising clock edge" in error


@pytest.mark.parametrize("edit, message", [
    (without("outn"), "no column 'outn'"),
    (with_nan("outp"), "not finite"),
    (flat_clock, "no rising clock edge"),
])
def test_acquisition_garbled_inputs_fail(measure, case_folder, edit, message):
    folder = case_folder("acquisition.txt", edit=edit)
    status, _, error = measure(ACQUISITION[0], "--dir", folder, *ACQUISITION[1:])
    assert status == 1
    assert message in error


# Held-sample third harmonic

@pytest.mark.parametrize("hd3_db", [-60.0, -54.0])
def test_sample_held_hd3(measure, case_folder, hd3_db):
    folder = case_folder("sample.txt", hd3=10 ** (hd3_db / 20))
    status, figures, errors = measure("sample", "--dir", folder, "--vdd", 1.8)
    assert status == 0, errors
    assert figures["held_hd3_db"] == pytest.approx(hd3_db, abs=0.1)


def test_sample_held_hd3_needs_a_whole_record(measure, case_folder):
    folder = case_folder("sample.txt", edges=30)
    status, figures, errors = measure("sample", "--dir", folder, "--vdd", 1.8)
    assert status != 0
    assert "needed for the held-sample spectrum" in errors
