# Track-mode measurement tests

import math

import numpy as np
import pytest

import make_cases
from conftest import CASES, parse_figures, with_nan, without

TRACK = "track"
WINDOW = ("--frequency", make_cases.TRACK_FREQUENCY, "--periods", make_cases.TRACK_PERIODS,
          "--start", make_cases.TRACK_START)
NAMES = ["tone_mhz", "input_hd3_db", "load_swing_mv", "load_hd2_db", "load_hd3_db", "load_hd3_deg",
         "drain_swing_mv", "drain_hd3_db", "held_hd3_db", "held_hd3_deg", "output_hd3_db", "output_hd3_deg",
         "load_gain", "drop_mean_v", "drop_min_v", "drop_trough_pct"]
COLUMNS = ["vin", "loadp", "loadn", "drainp", "drainn", "held", "out", "supply"]
LOW_TONE = 5 / 64 * 250e6


def ratio(db):
    return 10 ** (db / 20)


def track_case(case_folder, **decibels):
    """Write the track case with its harmonics given in dBc."""
    parameters = {name: ratio(value) if name.endswith(("_hd2", "_hd3")) else value
                  for name, value in decibels.items()}
    return case_folder("track.txt", **parameters)


def third_phase(offset):
    """Phase phi3 - 3 phi1 in degrees of sin(x) + r sin(3 x + offset), within +-180."""
    return math.degrees(math.remainder(offset + math.pi, 2 * math.pi))


def expected(load=0.436, load_hd2=-62, load_hd3=-49, drain=0.12, drain_hd3=-25, held_hd3=-51,
             input_hd3=-70, drop_p=0.31, drop_n=0.30, share_p=1.0, out_hd3=-50, load_hd3_offset=0.7,
             held_hd3_offset=0.9, out_hd3_offset=-0.5, frequency=make_cases.TRACK_FREQUENCY):
    """Figures of make_cases.track_case, with the trough from a fine grid of one period."""
    phase = np.linspace(0, 2 * math.pi, 200001)
    shape = load * (np.sin(phase) + ratio(load_hd2) * np.sin(2 * phase + 1.9)
                    + ratio(load_hd3) * np.sin(3 * phase + load_hd3_offset))
    trough_p = drop_p - share_p * shape.max() / 2
    trough_n = drop_n + (2 - share_p) * shape.min() / 2
    mean = (drop_p + drop_n) / 2
    return {
        "tone_mhz": frequency / 1e6,
        "input_hd3_db": input_hd3,
        "load_swing_mv": load * 1e3,
        "load_hd2_db": load_hd2,
        "load_hd3_db": load_hd3,
        "load_hd3_deg": third_phase(load_hd3_offset),
        "drain_swing_mv": drain * 1e3,
        "drain_hd3_db": drain_hd3,
        "held_hd3_db": held_hd3,
        "held_hd3_deg": third_phase(held_hd3_offset),
        "output_hd3_db": out_hd3,
        "output_hd3_deg": third_phase(out_hd3_offset),
        "load_gain": load / make_cases.AMPLITUDE,
        "drop_mean_v": mean,
        "drop_min_v": min(trough_p, trough_n),
        "drop_trough_pct": 100 * min(trough_p, trough_n) / mean,
    }


def check(figures, wanted):
    assert list(figures) == NAMES
    for name, value in wanted.items():
        if name.endswith("_db"):
            assert figures[name] == pytest.approx(value, abs=0.1), name
        elif name.endswith("_deg"):
            assert figures[name] == pytest.approx(value, abs=0.5), name
        elif name.endswith("_v"):
            assert figures[name] == pytest.approx(value, abs=1e-4), name
        else:
            assert figures[name] == pytest.approx(value, rel=1e-3), name


def run(measure, folder, *window):
    return measure(TRACK, "--dir", folder, *(window or WINDOW))


# Committed case

def test_track_case_by_subprocess(post):
    result = post(TRACK, "--dir", CASES, *WINDOW)
    assert result.returncode == 0, result.stderr
    check(parse_figures(result.stdout), expected())
    assert "1 periods" in result.stderr


def test_environment_names_the_run_folder(post):
    result = post(TRACK, *WINDOW, environment={"SIGNOFF_DIR": str(CASES)})
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["load_gain"] == pytest.approx(1.09, rel=1e-3)


# Known harmonics and gain

