# Datasheet plot tests

import importlib.util
import math
import subprocess
import sys

import numpy as np
import pytest

import make_cases
from conftest import ROOT

SCRIPT = ROOT / "scripts" / "plots.py"
SWEEP = """# model at tt, commit 0123abc
frequency_hz,sfdr_db,hd2_db,hd3_db
10e6,70.5,-80.1,-70.5
60e6,64.0,-78.0,-64.0
125e6,57.2,-75.3,-57.2
"""

# Load the script as a module without drawing
specification = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def coherent_sine(amplitude, count=64, cycles=31):
    return amplitude * np.cos(2 * math.pi * cycles / count * np.arange(count) + 0.3)


def run_folder(root, bench, name, corner="tt", netlists=None, deck=None, **parameters):
    """A sign-off run folder with one bench's waveform, its deck and the run's netlists."""
    spec = root / "spec"
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    make_cases.write_table(folder / name, make_cases.CASES[name](**parameters))
    (folder / "run.sp").write_text(deck or f"* run at {corner}, 1.8 V, 27 C\n.param vdd=1.8\n.end\n")
    (root / "netlists").mkdir()
    if netlists is None:
        netlists = {
            "tha_core.spice": "* tha_core, extracted by Magic\n",
            "tha_bias.schematic.spice": "* bias\n",
            "tha_sink.schematic.spice": "* sink\n",
        }
    for file, text in netlists.items():
        (root / "netlists" / file).write_text(text)
    return spec


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# Full-scale levels

@pytest.mark.parametrize("amplitude, expected", [(0.4, 0.0), (0.2, -6.0206)])
def test_dbfs_of_a_known_sine(amplitude, expected):
    levels = plots.levels_dbfs(coherent_sine(amplitude), 0.8)
    assert levels[31] == pytest.approx(expected, abs=0.001)
    assert levels[30] < -200


def test_dbfs_follows_the_full_scale():
    assert plots.levels_dbfs(coherent_sine(0.4), 1.6)[31] == pytest.approx(-6.0206, abs=0.001)


def test_spectrum_from_a_run_folder(tmp_path):
    # The case holds a 0.4 V fundamental, HD2 at -60 dBc and HD3 at -70 dBc
    spec = run_folder(tmp_path, "sfdr", "sfdr.txt")
    config = plots.load_config(ROOT / "signoff" / "tha.toml")
    data = plots.read_spectrum(spec, "tt", config, 0.8)
    result, levels = data["result"], data["levels"]
    assert result.bin == 31
    assert levels[31] == pytest.approx(0.0, abs=0.05)
    assert result.spur_bin == 2
    assert levels[2] == pytest.approx(-60.0, abs=0.1)
    assert data["run"].vdd == 1.8
    assert data["run"].short_source == "tha_core extracted, other blocks on schematics"
    assert data["run"].source == "tha_core extracted and tha_bias and tha_sink on schematics"


# Acquisition band

def test_acquisition_band_from_the_limit(tmp_path):
    spec = run_folder(tmp_path, "acquisition", "acquisition.txt")
    config = plots.load_config(ROOT / "signoff" / "tha.toml")
    data = plots.read_acquisition(spec, "tt", config)
    assert data["band"] == pytest.approx(0.8e-3)
    assert [step.direction for step in data["steps"]] == ["rise", "fall"]
    assert data["steps"][0].error_pct == pytest.approx(100 * math.exp(-1.6 / 0.25), rel=0.01)


# Run facts

def test_run_at_another_corner_fails(tmp_path):
    spec = run_folder(tmp_path, "sfdr", "sfdr.txt", deck="* run at ff_hot, 1.98 V, 125 C\n.param vdd=1.98\n")
    (spec / "sfdr" / "ff_hot").mkdir()
    with pytest.raises(plots.PlotError, match="not at tt"):
        plots.read_run(spec, "sfdr", "tt")


@pytest.mark.parametrize("deck, message", [
    ("* run at tt, 1.8 V, 27 C\n.end\n", "0 different supplies"),
    ("* run at tt, 1.8 V, 27 C\n.param vdd=1.8\n.param vdd=1.62\n", "2 different supplies"),
    ("* a deck\n.param vdd=1.8\n", "does not name the corner"),
])
def test_garbled_deck_fails(tmp_path, deck, message):
    spec = run_folder(tmp_path, "sfdr", "sfdr.txt", deck=deck)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_run(spec, "sfdr", "tt")


@pytest.mark.parametrize("netlists, message", [
    ({}, "no netlist"),
    ({"tha_core.spice": "* tha_core\n"}, "neither a schematic netlist nor an extraction"),
    ({"tha_core.spice": "* tha_core, extracted by Magic\n", "tha_core.schematic.spice": "*\n"}, "both"),
])
def test_unclear_netlist_source_fails(tmp_path, netlists, message):
    spec = run_folder(tmp_path, "sfdr", "sfdr.txt", netlists=netlists)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_run(spec, "sfdr", "tt")


def test_all_schematic_run_says_so(tmp_path):
    spec = run_folder(tmp_path, "sfdr", "sfdr.txt", netlists={"tha_core.schematic.spice": "*\n"})
    assert plots.read_run(spec, "sfdr", "tt").short_source == "tha_core on schematics"


# Model sweep

def test_sweep_reads_every_row(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(SWEEP)
    data = plots.read_sweep(path)
    assert data["comment"] == "model at tt, commit 0123abc"
    assert list(data["frequency_hz"]) == [10e6, 60e6, 125e6]
    assert list(data["sfdr_db"]) == [70.5, 64.0, 57.2]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.split("\n", 1)[1], "comment"),
    (lambda text: text.replace("hd3_db", "hd4_db"), "header"),
    (lambda text: text.replace("64.0", "64.0x"), "not a number"),
    (lambda text: text.replace("64.0", "nan"), "not finite"),
    (lambda text: text.replace(",-78.0,-64.0", ",-78.0"), "fields"),
    (lambda text: text.replace("60e6", "160e6"), "rising"),
    (lambda text: "\n".join(text.splitlines()[:3]), "at least 2"),
])
def test_garbled_sweep_fails(tmp_path, edit, message):
    path = tmp_path / "sweep.csv"
    path.write_text(edit(SWEEP))
    with pytest.raises(plots.PlotError, match=message):
        plots.read_sweep(path)


# Missing inputs by subprocess

@pytest.mark.parametrize("only, message", [
    ("spectrum", "no such run folder"),
    ("acquisition", "no such run folder"),
    ("sfdr_frequency", "no such file"),
])
def test_missing_input_fails_without_a_picture(tmp_path, only, message):
    result = run_script("--run", tmp_path / "spec", "--sweep", tmp_path / "sweep.csv",
                        "--output", tmp_path, "--only", only)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_missing_waveform_fails_without_a_picture(tmp_path):
    spec = run_folder(tmp_path, "sfdr", "sfdr.txt")
    (spec / "sfdr" / "tt" / "sfdr.txt").unlink()
    result = run_script("--run", spec, "--output", tmp_path, "--only", "spectrum")
    assert result.returncode == 1
    assert "sfdr.txt: no such file" in result.stderr
    assert not list(tmp_path.glob("*.png"))
