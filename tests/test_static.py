# Static transfer tests

import math

import numpy as np
import pytest

import make_cases
from conftest import CASES, parse_figures, with_nan, without

STATIC = "static"
NAMES = ["buffer_gain", "buffer_hd3_db", "follower_gain", "follower_hd3_db", "shifter_gain",
         "shifter_hd3_db", "held_gain", "held_hd3_db", "path_gain", "path_hd3_db", "shifter_gain_mid",
         "shifter_gain_top", "shifter_flatness_pct", "held_min_v", "held_max_v", "out_max_v",
         "fit_residual_db"]


def cubic_hd3_db(linear, cubic, amplitude):
    """HD3 of linear x + cubic x^3 for x = amplitude sin(t)."""
    third = abs(cubic) * amplitude ** 3 / 4
    fundamental = abs(linear * amplitude + 3 * cubic * amplitude ** 3 / 4)
    return 20 * math.log10(third / fundamental)


def composed_hd3_db(transfer, amplitude=0.4, points=4096):
    """HD3 of any transfer driven by amplitude sin(t), by a DFT of many points."""
    phase = 2 * math.pi * np.arange(points) / points
    spectrum = np.abs(np.fft.rfft(transfer(amplitude * np.sin(phase))))
    return 20 * math.log10(spectrum[3] / spectrum[1])


def expected(buffer=(1.1, -0.01), follower=(0.97, -0.02), shifter=(0.92, -0.15, -0.08), span=0.4):
    """Figures of make_cases.static_case with the same shifter on both sides."""
    linear, quadratic, cubic = shifter

    def load(vin):
        return buffer[0] * vin + buffer[1] * vin ** 3

    def held(vin):
        return follower[0] * load(vin) + follower[1] * load(vin) ** 3

    def out(vin):
        return linear * held(vin) + cubic * held(vin) ** 3 / 4

    load_amplitude = load(span)
    held_amplitude = held(span)
    side = np.linspace(-held_amplitude / 2, held_amplitude / 2, 2001)
    slope = linear + 2 * quadratic * side + 3 * cubic * side ** 2
    return {
        "buffer_gain": buffer[0],
        "buffer_hd3_db": cubic_hd3_db(*buffer, span),
        "follower_gain": follower[0],
        "follower_hd3_db": cubic_hd3_db(*follower, load_amplitude),
        "shifter_gain": linear,
        "shifter_hd3_db": cubic_hd3_db(linear, cubic / 4, held_amplitude),
        "held_gain": buffer[0] * follower[0],
        "held_hd3_db": composed_hd3_db(held, span),
        "path_gain": buffer[0] * follower[0] * linear,
        "path_hd3_db": composed_hd3_db(out, span),
        "shifter_gain_mid": linear,
        "shifter_gain_top": slope[-1],
        "shifter_flatness_pct": float(np.max(np.abs(slope / linear - 1))) * 100,
        "held_min_v": make_cases.HELD_COMMON - held_amplitude / 2,
        "held_max_v": make_cases.HELD_COMMON + held_amplitude / 2,
    }


def check(figures, wanted):
    for name, value in wanted.items():
        if name.endswith("_db"):
            assert figures[name] == pytest.approx(value, abs=0.1), name
        else:
            assert figures[name] == pytest.approx(value, rel=2e-3, abs=1e-4), name


# Committed case

def test_static_case_by_subprocess(post):
    result = post(STATIC, "--dir", CASES, "--fullscale", 0.8)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == NAMES
    check(figures, expected())
    assert figures["fit_residual_db"] < -120
    assert "sweep points" in result.stderr


def test_environment_names_the_run_folder(post):
    result = post(STATIC, environment={"SIGNOFF_DIR": str(CASES)})
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["path_gain"] == pytest.approx(expected()["path_gain"], rel=2e-3)


# Known cubic terms

@pytest.mark.parametrize("buffer", [(1.1, -0.01), (1.1, -0.02), (0.9, 0.03)])
@pytest.mark.parametrize("shifter", [(0.92, 0.0, -0.08), (0.92, 0.0, -0.16), (0.95, -0.3, 0.05)])
def test_known_cubic_terms(measure, case_folder, buffer, shifter):
    folder = case_folder("static.txt", buffer=buffer, shifter_p=shifter, shifter_n=shifter)
    status, figures, errors = measure(STATIC, "--dir", folder)
    assert status == 0, errors
    check(figures, expected(buffer=buffer, shifter=shifter))


def test_doubled_cubic_adds_six_db(measure, case_folder):
    results = []
    for cubic in (-0.08, -0.16):
        shifter = (0.92, 0.0, cubic)
        folder = case_folder("static.txt", shifter_p=shifter, shifter_n=shifter)
        status, figures, errors = measure(STATIC, "--dir", folder)
        assert status == 0, errors
        results.append(figures["shifter_hd3_db"])
    assert results[1] - results[0] == pytest.approx(20 * math.log10(2), abs=0.1)