@pytest.mark.parametrize("harmonics", [
    {"load_hd2": -70, "load_hd3": -45, "drain_hd3": -30, "held_hd3": -60},
    {"load_hd2": -50, "load_hd3": -65, "drain_hd3": -20, "held_hd3": -44},
])
def test_known_harmonics(measure, case_folder, harmonics):
    status, figures, errors = run(measure, track_case(case_folder, **harmonics))
    assert status == 0, errors
    check(figures, expected(**harmonics))


@pytest.mark.parametrize("name, figure", [
    ("load_hd2", "load_hd2_db"),
    ("load_hd3", "load_hd3_db"),
    ("drain_hd3", "drain_hd3_db"),
    ("held_hd3", "held_hd3_db"),
])
def test_doubled_harmonic_adds_six_db(measure, case_folder, name, figure):
    results = []
    for level in (-56, -56 + 20 * math.log10(2)):
        status, figures, errors = run(measure, track_case(case_folder, **{name: level}))
        assert status == 0, errors
        results.append(figures[figure])
    assert results[1] - results[0] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_drain_second_harmonic_leaves_its_third_alone(measure, case_folder):
    status, figures, errors = run(measure, track_case(case_folder, drain_hd2=-20, drain_hd3=-40))
    assert status == 0, errors
    assert figures["drain_hd3_db"] == pytest.approx(-40, abs=0.1)


# Phases of the third harmonics

@pytest.mark.parametrize("offsets", [
    {"load_hd3_offset": 2.5, "held_hd3_offset": -2.0, "out_hd3_offset": 0.1},
    {"load_hd3_offset": -2.0, "held_hd3_offset": 0.1, "out_hd3_offset": 2.5},
])
def test_known_phases_in_either_order(measure, case_folder, offsets):
    # Offsets away from 0 and 180 degrees, so a phase taken as 3 phi1 - phi3 changes sign and fails
    status, figures, errors = run(measure, case_folder("track.txt", **offsets))
    assert status == 0, errors
    check(figures, expected(**offsets))


def test_phase_does_not_depend_on_the_window_start(measure, case_folder):
    folder = case_folder("track.txt", stop=20e-9)
    later = ("--frequency", make_cases.TRACK_FREQUENCY, "--periods", 1, "--start", 7.3e-9)
    status, figures, errors = run(measure, folder, *later)
    assert status == 0, errors
    check(figures, expected())


def test_output_harmonic_is_its_own(measure, case_folder):
    status, figures, errors = run(measure, track_case(case_folder, out_hd3=-66, held_hd3=-44))
    assert status == 0, errors
    check(figures, expected(out_hd3=-66, held_hd3=-44))


@pytest.mark.parametrize("load, drain", [(0.218, 0.06), (0.872, 0.24)])
def test_swings_and_gain_scale_with_the_load(measure, case_folder, load, drain):
    status, figures, errors = run(measure, track_case(case_folder, load=load, drain=drain))
    assert status == 0, errors
    check(figures, expected(load=load, drain=drain))


def test_lead_and_lag_give_the_same_figures(measure, case_folder):
    status, figures, errors = run(measure, track_case(case_folder, load_lag=-0.4))
    assert status == 0, errors
    check(figures, expected())


def swap_loads(columns):
    columns["loadp"], columns["loadn"] = columns["loadn"].copy(), columns["loadp"].copy()


def invert_input(columns):
    columns["vin"] = -columns["vin"]


@pytest.mark.parametrize("edit", [swap_loads, invert_input])
def test_inverted_load_gives_negative_gain(measure, case_folder, edit):
    status, figures, errors = run(measure, case_folder("track.txt", edit=edit))
    assert status == 0, errors
    assert figures["load_gain"] == pytest.approx(-1.09, rel=1e-3)
    assert figures["load_hd3_db"] == pytest.approx(-49, abs=0.1)


def test_quarter_period_lag_leaves_the_sign_undecided(measure, case_folder):
    status, _, errors = run(measure, case_folder("track.txt", load_lag=math.pi / 2))
    assert status == 1
    assert "undecided" in errors


# Load-drop trough

@pytest.mark.parametrize("drop_p, drop_n", [(0.32, 0.29), (0.29, 0.32)])
def test_trough_of_the_lower_side_in_both_orders(measure, case_folder, drop_p, drop_n):
    status, figures, errors = run(measure, track_case(case_folder, drop_p=drop_p, drop_n=drop_n))
    assert status == 0, errors
    check(figures, expected(drop_p=drop_p, drop_n=drop_n))
    assert figures["drop_mean_v"] == pytest.approx(0.305, abs=1e-4)


