# Held-sample split tests

import cmath
import math

import numpy as np
import pytest

import make_cases
from conftest import CASES, parse_figures, with_nan, without

SPLIT = "split"
RECORD = ("--vdd", make_cases.VDD, "--rate", 250e6, "--samples", 64, "--cycles", 31, "--start", 20e-9)
NAMES = ["follow_swing_v", "follow_delay_ps", "edge_hd3_db", "edge_hd3_deg", "step_hd3_db", "step_hd3_deg",
         "hold_end_hd3_db", "hold_end_hd3_deg", "output_hd3_db", "output_hd3_deg", "follower_hd3_db",
         "follower_hd3_deg", "follower_gain", "worst_sum_db"]
DEFAULTS = {"edge_hd3": -50.0, "edge_phase": 0.4, "step_gain": -0.02, "step_hd3": -56.0, "step_phase": 2.8,
            "follower_gain": 0.92, "follower_hd3": -70.0, "follower_phase": -1.0, "follow_high": 1.2,
            "follow_delay": 150e-12}


def db(value):
    return 20 * math.log10(value)


def degrees(value):
    return math.degrees(math.remainder(cmath.phase(value), 2 * math.pi))


def expected(**changes):
    """Figures of make_cases.split_case, from its terms as phasors against the tone at the follow edge."""
    case = DEFAULTS | changes
    amplitude = make_cases.AMPLITUDE
    edge = amplitude * make_cases.decibels(case["edge_hd3"]) * cmath.exp(1j * case["edge_phase"])
    step = amplitude * make_cases.decibels(case["step_hd3"]) * cmath.exp(1j * case["step_phase"])
    follower_own = amplitude * make_cases.decibels(case["follower_hd3"]) * cmath.exp(1j * case["follower_phase"])
    end_fundamental = amplitude * (1 + case["step_gain"])
    output_fundamental = case["follower_gain"] * end_fundamental
    end = edge + step
    output = case["follower_gain"] * end + follower_own
    follower = (case["follower_gain"] - 1) * end + follower_own
    return {
        "follow_swing_v": case["follow_high"],
        "follow_delay_ps": case["follow_delay"] * 1e12,
        "edge_hd3_db": case["edge_hd3"],
        "edge_hd3_deg": degrees(edge),
        "step_hd3_db": case["step_hd3"],
        "step_hd3_deg": degrees(step),
        "hold_end_hd3_db": db(abs(end) / end_fundamental),
        "hold_end_hd3_deg": degrees(end),
        "output_hd3_db": db(abs(output) / output_fundamental),
        "output_hd3_deg": degrees(output),
        "follower_hd3_db": db(abs(follower) / output_fundamental),
        "follower_hd3_deg": degrees(follower),
        "follower_gain": case["follower_gain"],
        "worst_sum_db": db((abs(edge) + abs(step) + abs(follower)) / output_fundamental),
    }


def check(figures, wanted):
    assert list(figures) == NAMES
    for name, value in wanted.items():
        if name.endswith("_deg"):
            assert figures[name] == pytest.approx(value, abs=0.05), name
        elif name.endswith(("_db", "_ps")):
            assert figures[name] == pytest.approx(value, abs=0.01), name
        else:
            assert figures[name] == pytest.approx(value, rel=1e-4), name


@pytest.fixture
def split_folder(tmp_path):
    """Write the split case, after an optional edit of its columns, as sfdr.txt of a run folder."""

    def write(edit=None, **parameters):
        columns = make_cases.split_case(**parameters)
        if edit:
            edit(columns)
        make_cases.write_table(tmp_path / "sfdr.txt", columns)
        return tmp_path

    return write


def run(measure, folder, *record):
    return measure(SPLIT, "--dir", folder, *(record or RECORD))


# Committed case

def test_split_case_by_subprocess(post):
    result = post(SPLIT, "--dir", CASES / "split", *RECORD)
    assert result.returncode == 0, result.stderr
    check(parse_figures(result.stdout), expected())
    assert "follow phase from 0 to 1.2 V" in result.stderr


def test_terms_add_up_to_the_output(post):
    # The output's HD3 is the vector sum of the three terms, so the worst case bounds it
    figures = parse_figures(post(SPLIT, "--dir", CASES / "split", *RECORD).stdout)
    assert figures["worst_sum_db"] > figures["output_hd3_db"]


# Known terms

@pytest.mark.parametrize("terms", [
    {"edge_hd3": -48.0, "step_hd3": -60.0},
    {"edge_hd3": -60.0, "step_hd3": -48.0},
    {"edge_hd3": -55.0, "step_hd3": -55.5, "step_phase": 0.4 + math.pi},
    {"follower_hd3": -52.0, "follower_phase": 2.0, "follower_gain": 0.85},
])
def test_known_terms_in_either_order(measure, split_folder, terms):
    status, figures, errors = run(measure, split_folder(**terms))
    assert status == 0, errors
    check(figures, expected(**terms))


