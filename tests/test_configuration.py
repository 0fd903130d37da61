# Configuration reader tests

import pytest

from analysis import configuration, sfdr, split, track
from analysis.waveform import MeasurementError
from conftest import ROOT

RECORD = "--rate 250e6 --samples 64 --cycles 31 --start 20e-9"


def merged(post):
    return {"bench": [{"name": "sfdr", "deck": "benches/sfdr.sp", "post": post}], "corner": [], "spec": []}


def test_each_measurement_of_a_joined_post_line():
    post = f"python3 -m analysis.sfdr {RECORD} --margin 0.2e-9 && python3 -m analysis.split {RECORD} --tone-parameter fin"
    record = configuration.bench_options(merged(post), "sfdr", sfdr)
    assert (record.cycles, record.margin, record.tone_parameter) == (31, 0.2e-9, None)
    parts = configuration.bench_options(merged(post), "sfdr", split)
    assert (parts.cycles, parts.margin, parts.tone_parameter) == (31, 0.1e-9, "fin")


def test_single_measurement_post_line():
    record = configuration.bench_options(merged(f"python3 -m analysis.sfdr {RECORD}"), "sfdr", sfdr)
    assert record.rate == 250e6 and record.samples == 64


def test_project_configuration_gives_the_sfdr_record():
    config = configuration.load(ROOT / "signoff" / "tha.toml", ROOT)[1]
    for module in (sfdr, split):
        record = configuration.bench_options(config, "sfdr", module)
        assert (record.rate, record.samples, record.cycles, record.tone_parameter) == (250e6, 64, 31, "fin")
    window = configuration.bench_options(config, "track", track)
    assert (window.frequency, window.length, window.tone_parameter) == (121.09375e6, 51.2e-9, "fin")


@pytest.mark.parametrize("post, message", [
    (f"python3 -m analysis.split {RECORD}", "does not run 'python3 -m analysis.sfdr' exactly once"),
    (f"python3 -m analysis.sfdr {RECORD} && python3 -m analysis.sfdr {RECORD}", "exactly once"),
    (f"python3 -m analysis.sfdr {RECORD} --bins 3", "cannot be parsed"),
])
def test_post_line_without_the_measurement_fails(post, message):
    with pytest.raises(MeasurementError, match=message):
        configuration.bench_options(merged(post), "sfdr", sfdr)


def test_bench_without_a_post_line_fails():
    with pytest.raises(MeasurementError, match="no single bench 'sfdr' with a post line"):
        configuration.bench_options({"bench": [{"name": "sfdr", "deck": "x.sp"}]}, "sfdr", sfdr)