@pytest.mark.parametrize("share_p", [1.25, 0.75])
def test_trough_of_the_wider_side_in_both_orders(measure, case_folder, share_p):
    status, figures, errors = run(measure, track_case(case_folder, share_p=share_p, drop_n=0.31))
    assert status == 0, errors
    wanted = expected(share_p=share_p, drop_n=0.31)
    check(figures, wanted)
    wider = max(share_p, 2 - share_p)
    assert figures["drop_min_v"] == pytest.approx(0.31 - wider * 0.436 / 2, abs=3e-3)


def test_drop_is_taken_from_the_supply_column(measure, case_folder):
    status, figures, errors = run(measure, track_case(case_folder, supply=1.62))
    assert status == 0, errors
    check(figures, expected())


def test_load_above_the_supply_fails(measure, case_folder):
    status, _, errors = run(measure, track_case(case_folder, drop_p=-0.3, drop_n=-0.3))
    assert status == 1
    assert "not positive" in errors


# Time steps

def clustered_grid(fine, coarse, stop=make_cases.TRACK_STOP):
    """Fine steps while load p is above its mean and coarse steps below it."""
    times, now = [0.0], 0.0
    while now < stop:
        phase = 2 * math.pi * make_cases.TRACK_FREQUENCY * now + 0.2 - 0.3
        now += fine if math.sin(phase) > 0 else coarse
        times.append(min(now, stop))
    return np.array(times)


@pytest.mark.parametrize("fine, coarse", [(2e-12, 11e-12), (11e-12, 2e-12)])
def test_clustered_time_steps_give_the_same_figures(measure, case_folder, fine, coarse):
    # Unequal sides, so that a mean weighted by points errs on both and does not cancel
    times = clustered_grid(fine, coarse)
    status, figures, errors = run(measure, track_case(case_folder, times=times, share_p=1.5))
    assert status == 0, errors
    check(figures, expected(share_p=1.5))


def test_uniform_time_steps_give_the_same_figures(measure, case_folder):
    times = np.linspace(0, make_cases.TRACK_STOP, 1901)
    status, figures, errors = run(measure, track_case(case_folder, times=times))
    assert status == 0, errors
    check(figures, expected())


@pytest.mark.parametrize("times", [
    np.linspace(0, make_cases.TRACK_STOP, 634),
    clustered_grid(5e-12, 60e-12),
], ids=["uniform 15 ps", "clustered 5 and 60 ps"])
def test_coarse_time_steps_fail(measure, case_folder, times):
    status, _, errors = run(measure, track_case(case_folder, times=times))
    assert status == 1
    assert "too few samples" in errors


# Window

@pytest.mark.parametrize("start, periods", [(2e-9, 1), (0.5e-9, 2), (-1e-9, 1)])
def test_window_outside_the_data_fails(measure, start, periods):
    window = ("--frequency", make_cases.TRACK_FREQUENCY, "--periods", periods, f"--start={start}")
    status, _, errors = run(measure, CASES, *window)
    assert status == 1
    assert "outside the data" in errors


@pytest.mark.parametrize("frequency, periods, message", [
    (0, 4, "--frequency"),
    (-make_cases.TRACK_FREQUENCY, 4, "--frequency"),
    (math.inf, 4, "--frequency"),
    (make_cases.TRACK_FREQUENCY, 0, "--periods"),
])
def test_bad_window_options_fail(measure, frequency, periods, message):
    window = ("--frequency", frequency, "--periods", periods, "--start", make_cases.TRACK_START)
    status, _, errors = run(measure, CASES, *window)
    assert status == 1
    assert message in errors


# Window of a given length, and a tone set by the run

@pytest.mark.parametrize("length, periods", [(8.3e-9, 1), (16.6e-9, 2)])
def test_length_takes_whole_periods(measure, case_folder, length, periods):
    folder = case_folder("track.txt", stop=20e-9)
    window = ("--frequency", make_cases.TRACK_FREQUENCY, "--length", length, "--start", make_cases.TRACK_START)
    status, figures, errors = run(measure, folder, *window)
    assert status == 0, errors
    check(figures, expected())
    assert f"{periods} periods" in errors