def test_opposed_terms_cancel_at_the_end_of_hold(measure, split_folder):
    status, figures, errors = run(measure, split_folder(edge_hd3=-53.6, step_hd3=-56.7, step_phase=0.4 + math.pi))
    assert status == 0, errors
    assert figures["hold_end_hd3_db"] < -60
    assert figures["worst_sum_db"] > -52


@pytest.mark.parametrize("phases", [{"edge_phase": 1.2, "step_phase": -2.5}, {"edge_phase": -2.5, "step_phase": 1.2}])
def test_phases_keep_their_sign(measure, split_folder, phases):
    # A phase taken as 3 phi1 - phi3, or against the wrong fundamental, moves these figures
    status, figures, errors = run(measure, split_folder(**phases))
    assert status == 0, errors
    check(figures, expected(**phases))


def test_doubled_step_adds_six_db(measure, split_folder):
    results = []
    for level in (-60, -60 + 20 * math.log10(2)):
        status, figures, errors = run(measure, split_folder(step_hd3=level))
        assert status == 0, errors
        results.append(figures["step_hd3_db"])
    assert results[1] - results[0] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_low_tone_set_by_the_run(measure, split_folder, monkeypatch):
    folder = split_folder(cycles=5)
    monkeypatch.setenv("SIGNOFF_FIN", str(5 / 64 * 250e6))
    status, figures, errors = run(measure, folder, *RECORD, "--tone-parameter", "fin")
    assert status == 0, errors
    check(figures, expected())
    assert "bin 5 of 64" in errors


# Follow edge

@pytest.mark.parametrize("delay", [60e-12, 300e-12])
def test_follow_edge_not_the_clock_edge(measure, split_folder, delay):
    status, figures, errors = run(measure, split_folder(follow_delay=delay))
    assert status == 0, errors
    check(figures, expected(follow_delay=delay))


@pytest.mark.parametrize("high", [0.9, 1.8])
def test_follow_edge_at_half_its_own_swing(measure, split_folder, high):
    # With a 0.8 ns ramp, a crossing at vdd / 2 would sit 200 ps from the middle of a 0.9 V swing
    status, figures, errors = run(measure, split_folder(follow_high=high, follow_ramp=0.8e-9))
    assert status == 0, errors
    check(figures, expected(follow_high=high))


def swap_held(columns):
    columns["heldp"], columns["heldn"] = columns["heldn"].copy(), columns["heldp"].copy()


def test_inverted_held_node_gives_negative_gain(measure, split_folder):
    status, figures, errors = run(measure, split_folder(edit=swap_held))
    assert status == 0, errors
    assert figures["follower_gain"] == pytest.approx(-0.92, rel=1e-4)
    assert figures["follower_hd3_db"] > expected()["follower_hd3_db"] + 10


# Missing or garbled input

def flat_follow(columns):
    columns["follow"] = np.full_like(columns["follow"], 1.2)


def glitched_follow(columns):
    # A dip through the middle of the swing late in one track phase
    time = columns["time"]
    near = np.abs(time - (make_cases.PERIOD * 40 + 1.5e-9)) < 0.15e-9
    columns["follow"][near] = 0.1


def still_held(columns):
    columns["heldp"] = columns["heldn"].copy()


@pytest.mark.parametrize("edit, message", [
    (without("heldp"), "no column 'heldp'"),
    (without("heldn"), "no column 'heldn'"),
    (without("follow"), "no column 'follow'"),
    (without("clk"), "no column 'clk'"),
    (with_nan("follow"), "not finite"),
    (flat_follow, "swings 0 V"),
    (glitched_follow, "2 times"),
    (still_held, "not in the fundamental bin"),
])
def test_garbled_inputs_fail(measure, split_folder, edit, message):
    status, _, errors = run(measure, split_folder(edit=edit))
    assert status == 1
    assert message in errors


def test_too_few_edges_fail(measure, split_folder):
    status, _, errors = run(measure, split_folder(samples=60))
    assert status == 1
    assert "64 needed" in errors


@pytest.mark.parametrize("text, message", [("19.6e6", "not coherent"), ("slow", "not a number"), ("", "not a number")])
def test_garbled_tone_of_the_run_fails(measure, monkeypatch, text, message):
    monkeypatch.setenv("SIGNOFF_FIN", text)
    status, _, errors = run(measure, CASES / "split", *RECORD, "--tone-parameter", "fin")
    assert status == 1
    assert message in errors


def test_missing_file_fails_by_subprocess(post, tmp_path):
    result = post(SPLIT, "--dir", tmp_path, *RECORD)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


def test_truncated_file_fails(measure, tmp_path):
    text = (CASES / "split" / "sfdr.txt").read_text()
    (tmp_path / "sfdr.txt").write_text(text[: len(text) // 2 + 7])
    status, _, errors = run(measure, tmp_path)
    assert status == 1
    assert "truncated" in errors