def test_cubic_sign_sets_compression_or_expansion(measure, case_folder):
    compressive = (0.92, 0.0, -0.3)
    folder = case_folder("static.txt", shifter_p=compressive, shifter_n=compressive)
    status, figures, _ = measure(STATIC, "--dir", folder)
    assert status == 0
    assert figures["shifter_gain_top"] < figures["shifter_gain_mid"]

    expansive = (0.92, 0.0, 0.3)
    folder = case_folder("static.txt", shifter_p=expansive, shifter_n=expansive)
    status, figures, _ = measure(STATIC, "--dir", folder)
    assert status == 0
    assert figures["shifter_gain_top"] > figures["shifter_gain_mid"]


def test_inverted_buffer_gives_negative_gain(measure, case_folder):
    folder = case_folder("static.txt", buffer=(-1.1, 0.01))
    status, figures, errors = measure(STATIC, "--dir", folder)
    assert status == 0, errors
    assert figures["buffer_gain"] == pytest.approx(-1.1, rel=1e-4)
    assert figures["path_gain"] < 0
    assert figures["buffer_hd3_db"] == pytest.approx(cubic_hd3_db(-1.1, 0.01, 0.4), abs=0.1)


def test_descending_sweep_gives_the_same_figures(measure, case_folder):
    def reverse(columns):
        for name in columns:
            columns[name] = columns[name][::-1].copy()
        columns["v-sweep"] = np.linspace(0, 1, len(columns["vin"]))

    folder = case_folder("static.txt", edit=reverse)
    status, figures, errors = measure(STATIC, "--dir", folder)
    assert status == 0, errors
    check(figures, expected())


def test_wider_sweep_is_cut_to_full_scale(measure, case_folder):
    folder = case_folder("static.txt", span=0.5, points=201)
    status, figures, errors = measure(STATIC, "--dir", folder)
    assert status == 0, errors
    check(figures, expected())


@pytest.mark.parametrize("weaker, stronger", [("p", "n"), ("n", "p")])
def test_worst_side_in_both_orders(measure, case_folder, weaker, stronger):
    sides = {f"shifter_{weaker}": (0.90, -0.3, -0.2), f"shifter_{stronger}": (0.94, -0.1, -0.2)}
    folder = case_folder("static.txt", **sides)
    status, figures, errors = measure(STATIC, "--dir", folder)
    assert status == 0, errors

    # Top of each side's swing is its own largest deviation
    edge = expected()["held_max_v"] - make_cases.HELD_COMMON
    top = 0.90 + 2 * -0.3 * edge + 3 * -0.2 * edge ** 2
    assert figures["shifter_gain_mid"] == pytest.approx(0.90, rel=1e-4)
    assert figures["shifter_gain_top"] == pytest.approx(top, rel=2e-3)
    assert figures["shifter_flatness_pct"] == pytest.approx((1 - top / 0.90) * 100, rel=2e-3)


# Missing or garbled input

def folded_load(columns):
    columns["load"] = 0.4 - columns["load"] ** 2


def glitched_output(columns):
    columns["out"][100] += 2e-3


def still_output(columns):
    columns["out"] = np.full_like(columns["out"], 0.1)


def renamed_scale(columns):
    columns["time"] = columns.pop("v-sweep")
    for name in list(columns):
        if name != "time":
            columns[name] = columns.pop(name)


@pytest.mark.parametrize("edit, parameters, message", [
    (without("out_n"), {}, "no column 'out_n'"),
    (without("held"), {}, "no column 'held'"),
    (with_nan("load"), {}, "not finite"),
    (folded_load, {}, "does not rise or fall"),
    (glitched_output, {}, "cannot resolve"),
    (still_output, {}, "does not move"),
    (renamed_scale, {}, "starting with 'v-sweep'"),
    (None, {"span": 0.3}, "short of the full scale"),
    (None, {"points": 21}, "at least 41 needed"),
])
def test_garbled_inputs_fail(measure, case_folder, edit, parameters, message):
    folder = case_folder("static.txt", edit=edit, **parameters)
    status, _, errors = measure(STATIC, "--dir", folder)
    assert status == 1
    assert message in errors


def test_missing_file_fails_by_subprocess(post, tmp_path):
    result = post(STATIC, "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


def test_missing_folder_fails_by_subprocess(post):
    result = post(STATIC, "--fullscale", 0.8)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "give --dir" in result.stderr


def test_garbled_number_fails(measure, tmp_path):
    text = (CASES / "static.txt").read_text().splitlines()
    text[20] = text[20].replace("e-01", "e-0x", 1)
    (tmp_path / "static.txt").write_text("\n".join(text) + "\n")
    status, _, errors = measure(STATIC, "--dir", tmp_path)
    assert status == 1
    assert "is not a number" in errors


def test_truncated_file_fails(measure, tmp_path):
    text = (CASES / "static.txt").read_text()
    (tmp_path / "static.txt").write_text(text[: len(text) // 2 + 7])
    status, _, errors = measure(STATIC, "--dir", tmp_path)
    assert status == 1
    assert "truncated" in errors


@pytest.mark.parametrize("arguments, message", [
    (("--fullscale", 0), "--fullscale"),
    (("--degree", 2), "--degree"),
])
def test_bad_options_fail(measure, arguments, message):
    status, _, errors = measure(STATIC, "--dir", CASES, *arguments)
    assert status == 1
    assert message in errors