@pytest.mark.parametrize("length", [8e-9, 0, -1e-9, math.nan])
def test_length_without_a_whole_period_fails(measure, length):
    window = ("--frequency", make_cases.TRACK_FREQUENCY, f"--length={length}", "--start", make_cases.TRACK_START)
    status, _, errors = run(measure, CASES, *window)
    assert status == 1
    assert "--length" in errors


def test_periods_and_length_together_fail(measure):
    window = ("--frequency", make_cases.TRACK_FREQUENCY, "--periods", 1, "--length", 9e-9,
              "--start", make_cases.TRACK_START)
    status, _, errors = run(measure, CASES, *window)
    assert status == 2
    assert "not allowed with" in errors


def low_tone_case(case_folder):
    return case_folder("track.txt", frequency=LOW_TONE, stop=53e-9, steps=(20e-12, 40e-12))


LOW_WINDOW = ("--frequency", make_cases.TRACK_FREQUENCY, "--tone-parameter", "fin", "--length", 51.2e-9,
              "--start", make_cases.TRACK_START)


def test_tone_set_by_the_run_replaces_the_frequency(measure, case_folder, monkeypatch):
    folder = low_tone_case(case_folder)
    monkeypatch.setenv("SIGNOFF_FIN", str(LOW_TONE))
    status, figures, errors = run(measure, folder, *LOW_WINDOW)
    assert status == 0, errors
    check(figures, expected(frequency=LOW_TONE))
    assert "1 periods at 1.95312e+07 Hz" in errors


def test_tone_of_the_deck_without_the_parameter(measure, case_folder, monkeypatch):
    # Without SIGNOFF_FIN the window is six periods of 121.09 MHz, too short a period for these steps
    folder = low_tone_case(case_folder)
    status, figures, errors = run(measure, folder, *LOW_WINDOW)
    assert status == 1
    assert "6 periods at 1.21094e+08 Hz" in errors


def test_parameter_ignored_unless_named(measure, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FIN", str(LOW_TONE))
    status, figures, errors = run(measure, CASES)
    assert status == 0, errors
    check(figures, expected())


@pytest.mark.parametrize("text, message", [("fast", "not a number"), ("-1e6", "positive tone"), ("inf", "not finite")])
def test_garbled_tone_of_the_run_fails(measure, monkeypatch, text, message):
    monkeypatch.setenv("SIGNOFF_FIN", text)
    window = ("--frequency", make_cases.TRACK_FREQUENCY, "--tone-parameter", "fin", "--periods", 1,
              "--start", make_cases.TRACK_START)
    status, _, errors = run(measure, CASES, *window)
    assert status == 1
    assert message in errors


# Too small a fundamental

def still_input(columns):
    columns["vin"] = np.full_like(columns["vin"], 1e-3)


def still_held(columns):
    columns["held"] = 1e-4 * columns["held"]


@pytest.mark.parametrize("edit, parameters", [
    (None, {"load": 0.8e-3}),
    (None, {"drain": 0.5e-3}),
    (still_input, {}),
    (still_held, {}),
    (None, {"out": 0.5e-3}),
])
def test_too_small_fundamental_fails(measure, case_folder, edit, parameters):
    status, _, errors = run(measure, case_folder("track.txt", edit=edit, **parameters))
    assert status == 1
    assert "too small" in errors


# Missing or garbled input

@pytest.mark.parametrize("name", COLUMNS)
def test_missing_column_fails(measure, case_folder, name):
    status, _, errors = run(measure, case_folder("track.txt", edit=without(name)))
    assert status == 1
    assert f"no column '{name}'" in errors


@pytest.mark.parametrize("name", ["loadn", "supply", "held", "out"])
def test_nan_fails(measure, case_folder, name):
    status, _, errors = run(measure, case_folder("track.txt", edit=with_nan(name)))
    assert status == 1
    assert "not finite" in errors


def test_truncated_file_fails(measure, tmp_path):
    text = (CASES / "track.txt").read_text()
    (tmp_path / "track.txt").write_text(text[: len(text) // 2 + 7])
    status, _, errors = run(measure, tmp_path)
    assert status == 1
    assert "truncated" in errors


def test_missing_file_fails_by_subprocess(post, tmp_path):
    result = post(TRACK, "--dir", tmp_path, *WINDOW)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


def test_missing_folder_fails_by_subprocess(post):
    result = post(TRACK, *WINDOW)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "give --dir" in result.stderr
